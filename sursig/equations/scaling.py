# ------------------------------------------------------------------------------------------------
# scaling.py  capacitor scaling along the pipeline and stage load
# ------------------------------------------------------------------------------------------------
"""
Capacitor scaling of the report "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V Supply,
>72 dB Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS", section 2.2. The conventions are
stated in sursig.equations.settling.
"""
from sursig.equations.inputs import checked, feedback_factor, positive, whole_number

LAST_STAGE_LOAD_F = 50e-15


@checked
def stage_capacitance_f(*, c0_f: float, stage: int) -> float:
    """Cs = Cf of stage i, C0/2^i, with i = 0 the first stage (eq. 3)."""
    return positive("c0_f", c0_f) / 2 ** whole_number("stage", stage, 0)


@checked
def load_capacitance_f(*, c_f_this_f: float, c_f_next_f: float, beta: float) -> float:
    """Total load of a stage, 2 Cf,i+1 + (1 - beta) Cf,i (eq. 7).

    The next stage samples on its Cs and Cf in parallel, and the stage's own feedback
    capacitor loads the output through 1 - beta. The last stage drives LAST_STAGE_LOAD_F.
    """
    c_f_this_f = positive("c_f_this_f", c_f_this_f)
    c_f_next_f = positive("c_f_next_f", c_f_next_f)
    beta       = feedback_factor("beta", beta)
    return 2.0 * c_f_next_f + (1.0 - beta) * c_f_this_f
