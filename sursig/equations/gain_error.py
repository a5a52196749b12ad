# ------------------------------------------------------------------------------------------------
# gain_error.py  stage gain with mismatch and settling errors
# ------------------------------------------------------------------------------------------------
"""
Gain error of the report "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V Supply, >72 dB
Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS", section 3.2, eqs. 14 and 15. The
conventions are stated in sursig.equations.settling.
"""
import math

from sursig.equations.inputs import EquationError, checked, error_budget, positive

# sw_mm_cmim of the kit's models_global.spice, the relative sigma of a 1 um2 cap_mim_m3_1.
MIM_MISMATCH_COEFFICIENT = 4.7e-3


@checked
def stage_gain(*, g_ideal: float, eps_c: float, eps_s: float, eps_d: float) -> float:
    """Worst-case stage gain, (G_ideal - eps_c)(1 - (eps_s + eps_d)) (eq. 14)."""
    g_ideal = positive("g_ideal", g_ideal)
    eps_c   = error_budget("eps_c", eps_c)
    eps_s   = error_budget("eps_s", eps_s)
    eps_d   = error_budget("eps_d", eps_d)
    if eps_c >= g_ideal:
        raise EquationError(f"eps_c = {eps_c!r} must be less than g_ideal = {g_ideal!r}")
    if eps_s + eps_d >= 1:
        raise EquationError(f"eps_s + eps_d = {eps_s!r} + {eps_d!r} must be less than 1")
    return (g_ideal - eps_c) * (1.0 - (eps_s + eps_d))


@checked
def capacitor_mismatch(*, sigma_cu: float) -> float:
    """Ratio error at 3 sigma of two unit capacitors, 3 sqrt(2) sigma_cu (eq. 15)."""
    return 3.0 * math.sqrt(2.0) * positive("sigma_cu", sigma_cu)


@checked
def mim_sigma_relative(*, area_um2: float) -> float:
    """Relative sigma of one cap_mim_m3_1, MIM_MISMATCH_COEFFICIENT/sqrt(area).

    The kit's model scales the capacitance by 1 + AGAUSS(0, 1, 1) sw_mm_cmim/sqrt(wc lc mult),
    with wc and lc in um. The sides wc and lc are the drawn sides plus the kit's
    sw_cap_mim_dw, so area_um2 is wc lc mult. This value replaces the report's sigma_cu of 1 %
    in eq. 15.
    """
    return MIM_MISMATCH_COEFFICIENT / math.sqrt(positive("area_um2", area_um2))
