# ------------------------------------------------------------------------------------------------
# test_equations.py  report equations against figures and hand values
# ------------------------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import pytest

from sursig.equations import adc, gain_error, noise, scaling, settling
from sursig.equations.noise import OutputNoise
from sursig.equations.inputs import EquationError

BOLTZMANN = 1.380649e-23

# hand point
TEMP_K   = 300.0
C_S_F    = 1.5e-12
C_F_F    = 1.5e-12
C_P_F    = 0.3e-12
C_C_F    = 1.5e-12
BETA     = 0.45
GAMMA_N1 = 1.2
GAMMA_N2 = 1.5
C_LOAD_F = 2.4e-12

# report's first stage, 30 MS/s
T_CLK_S = 1 / 30e6
EPS     = 5e-4
BETA_3  = 1 / 3
C_F0_F  = 2735e-12
C_F1_F  = 1368e-12


# ================================================================================================
# Documented figures
# ================================================================================================

def test_enob_for_70_db_is_11_83_bits():
    enob = adc.enob_from_dr(dr_db=70)
    print(f"ENOB {enob:.4f} bits")
    assert round(enob, 2) == 11.83


def test_required_gain_is_6000():
    gain = settling.required_gain(beta=BETA_3, eps_s=EPS)
    print(f"A_req {gain:.1f}")
    assert gain == pytest.approx(6000, rel=1e-12)


def test_closed_loop_bandwidth_is_72_6_mhz():
    bandwidth = settling.closed_loop_bandwidth_hz(eps_d=EPS, t_clk_s=T_CLK_S)
    print(f"closed-loop bandwidth {bandwidth / 1e6:.3f} MHz")
    assert round(bandwidth / 1e6, 1) == 72.6


# ================================================================================================
# The 2 pi convention
# ================================================================================================

def test_settling_over_half_a_period_returns_eps_d():
    f_closed = settling.closed_loop_bandwidth_hz(eps_d=EPS, t_clk_s=T_CLK_S)
    f_u = settling.unity_gain_hz(f_closed_hz=f_closed, beta=BETA_3)
    tau = settling.time_constant_s(beta=BETA_3, f_u_hz=f_u)
    error = settling.settling_error(window_s=T_CLK_S / 2, tau_s=tau)
    assert error == pytest.approx(EPS, rel=1e-9)

    # A time constant with pi in place of 2 pi settles only to sqrt(eps_d).
    tau_pi = 1 / (math.pi * BETA_3 * f_u)
    error_pi = math.exp(-(T_CLK_S / 2) / tau_pi)
    print(f"settling error {error:.6e} with 2 pi, {error_pi:.6e} with pi")
    assert error_pi == pytest.approx(math.sqrt(EPS), rel=1e-9)
    assert error_pi / EPS > 40


# ================================================================================================
# Report's Table 1
# ================================================================================================

def test_table1_gm_lacks_2_pi():
    f_closed = settling.closed_loop_bandwidth_hz(eps_d=EPS, t_clk_s=T_CLK_S)
    c_load = scaling.load_capacitance_f(c_f_this_f=C_F0_F, c_f_next_f=C_F1_F, beta=BETA_3)
    report = settling.report_table1_gm_s(gbw_hz=f_closed, c_load_f=c_load, beta=BETA_3)
    f_u = settling.unity_gain_hz(f_closed_hz=f_closed, beta=BETA_3)
    project = settling.transconductance_s(f_u_hz=f_u, c_load_f=c_load)
    print(f"C_Ltot {c_load * 1e12:.1f} pF, report Gm {report * 1e3:.1f} mS, project Gm {project:.3f} S")
    assert report == pytest.approx(992.6e-3, rel=1e-3)
    assert project / report == pytest.approx(2 * math.pi, rel=1e-12)
    assert project == pytest.approx(6.24, abs=0.005)


# ================================================================================================
# Hand values
# ================================================================================================

