# ------------------------------------------------------------------------------------------------
# predict.py  hand formulas for the figures that benches measure
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class SmallSignal:
    gm:   float     # S, whole device
    gds:  float     # S
    gmbs: float     # S

    def __post_init__(self):
        for name in ("gm", "gds", "gmbs"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
                raise PredictionError(f"{name} = {value} must be a number of at least 0")
        if self.gds <= 0:
            raise PredictionError(f"gds = {self.gds} must be positive")


OTA_HALF = ("pair_p", "sink_p", "casn_p", "casp_p", "srcp_p", "drv_p", "load_p")


def parallel(*resistances: float) -> float:
    return 1.0 / sum(1.0 / r for r in resistances)


def cascode(device: SmallSignal, below: float) -> float:
    """Resistance looking into a cascode's drain with resistance below its source."""
    ro = 1.0 / device.gds
    return ro + below * (1.0 + (device.gm + device.gmbs) * ro)


def ota_dc_gain_db(op: dict) -> float:
    """Differential DC gain of the two-stage folded-cascode OTA from one half's devices."""
    missing = [name for name in OTA_HALF if name not in op]
    if missing:
        raise PredictionError(f"operating point lacks {', '.join(missing)}")
    pair, sink, casn, casp, srcp, driver, load = (op[name] for name in OTA_HALF)

    fold = parallel(1.0 / pair.gds, 1.0 / sink.gds)
    into_cascode = casn.gm + casn.gmbs + casn.gds
    # The fold node keeps part of the pair's current when its resistance is near 1/gm of the cascode.
    division = into_cascode / (1.0 / fold + into_cascode)
    first_out = parallel(cascode(casn, fold), cascode(casp, 1.0 / srcp.gds))
    second_out = parallel(1.0 / driver.gds, 1.0 / load.gds)
    gain = pair.gm * division * first_out * driver.gm * second_out
    if gain <= 0:
        raise PredictionError(f"gain {gain} is not positive")
    return 20.0 * math.log10(gain)
