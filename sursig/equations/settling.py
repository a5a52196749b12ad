# ------------------------------------------------------------------------------------------------
# settling.py  static and dynamic settling of the closed loop
# ------------------------------------------------------------------------------------------------
"""
Settling equations of the report "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V Supply,
>72 dB Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS", section 2.3, and the conventions
that every module of sursig.equations follows.

Frequencies are in hertz, and omega = 2 pi f. GBW means the open-loop unity-gain frequency
f_u of the OTA in hertz. The closed loop settles with the time constant tau = 1/(2 pi beta f_u).
Noise powers are in V^2, and each function's name says whether a power is the differential
output noise or is referred to the input. Boltzmann's constant is k = 1.380649e-23 J/K, and
temperatures are in kelvin.

Inputs are keyword arguments whose names carry their units, such as c_f_f in farads, t_clk_s
in seconds and temp_k in kelvin, or fields of frozen dataclasses. Every input is checked. A
feedback factor must lie in (0, 1] and an error budget in (0, 1). A capacitance, temperature,
period or resolution must be positive. A value that is not a finite number, a bool or NaN
among them, and an argument or field that is missing stop with an EquationError, a ValueError
whose message names the argument and its value.
"""
import math

from sursig.equations.inputs import checked, error_budget, feedback_factor, positive


# ================================================================================================
# Static settling
# ================================================================================================

@checked
def required_gain(*, beta: float, eps_s: float) -> float:
    """Open-loop gain that leaves the static error eps_s, 1/(beta eps_s) (eq. 12)."""
    return 1.0 / (feedback_factor("beta", beta) * error_budget("eps_s", eps_s))


# ================================================================================================
# Dynamic settling
# ================================================================================================

@checked
def closed_loop_bandwidth_hz(*, eps_d: float, t_clk_s: float) -> float:
    """Closed-loop bandwidth that settles to eps_d in half a clock period, -ln(eps_d)/(pi T_clk).

    This is eq. 13. Its exponent is 2 pi f T_clk/2, a settling window of T_clk/2 with the time
    constant 1/(2 pi f), so f is the closed-loop bandwidth beta f_u and not f_u.
    """
    eps_d   = error_budget("eps_d", eps_d)
    t_clk_s = positive("t_clk_s", t_clk_s)
    return -math.log(eps_d) / (math.pi * t_clk_s)


@checked
def unity_gain_hz(*, f_closed_hz: float, beta: float) -> float:
    return positive("f_closed_hz", f_closed_hz) / feedback_factor("beta", beta)


@checked
def transconductance_s(*, f_u_hz: float, c_load_f: float) -> float:
    """Transconductance that puts the unity-gain frequency f_u on the load C_L, 2 pi f_u C_L."""
    return 2.0 * math.pi * positive("f_u_hz", f_u_hz) * positive("c_load_f", c_load_f)


@checked
def time_constant_s(*, beta: float, f_u_hz: float) -> float:
    return 1.0 / (2.0 * math.pi * feedback_factor("beta", beta) * positive("f_u_hz", f_u_hz))


@checked
def settling_error(*, window_s: float, tau_s: float) -> float:
    return math.exp(-positive("window_s", window_s) / positive("tau_s", tau_s))


@checked
def report_table1_gm_s(*, gbw_hz: float, c_load_f: float, beta: float) -> float:
    """The report's eq. 11 as printed, GBW C_Ltot/beta, with GBW taken from eq. 13.

    It lacks the factor 2 pi, so its Gm and the report's Table 1 are 2 pi lower than
    transconductance_s with f_u = GBW/beta. It is kept only to show that difference.
    """
    gbw_hz   = positive("gbw_hz", gbw_hz)
    c_load_f = positive("c_load_f", c_load_f)
    return gbw_hz * c_load_f / feedback_factor("beta", beta)