def test_sampled_output_noise_eq5():
    # Each side freezes kT (Cs + Cf) of charge, seen at the output through Cf.
    hand = 2 * BOLTZMANN * 300 * (1.5e-12 + 1.5e-12) / (1.5e-12) ** 2
    value = noise.sampled_output_v2(c_s_f=C_S_F, c_f_f=C_F_F, temp_k=TEMP_K)
    print(f"sampled output {value:.6e} V2")
    assert hand == pytest.approx(1.10452e-8, rel=1e-5)
    assert value == pytest.approx(hand, rel=1e-12)


def test_ota_output_noise_eq5():
    first = noise.ota_first_output_v2(gamma_n1=GAMMA_N1, beta=BETA, c_c_f=C_C_F, temp_k=TEMP_K)
    second = noise.ota_second_output_v2(gamma_n2=GAMMA_N2, c_load_f=C_LOAD_F, temp_k=TEMP_K)
    print(f"OTA first stage {first:.6e} V2, second stage {second:.6e} V2")
    assert first == pytest.approx(2 * 1.2 * BOLTZMANN * 300 / (0.45 * 1.5e-12), rel=1e-12)
    assert first == pytest.approx(1.47269e-8, rel=1e-5)
    assert second == pytest.approx(2 * 2.5 * BOLTZMANN * 300 / 2.4e-12, rel=1e-12)
    assert second == pytest.approx(8.62906e-9, rel=1e-5)


def test_stage_noise_keeps_terms_apart():
    first = noise.first_stage_noise(c_s_f=C_S_F, c_f_f=C_F_F, gamma_n1=GAMMA_N1, gamma_n2=GAMMA_N2, beta=BETA,
                                    c_c_f=C_C_F, c_load_f=C_LOAD_F, temp_k=TEMP_K)
    later = noise.later_stage_noise(gamma_n1=GAMMA_N1, gamma_n2=GAMMA_N2, beta=BETA, c_c_f=C_C_F,
                                    c_load_f=C_LOAD_F, temp_k=TEMP_K)
    print(f"first stage total {first.total:.6e} V2")
    assert first.sampled == pytest.approx(1.10452e-8, rel=1e-5)
    assert first.ota == pytest.approx(1.47269e-8 + 8.62906e-9, rel=1e-5)
    assert first.total == pytest.approx(3.44012e-8, rel=1e-5)
    assert later.sampled == 0
    assert later.total == pytest.approx(first.ota, rel=1e-12)


def test_load_capacitance_eq7():
    load = scaling.load_capacitance_f(c_f_this_f=1.5e-12, c_f_next_f=0.75e-12, beta=BETA)
    assert load == pytest.approx(2 * 0.75e-12 + 0.55 * 1.5e-12, rel=1e-12)
    assert load == pytest.approx(2.325e-12, rel=1e-12)
    assert scaling.LAST_STAGE_LOAD_F == 50e-15


def test_stage_capacitance_eq3():
    assert scaling.stage_capacitance_f(c0_f=C_F0_F, stage=0) == C_F0_F
    assert scaling.stage_capacitance_f(c0_f=C_F0_F, stage=3) == pytest.approx(C_F0_F / 8, rel=1e-12)


def test_feedback_capacitance_eq8():
    value = noise.first_stage_feedback_capacitance_f(nc2=1 / 8, gamma_n2=GAMMA_N2, beta=BETA, temp_k=TEMP_K,
                                                     output_v2=1e-8)
    hand = 8 * 2 * 2.5 * BOLTZMANN * 300 / ((2 - 0.45) * 1e-8)
    print(f"Cf,0 {value * 1e12:.4f} pF")
    assert hand == pytest.approx(10.6889e-12, rel=1e-5)
    assert value == pytest.approx(hand, rel=1e-12)


