# ------------------------------------------------------------------------------------------------
# noise.py  thermal noise of a stage, term by term
# ------------------------------------------------------------------------------------------------
"""
Thermal noise of the report "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V Supply, >72 dB
Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS", section 2.2, eqs. 5, 6 and 8. Each term
is returned on its own so that the sampled and OTA parts can be checked apart. The
conventions are stated in sursig.equations.settling.
"""
from dataclasses import dataclass

from sursig.equations.inputs import checked, feedback_factor, not_negative, positive, share

BOLTZMANN_J_PER_K = 1.380649e-23


# ================================================================================================
# Output noise terms of eq. 5
# ================================================================================================

@checked
def sampled_output_v2(*, c_s_f: float, c_f_f: float, temp_k: float) -> float:
    """Sampled noise at the output, 2kT/Cf (1 + Cs/Cf)."""
    c_s_f  = positive("c_s_f", c_s_f)
    c_f_f  = positive("c_f_f", c_f_f)
    temp_k = positive("temp_k", temp_k)
    return 2.0 * BOLTZMANN_J_PER_K * temp_k / c_f_f * (1.0 + c_s_f / c_f_f)


@checked
def ota_first_output_v2(*, gamma_n1: float, beta: float, c_c_f: float, temp_k: float) -> float:
    """Noise of the OTA's first stage at the output, 2 gamma_n1 kT/(beta Cc)."""
    gamma_n1 = positive("gamma_n1", gamma_n1)
    beta     = feedback_factor("beta", beta)
    c_c_f    = positive("c_c_f", c_c_f)
    temp_k   = positive("temp_k", temp_k)
    return 2.0 * gamma_n1 * BOLTZMANN_J_PER_K * temp_k / (beta * c_c_f)


@checked
def ota_second_output_v2(*, gamma_n2: float, c_load_f: float, temp_k: float) -> float:
    """Noise of the OTA's second stage at the output, 2 (gamma_n2 + 1) kT/C_Ltot."""
    gamma_n2 = positive("gamma_n2", gamma_n2)
    c_load_f = positive("c_load_f", c_load_f)
    temp_k   = positive("temp_k", temp_k)
    return 2.0 * (gamma_n2 + 1.0) * BOLTZMANN_J_PER_K * temp_k / c_load_f


# ================================================================================================
# Output noise of a stage
# ================================================================================================

@checked
@dataclass(frozen=True)
class OutputNoise:
    """Differential output noise of a stage in V^2, by term."""
    sampled:    float
    ota_first:  float
    ota_second: float

    def __post_init__(self):
        not_negative("sampled", self.sampled)
        positive("ota_first", self.ota_first)
        positive("ota_second", self.ota_second)

    @property
    def ota(self) -> float:
        return self.ota_first + self.ota_second

    @property
    def total(self) -> float:
        return self.sampled + self.ota


@checked
def first_stage_noise(*, c_s_f: float, c_f_f: float, gamma_n1: float, gamma_n2: float, beta: float,
                      c_c_f: float, c_load_f: float, temp_k: float) -> OutputNoise:
    """Output noise of the first stage, the sampled term and both OTA terms (eq. 5)."""
    return OutputNoise(
        sampled    = sampled_output_v2(c_s_f=c_s_f, c_f_f=c_f_f, temp_k=temp_k),
        ota_first  = ota_first_output_v2(gamma_n1=gamma_n1, beta=beta, c_c_f=c_c_f, temp_k=temp_k),
        ota_second = ota_second_output_v2(gamma_n2=gamma_n2, c_load_f=c_load_f, temp_k=temp_k),
    )


@checked
def later_stage_noise(*, gamma_n1: float, gamma_n2: float, beta: float, c_c_f: float, c_load_f: float,
                      temp_k: float) -> OutputNoise:
    """Output noise of a later stage, the OTA terms only (eq. 6)."""
    return OutputNoise(
        sampled    = 0.0,
        ota_first  = ota_first_output_v2(gamma_n1=gamma_n1, beta=beta, c_c_f=c_c_f, temp_k=temp_k),
        ota_second = ota_second_output_v2(gamma_n2=gamma_n2, c_load_f=c_load_f, temp_k=temp_k),
    )


# ================================================================================================
# First stage's feedback capacitor
# ================================================================================================

@checked
def first_stage_feedback_capacitance_f(*, nc2: float, gamma_n2: float, beta: float, temp_k: float,
                                       output_v2: float) -> float:
    """Cf,0 = (1/NC2) 2 (gamma_n2 + 1) kT/((2 - beta) v2_on0) (eq. 8).

    It sets the second OTA stage's noise to NC2 times output_v2, with eq. 7's load
    C_Ltot,0 = (2 - beta) Cf,0 when Cf,1 = Cf,0/2. The report calls NC2 a share of the OTA
    noise but divides by the whole output noise v2_on0 in eq. 8, so pass the power of which
    NC2 is meant to be the share.
    """
    nc2       = share("nc2", nc2)
    gamma_n2  = positive("gamma_n2", gamma_n2)
    beta      = feedback_factor("beta", beta)
    temp_k    = positive("temp_k", temp_k)
    output_v2 = positive("output_v2", output_v2)
    return 2.0 * (gamma_n2 + 1.0) * BOLTZMANN_J_PER_K * temp_k / (nc2 * (2.0 - beta) * output_v2)


# ================================================================================================
# Input-referred noise
# ================================================================================================

@checked
def input_referred_v2(*, output_v2: float, gain: float) -> float:
    return positive("output_v2", output_v2) / positive("gain", gain) ** 2


@checked
def sampled_input_v2(*, c_s_f: float, c_f_f: float, c_p_f: float, temp_k: float) -> float:
    """Input-referred sampled noise with the summing-node parasitic Cp, 2kT (Cs + Cf + Cp)/(Cs + Cf)^2.

    This is an addition to the report's eq. 5, made for design-review finding R2. The charge
    frozen on each side's summing node has variance kT (Cs + Cf + Cp), and the gain from that
    charge to the input is 1/(Cs + Cf). Cp may be zero, and then the result equals
    sampled_output_v2 divided by the stage gain squared, (1 + Cs/Cf)^2.
    """
    c_s_f  = positive("c_s_f", c_s_f)
    c_f_f  = positive("c_f_f", c_f_f)
    c_p_f  = not_negative("c_p_f", c_p_f)
    temp_k = positive("temp_k", temp_k)
    return 2.0 * BOLTZMANN_J_PER_K * temp_k * (c_s_f + c_f_f + c_p_f) / (c_s_f + c_f_f) ** 2
