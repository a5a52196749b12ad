# ------------------------------------------------------------------------------------------------
# adc.py  resolution, quantization noise and the first stage's budget
# ------------------------------------------------------------------------------------------------
"""
Converter-level equations of the report "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V
Supply, >72 dB Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS", sections 2.1 and 2.2.
The conventions are stated in sursig.equations.settling.
"""
from sursig.equations.inputs import checked, positive, resolution, share


@checked
def enob_from_dr(*, dr_db: float) -> float:
    """Least ENOB for a dynamic range, (DR - 1.76 + 3)/6.02.

    This inverts eq. 1 of section 2.1, DR = 6.02 ENOB + 1.76 - 3, in which the thermal noise
    equals the quantization noise and costs 3 dB.
    """
    return (positive("dr_db", dr_db) - 1.76 + 3.0) / 6.02


@checked
def lsb_v(*, full_scale_v: float, bits: int) -> float:
    return positive("full_scale_v", full_scale_v) / 2 ** resolution("bits", bits)


@checked
def quantization_noise_v2(*, full_scale_v: float, bits: int) -> float:
    return lsb_v(full_scale_v=full_scale_v, bits=bits) ** 2 / 12.0


@checked
def stage0_output_noise_v2(*, vref_v: float, bits: int, nt1: float, gain: float = 2.0) -> float:
    """Output thermal noise allowed to the first stage, G^2 NT1 LSB^2/12 (section 2.2, eq. 4).

    NT1 is the first stage's share of the input-referred thermal noise, which equals the
    quantization noise of the converter with LSB = 2 Vref/2^bits. For G = 2 this is
    NT1 (2 Vref/2^bits)^2/3, as the report writes it.
    """
    vref_v = positive("vref_v", vref_v)
    nt1    = share("nt1", nt1)
    gain   = positive("gain", gain)
    return gain ** 2 * nt1 * quantization_noise_v2(full_scale_v=2.0 * vref_v, bits=bits)
