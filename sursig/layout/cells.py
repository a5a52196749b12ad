# ------------------------------------------------------------------------------------------------
# cells.py  floorplans of the OTA and its bias
# ------------------------------------------------------------------------------------------------
import gdstk

from sursig.cells import bias as bias_cell
from sursig.cells import ota as ota_cell
from sursig.cells.bias import BiasParams
from sursig.cells.ota import OtaParams
from sursig.layout.assemble import build

PAIR_CELL = "ota_input_pair"

# Rows are listed from the channel outward; channel nets from the bottom up.
OTA_TOP_ROWS = [
    ["srcp_p", "casp_p", PAIR_CELL, "casp_n", "srcp_n", "rstp_first", "rstp_out"],
    ["load_p", "tail", "load_n"],
]
OTA_BOTTOM_ROWS = [
    ["drv_p", "null_p", "casn_p", "rstn_first", "rstn_out", "casn_n", "null_n", "drv_n"],
    ["sink_p", "sink_n"],
]
OTA_CHANNEL = ["vss", "vbn", "vbnc", "outn", "miller_n", "fold_p", "fold_n", "p1", "first_p", "first_n",
               "p1_b", "inp", "inn", "tail", "top_p", "top_n", "vbpc", "cmc", "vbp", "miller_p", "outp", "vdd"]

BIAS_TOP_ROWS    = [["diode_vbp", "mirror_vbnc", "diode_vbpc"]]
BIAS_BOTTOM_ROWS = [["reference", "mirror_vbp", "mirror_vbpc", "diode_vbnc"]]
BIAS_CHANNEL     = ["vss", "ibias", "vbnc", "vbpc", "vbp", "vdd"]


def ota_library(params: OtaParams) -> gdstk.Library:
    return build("ota", ota_cell.devices(params), OTA_TOP_ROWS, OTA_BOTTOM_ROWS, OTA_CHANNEL,
                 ota_cell.PORTS, pair=(PAIR_CELL, "pair_p", "pair_n"))


def bias_library(params: BiasParams) -> gdstk.Library:
    return build("bias", bias_cell.devices(params), BIAS_TOP_ROWS, BIAS_BOTTOM_ROWS, BIAS_CHANNEL,
                 bias_cell.PORTS)