def test_eq8_follows_from_eq7_with_halved_next_stage():
    output_v2 = 1e-8
    nc2 = 1 / 8
    c_f0 = noise.first_stage_feedback_capacitance_f(nc2=nc2, gamma_n2=GAMMA_N2, beta=BETA, temp_k=TEMP_K,
                                                    output_v2=output_v2)
    c_f1 = scaling.stage_capacitance_f(c0_f=c_f0, stage=1)
    c_load = scaling.load_capacitance_f(c_f_this_f=c_f0, c_f_next_f=c_f1, beta=BETA)
    assert c_load == pytest.approx((2 - BETA) * c_f0, rel=1e-12)
    second = noise.ota_second_output_v2(gamma_n2=GAMMA_N2, c_load_f=c_load, temp_k=TEMP_K)
    assert second == pytest.approx(nc2 * output_v2, rel=1e-12)


def test_sampled_input_noise_with_parasitic():
    # Each side freezes kT (Cs + Cf + Cp) of charge, seen at the input through Cs + Cf.
    hand = 2 * BOLTZMANN * 300 * (1.5e-12 + 1.5e-12 + 0.3e-12) / (3e-12) ** 2
    value = noise.sampled_input_v2(c_s_f=C_S_F, c_f_f=C_F_F, c_p_f=C_P_F, temp_k=TEMP_K)
    print(f"sampled input with Cp {value:.6e} V2")
    assert hand == pytest.approx(3.03743e-9, rel=1e-5)
    assert value == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("c_s_f", [0.5e-12, 1.5e-12, 4e-12])
def test_sampled_input_noise_without_parasitic_is_eq5_over_gain_squared(c_s_f):
    without = noise.sampled_input_v2(c_s_f=c_s_f, c_f_f=C_F_F, c_p_f=0, temp_k=TEMP_K)
    output = noise.sampled_output_v2(c_s_f=c_s_f, c_f_f=C_F_F, temp_k=TEMP_K)
    referred = noise.input_referred_v2(output_v2=output, gain=1 + c_s_f / C_F_F)
    assert without == pytest.approx(referred, rel=1e-12)


def test_stage0_budget_eq4():
    budget = adc.stage0_output_noise_v2(vref_v=1.0, bits=14, nt1=0.01)
    assert budget == pytest.approx(0.01 * (2 * 1.0 / 2 ** 14) ** 2 / 3, rel=1e-12)
    lsb = adc.lsb_v(full_scale_v=2.0, bits=14)
    assert lsb == 2.0 / 16384
    assert adc.quantization_noise_v2(full_scale_v=2.0, bits=14) == pytest.approx(lsb ** 2 / 12, rel=1e-12)


def test_capacitor_mismatch_eq15_for_750_um2():
    sigma = gain_error.mim_sigma_relative(area_um2=750)
    eps_c = gain_error.capacitor_mismatch(sigma_cu=sigma)
    print(f"sigma {sigma:.5e}, eps_c {eps_c:.5e}")
    assert sigma == pytest.approx(4.7e-3 / math.sqrt(750), rel=1e-12)
    assert sigma == pytest.approx(1.71620e-4, rel=1e-5)
    assert eps_c == pytest.approx(7.28121e-4, rel=1e-5)


def test_stage_gain_eq14():
    gain = gain_error.stage_gain(g_ideal=2, eps_c=7.28121e-4, eps_s=EPS, eps_d=EPS)
    assert gain == pytest.approx((2 - 7.28121e-4) * (1 - 1e-3), rel=1e-12)


# ================================================================================================
# Kit's MiM mismatch coefficient
# ================================================================================================

