# ------------------------------------------------------------------------------------------------
# cells.py  floorplans of the OTA, its bias and the CMFB
# ------------------------------------------------------------------------------------------------
import gdstk

from sursig.cells import bias as bias_cell
from sursig.cells import cmfb as cmfb_cell
from sursig.cells import ota as ota_cell
from sursig.cells.bias import BiasParams
from sursig.cells.cmfb import CmfbParams
from sursig.cells.ota import OtaParams
from sursig.layout.assemble import build

PAIR_CELL = "ota_input_pair"

# Rows are listed from the channel outward, each as its left, middle and right group; channel
# nets from the bottom up. Each side keeps its second stage and capacitors beside its
# cascodes, next to the middle, so that its first-stage output, fold, coupled and Miller nets
# stay within that side. vbn's decoupling capacitor takes the middle of the capacitor row,
# right under the sinks.
OTA_TOP_ROWS = [
    (["srcp_p", "refp_p", "load_p", "casp_p"], ["rstp_first", "null_bias", "null_source", "rstp_out"],
     ["casp_n", "load_n", "refp_n", "srcp_n"]),
    ([], [PAIR_CELL], []),
    ([], ["tail"], []),
]
OTA_BOTTOM_ROWS = [
    (["refn_p", "drv_p", "null_p", "casn_p"], ["rstn_first", "null_mirror", "null_replica", "null_diode", "rstn_out"],
     ["casn_n", "null_n", "drv_n", "refn_n"]),
    (["sink_p"], [], ["sink_n"]),
    (["cc_p", "couple_p"], ["vbn_decap"], ["couple_n", "cc_n"]),
]
OTA_CHANNEL = ["vss", "replica", "null_bias", "vbn", "vbnc", "p1e", "p1", "null_gate", "miller_p", "miller_n",
               "fold_p", "fold_n", "first_p", "first_n",
               "outp", "outn", "coupled_p", "coupled_n", "vbab", "p1e_b", "p1_b", "inp", "inn", "tail", "top_p",
               "top_n", "vbpc", "cmc", "vbp", "vdd"]

# The class-AB form's own devices and nets, left out of the class-A form's floorplan.
CLASS_AB_DEVICES = {"refn_p", "refn_n", "refp_p", "refp_n", "couple_p", "couple_n", "null_source", "null_diode",
                    "null_replica", "null_mirror", "null_bias"}
CLASS_AB_NETS    = {"coupled_p", "coupled_n", "vbab", "p1e", "p1e_b", "return_p", "return_n", "null_gate", "replica",
                    "null_bias"}

# The li1 of a wide device's strips is hundreds of ohms, which on the Miller and first-stage nets
# stretches the loop's settling, so drains and sources on those nets carry met1 along the strips.
OTA_STRAPPED = ("miller_p", "miller_n", "first_p", "first_n")

# Most of the coupling from a fold node to vbn lies between the sinks' drain and gate straps,
# so devices on vbn keep their gate strap further from the drain strap.
OTA_QUIET    = ("vbn",)

# Each side's second-stage return is labelled on its driver's source, beside the device.
OTA_LOCAL_PORTS = ("return_p", "return_n")

BIAS_TOP_ROWS    = [([], ["diode_vbp", "mirror_vbnc", "diode_vbpc", "diode_vbab"], [])]
BIAS_BOTTOM_ROWS = [([], ["reference", "mirror_vbp", "mirror_vbpc", "diode_vbnc", "mirror_vbab"], [])]
BIAS_CHANNEL     = ["vss", "ibias", "vbnc", "vbpc", "vbab", "vbp", "vdd"]
REFRESH_DEVICES  = {"mirror_vbab", "diode_vbab"}


# The CMFB: each side's pfet switch halves flank the diodes and cascodes above the channel, and
# its capacitors take the outer row there, sense plates toward the middle. Keep the capacitors
# beyond the last tap row, since the supply strap on met4 crosses every row inside it. The
# switch gates' trunks lie at the channel's edges, so that their columns stay short beside the
# sense columns.
CMFB_PAIR_CELL   = "cmfb_pair"
CMFB_TOP_ROWS    = [
    (["out_pp", "vcmo_pp", "vcms_pp", "sense_pp"], ["diode_s", "cas_s", "cas_r", "diode_r"],
     ["sense_np", "vcms_np", "vcmo_np", "out_np"]),
    (["refresh_p", "sense_p"], ["divider"], ["sense_n", "refresh_n"]),
]
CMFB_BOTTOM_ROWS = [
    (["out_pn", "vcmo_pn", "vcms_pn", "sense_pn"], [CMFB_PAIR_CELL], ["sense_nn", "vcms_nn", "vcmo_nn", "out_nn"]),
    ([], ["tail"], []),
]
CMFB_CHANNEL     = ["vss", "p2", "p1", "vbn", "tail", "plate_op", "plate_on", "plate_sp", "plate_sn", "outp", "outn",
                    "vcm", "sense", "cmc", "drain_r", "diode_s", "diode_r", "vbpc", "p1_b", "p2_b", "vdd"]


def without(rows: list, absent: set) -> list:
    return [tuple([entry for entry in group if entry not in absent] for group in row) for row in rows]


def ota_library(params: OtaParams, name: str = "ota") -> gdstk.Library:
    top, bottom, channel, local = OTA_TOP_ROWS, OTA_BOTTOM_ROWS, OTA_CHANNEL, OTA_LOCAL_PORTS
    if params.vbn_decap_um is None:
        bottom = without(bottom, {"vbn_decap"})
    if params.class_ab is None:
        top, bottom = without(top, CLASS_AB_DEVICES), without(bottom, CLASS_AB_DEVICES)
        channel = [net for net in channel if net not in CLASS_AB_NETS]
        local = ()
    return build(name, ota_cell.devices(params), top, bottom, channel, ota_cell.ports(params),
                 pair=(PAIR_CELL, "pair_p", "pair_n"), local_ports=local, strapped=OTA_STRAPPED,
                 quiet=OTA_QUIET)


def bias_library(params: BiasParams) -> gdstk.Library:
    top, bottom, channel = BIAS_TOP_ROWS, BIAS_BOTTOM_ROWS, BIAS_CHANNEL
    if params.refresh is None:
        top, bottom = without(top, REFRESH_DEVICES), without(bottom, REFRESH_DEVICES)
        channel = [net for net in channel if net != "vbab"]
    return build("bias", bias_cell.devices(params), top, bottom, channel, bias_cell.ports(params))


def cmfb_library(params: CmfbParams) -> gdstk.Library:
    return build("cmfb", cmfb_cell.devices(params), CMFB_TOP_ROWS, CMFB_BOTTOM_ROWS, CMFB_CHANNEL,
                 cmfb_cell.ports(params), pair=(CMFB_PAIR_CELL, "pair_s", "pair_r"))