def test_mim_coefficient_matches_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models_global.spice cannot be read"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    assert path.is_file(), f"{path} is missing"
    found = re.search(r"^\+\s*sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text(), re.MULTILINE)
    assert found, f"{path} does not set sw_mm_cmim"
    assert float(found.group(1)) == gain_error.MIM_MISMATCH_COEFFICIENT


# ================================================================================================
# Bad inputs
# ================================================================================================

GOOD = {
    settling.required_gain:            dict(beta=BETA_3, eps_s=EPS),
    settling.closed_loop_bandwidth_hz: dict(eps_d=EPS, t_clk_s=T_CLK_S),
    settling.unity_gain_hz:            dict(f_closed_hz=72.6e6, beta=BETA_3),
    settling.transconductance_s:       dict(f_u_hz=218e6, c_load_f=C_LOAD_F),
    settling.time_constant_s:          dict(beta=BETA, f_u_hz=218e6),
    settling.settling_error:           dict(window_s=T_CLK_S / 2, tau_s=1e-9),
    settling.report_table1_gm_s:       dict(gbw_hz=72.6e6, c_load_f=C_LOAD_F, beta=BETA_3),
    adc.enob_from_dr:                  dict(dr_db=70),
    adc.lsb_v:                         dict(full_scale_v=2.0, bits=14),
    adc.stage0_output_noise_v2:        dict(vref_v=1.0, bits=14, nt1=0.01),
    scaling.stage_capacitance_f:       dict(c0_f=C_F0_F, stage=1),
    scaling.load_capacitance_f:        dict(c_f_this_f=C_F0_F, c_f_next_f=C_F1_F, beta=BETA_3),
    noise.sampled_output_v2:           dict(c_s_f=C_S_F, c_f_f=C_F_F, temp_k=TEMP_K),
    noise.ota_first_output_v2:         dict(gamma_n1=GAMMA_N1, beta=BETA, c_c_f=C_C_F, temp_k=TEMP_K),
    noise.ota_second_output_v2:        dict(gamma_n2=GAMMA_N2, c_load_f=C_LOAD_F, temp_k=TEMP_K),
    noise.sampled_input_v2:            dict(c_s_f=C_S_F, c_f_f=C_F_F, c_p_f=C_P_F, temp_k=TEMP_K),
    noise.input_referred_v2:           dict(output_v2=1e-8, gain=2),
    noise.first_stage_feedback_capacitance_f: dict(nc2=1 / 8, gamma_n2=GAMMA_N2, beta=BETA, temp_k=TEMP_K,
                                                   output_v2=1e-8),
    gain_error.stage_gain:             dict(g_ideal=2, eps_c=7e-4, eps_s=EPS, eps_d=EPS),
    gain_error.capacitor_mismatch:     dict(sigma_cu=1.7e-4),
    gain_error.mim_sigma_relative:     dict(area_um2=750),
    OutputNoise:                       dict(sampled=1e-8, ota_first=1e-8, ota_second=1e-8),
}

BAD = [
    (settling.required_gain,            "beta",        1.0001),
    (settling.required_gain,            "beta",        0),
    (settling.required_gain,            "beta",        -0.3),
    (settling.required_gain,            "beta",        float("nan")),
    (settling.required_gain,            "beta",        True),
    (settling.required_gain,            "beta",        "0.3"),
    (settling.required_gain,            "eps_s",       1.0),
    (settling.required_gain,            "eps_s",       0),
    (settling.closed_loop_bandwidth_hz, "eps_d",       1.0),
    (settling.closed_loop_bandwidth_hz, "eps_d",       0),
    (settling.closed_loop_bandwidth_hz, "t_clk_s",     0),
    (settling.closed_loop_bandwidth_hz, "t_clk_s",     -3.3e-8),
    (settling.closed_loop_bandwidth_hz, "t_clk_s",     float("inf")),
    (settling.unity_gain_hz,            "beta",        0),
    (settling.transconductance_s,       "c_load_f",    -2.4e-12),
    (settling.time_constant_s,          "f_u_hz",      0),
    (settling.settling_error,           "window_s",    0),
    (settling.settling_error,           "tau_s",       float("nan")),
    (settling.report_table1_gm_s,       "beta",        1.0001),
    (adc.enob_from_dr,                  "dr_db",       False),
    (adc.lsb_v,                         "bits",        0),
    (adc.lsb_v,                         "bits",        14.0),
    (adc.lsb_v,                         "bits",        True),
    (adc.stage0_output_noise_v2,        "bits",        0),
    (adc.stage0_output_noise_v2,        "nt1",         0),
    (scaling.stage_capacitance_f,       "c0_f",        -1e-12),
    (scaling.stage_capacitance_f,       "stage",       -1),
    (scaling.load_capacitance_f,        "c_f_this_f",  -1.5e-12),
    (scaling.load_capacitance_f,        "c_f_next_f",  0),
    (scaling.load_capacitance_f,        "beta",        1.0001),
    (noise.sampled_output_v2,           "c_f_f",       -1.5e-12),
    (noise.sampled_output_v2,           "temp_k",      0),
    (noise.sampled_output_v2,           "temp_k",      -300),
    (noise.sampled_output_v2,           "temp_k",      True),
    (noise.ota_first_output_v2,         "beta",        0),
    (noise.ota_first_output_v2,         "c_c_f",       0),
    (noise.ota_second_output_v2,        "c_load_f",    float("nan")),
    (noise.sampled_input_v2,            "c_p_f",       -1e-15),
    (noise.input_referred_v2,           "gain",        0),
    (noise.first_stage_feedback_capacitance_f, "beta", 1.0001),
    (gain_error.stage_gain,             "eps_c",       1.0),
    (gain_error.stage_gain,             "eps_s",       0),
    (gain_error.stage_gain,             "eps_d",       float("nan")),
    (gain_error.capacitor_mismatch,     "sigma_cu",    0),
    (gain_error.mim_sigma_relative,     "area_um2",    0),
    (OutputNoise,                       "sampled",     -1e-9),
    (OutputNoise,                       "ota_first",   float("nan")),
    (OutputNoise,                       "ota_second",  True),
]


def case_id(case):
    function, name, value = case
    return f"{function.__name__}-{name}-{value!r}"


@pytest.mark.parametrize("function, arguments", list(GOOD.items()), ids=[function.__name__ for function in GOOD])
def test_good_inputs_pass(function, arguments):
    function(**arguments)


@pytest.mark.parametrize("case", BAD, ids=[case_id(case) for case in BAD])
def test_bad_input_fails_naming_argument_and_value(case):
    function, name, value = case
    with pytest.raises(EquationError) as raised:
        function(**{**GOOD[function], name: value})
    message = str(raised.value)
    assert f"{name} = {value!r}" in message
    assert isinstance(raised.value, ValueError)


@pytest.mark.parametrize("function, name, value", [
    (settling.required_gain,       "beta",  1),
    (settling.required_gain,       "eps_s", 0.9999),
    (gain_error.stage_gain,        "eps_c", 0.9999),
    (noise.sampled_input_v2,       "c_p_f", 0),
    (scaling.stage_capacitance_f,  "stage", 0),
    (OutputNoise,                  "sampled", 0),
])
def test_values_at_bounds_pass(function, name, value):
    function(**{**GOOD[function], name: value})


@pytest.mark.parametrize("function, name", [
    (settling.required_gain,       "eps_s"),
    (noise.sampled_output_v2,      "temp_k"),
    (adc.lsb_v,                    "bits"),
    (OutputNoise,                  "ota_second"),
])
def test_missing_argument_fails_naming_it(function, name):
    arguments = {key: value for key, value in GOOD[function].items() if key != name}
    with pytest.raises(EquationError, match=f"{name} is missing"):
        function(**arguments)


def test_settling_errors_summing_to_one_fail():
    with pytest.raises(EquationError, match="eps_s \\+ eps_d"):
        gain_error.stage_gain(g_ideal=2, eps_c=7e-4, eps_s=0.6, eps_d=0.4)


def test_positional_and_unknown_arguments_fail():
    with pytest.raises(EquationError, match="keyword arguments only"):
        settling.required_gain(BETA_3, EPS)
    with pytest.raises(EquationError, match="gamma"):
        settling.required_gain(beta=BETA_3, eps_s=EPS, gamma=1.2)
