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


def fold_division(pair: SmallSignal, sink: SmallSignal, cascode_n: SmallSignal) -> float:
    """The share of the pair's signal current that the NMOS cascode takes from the fold node.

    The fold node keeps part of it when its resistance is near 1/gm of the cascode.
    """
    into_cascode = cascode_n.gm + cascode_n.gmbs + cascode_n.gds
    return into_cascode / (pair.gds + sink.gds + into_cascode)


def ota_dc_gain_db(op: dict) -> float:
    """Differential DC gain of the two-stage folded-cascode OTA from one half's devices."""
    missing = [name for name in OTA_HALF if name not in op]
    if missing:
        raise PredictionError(f"operating point lacks {', '.join(missing)}")
    pair, sink, casn, casp, srcp, driver, load = (op[name] for name in OTA_HALF)

    fold = parallel(1.0 / pair.gds, 1.0 / sink.gds)
    division = fold_division(pair, sink, casn)
    first_out = parallel(cascode(casn, fold), cascode(casp, 1.0 / srcp.gds))
    second_out = parallel(1.0 / driver.gds, 1.0 / load.gds)
    gain = pair.gm * division * first_out * driver.gm * second_out
    if gain <= 0:
        raise PredictionError(f"gain {gain} is not positive")
    return 20.0 * math.log10(gain)


# ================================================================================================
# Figures of a sized OTA, from its sizes and the gm/ID tables
# ================================================================================================
# These are the promises that make check-prediction holds against ngspice at tt_27, and the
# figures by which the sizing tool judges a candidate at each corner.

MIM_CA_F_PER_UM2 = 2.0e-15
MIM_DW_UM        = 0.15

# cap_mim_m3_1 is C = ca (W + dw) (L + dw), with ca and dw from the kit's parameters_cap_nom,
# _high and _low.spice.
MIM_CORNERS = {
    "nominal": (2.0e-15,  0.15),
    "high":    (2.23e-15, 0.245),
    "low":     (1.78e-15, 0.055),
}

# A plain corner name aligns the passives to the process, as signoff/mdac_pvt.limits.toml does. A
# suffix crosses them: ff_85_rchigh has ff devices at 85 C with resistors and MiM high.
ALIGNED_MIM   = {"tt": "nominal", "ss": "high", "ff": "low"}
PASSIVE_MIM   = {"rchigh": "high", "rclow": "low"}


def corner_parts(corner: str) -> tuple[str, str]:
    """The gm/ID table's corner and the MiM's corner of a name such as ss_85 or ff_85_rchigh."""
    from sursig.gmid.table import CORNERS

    parts = corner.split("_") if isinstance(corner, str) else []
    if len(parts) not in (2, 3) or parts[0] not in ALIGNED_MIM:
        raise PredictionError(f"corner {corner!r} is not PROCESS_TEMP or PROCESS_TEMP_rchigh or _rclow")
    devices = "_".join(parts[:2])
    if len(parts) == 3 and parts[2] not in PASSIVE_MIM:
        raise PredictionError(f"corner {corner!r}: unknown passive suffix {parts[2]!r}; the suffixes are "
                              f"{', '.join(PASSIVE_MIM)}")
    if devices not in CORNERS:
        raise PredictionError(f"corner {corner!r}: no gm/ID table for {devices}; the tables cover "
                              f"{', '.join(CORNERS)}")
    return devices, PASSIVE_MIM[parts[2]] if len(parts) == 3 else ALIGNED_MIM[parts[0]]


def mim_f(w_um: float, l_um: float, corner: str = "tt_27") -> float:
    ca, dw = MIM_CORNERS[corner_parts(corner)[1]]
    return ca * (w_um + dw) * (l_um + dw)


def unity_gain_hz(gm_s: float, c_c_f: float) -> float:
    """The OTA's f_u, gm of the input device over 2 pi Cc."""
    return gm_s / (2.0 * math.pi * c_c_f)


def feedback_factor(c_s_f: float, c_f_f: float, c_p_f: float) -> float:
    """Cf/(Cs + Cf + Cp) of the flip-around network, Cp holding the OTA's input."""
    return c_f_f / (c_s_f + c_f_f + c_p_f)


# ================================================================================================
# The step in the flip-around network
# ================================================================================================
# When the DAC switches close, the summing nodes jump and pull each output against the step
# through Cf before the OTA answers. The residue then slews from that kick at the differential slew
# rate until its error is the slew rate times tau, and settles linearly from there.

def feedthrough_v(step_v: float, c_s_f: float, c_f_f: float, c_p_f: float, c_out_f: float) -> float:
    """The differential residue's kick against a step of step_v, with c_out_f on each output besides Cf."""
    dac_v = step_v * c_f_f / c_s_f
    return dac_v * c_s_f * c_f_f / ((c_s_f + c_f_f + c_p_f) * c_out_f + c_f_f * (c_s_f + c_p_f))


def dynamic_error_v(window_s: float, tau_s: float, slew_tau_v: float, step_v: float) -> float:
    """Error left at the window's end after slewing and then settling linearly."""
    if step_v <= slew_tau_v:
        return step_v * math.exp(-window_s / tau_s)
    slewing = (step_v - slew_tau_v) / slew_tau_v * tau_s
    if slewing >= window_s:
        return step_v
    return slew_tau_v * math.exp(-(window_s - slewing) / tau_s)


def crossing_time_s(step_v: float, kick_v: float, slew_v_per_s: float, tau_s: float, level_v: float) -> float:
    """When the residue, from -kick_v towards step_v, first reaches level_v."""
    if not -kick_v < level_v < step_v:
        raise PredictionError(f"level {level_v:g} V lies outside the step from {-kick_v:g} V to {step_v:g} V")
    travel, linear = step_v + kick_v, slew_v_per_s * tau_s
    if travel <= linear:
        return tau_s * math.log(travel / (step_v - level_v))
    if step_v - level_v >= linear:
        return (level_v + kick_v) / slew_v_per_s
    return (travel - linear) / slew_v_per_s + tau_s * math.log(linear / (step_v - level_v))


@dataclass(frozen=True)
class Figures:
    corner:          str
    currents:        dict        # A, by branch
    ops:             dict        # name to operating.Op
    nodes:           dict        # V
    dc_gain_db:      float       # outputs at the common mode
    swing_gain_db:   float       # outputs at +-swing a side
    f_u_hz:          float
    beta:            float
    crossover_hz:    float
    second_pole_hz:  float
    slew_v_per_s:    float       # a side
    first_noise_v2:  float       # input-referred, differential
    second_noise_v2: float
    sampled_v2:      float
    noise_factor_1:  float
    noise_factor_2:  float
    supply_a:        float
    c_in_f:          float
    c_load_f:        float
    c_c_f:           float
    c_first_f:       float = 0.0
    coupling_share:  float = 0.0     # of the load's gate swing, class AB
    second_gm_s:     float = 0.0     # the driver's and the coupled load's
    zero_hz:         float = math.inf  # of the nulling resistor and Cc, negative in the right half plane
    third_pole_hz:   float = math.inf  # of the nulling resistor and the first-stage output
    step_slew_v_per_s: float = 0.0     # differential, while the step slews
    kick_v:          float = 0.0       # the residue's feedthrough against the step
    slew_time_s:     float = 0.0       # from the DAC step to half the step
    step_error_v:    float = 0.0       # left at the read by slewing and linear settling

    @property
    def ota_noise_uvrms(self) -> float:
        return 1e6 * math.sqrt(self.first_noise_v2 + self.second_noise_v2)

    @property
    def sampled_uvrms(self) -> float:
        return 1e6 * math.sqrt(self.sampled_v2)

    def headroom(self) -> dict:
        return {name: op.headroom for name, op in self.ops.items()}


def width(size) -> float:
    return size.w_um * size.fingers


def figures(ota, bias, network, spec, corner: str) -> Figures:
    """Every promised figure of the sized OTA and network at one corner."""
    from sursig.equations import noise as noise_equations
    from sursig.sizing.operating import solve, temperature_k, vgs_of_diode

    vdd, out_cm, in_cm = spec.signal.vdd_v, spec.signal.output_cm_v, spec.signal.input_cm_v
    temp_k = temperature_k(corner)

    # branch currents from the mirror ratios
    reference = spec.currents.reference_ua * 1e-6
    mirror    = reference * width(bias.mirror_n) / width(bias.reference_n)
    currents  = {
        "reference": reference,
        "mirror":    mirror,
        "vbnc":      mirror * width(bias.mirror_p) / width(bias.diode_p),
        "sink":      reference * width(ota.sink) / width(bias.reference_n),
        "tail":      mirror * width(ota.tail) / width(bias.diode_p),
        "second":    mirror * width(ota.load) / width(bias.diode_p),
    }
    class_ab = getattr(ota, "class_ab", None)
    if class_ab is not None:
        if bias.refresh is None:
            raise PredictionError("the class-AB OTA needs the bias's refresh branch")
        currents["refresh"] = reference * width(bias.refresh.mirror) / width(bias.reference_n)
        # The refresh stores the diode's VSG on the load, whose drain sits at the output common
        # mode, so the load carries the diode's density at its own VDS.
        from sursig.sizing.operating import quantity_at
        diode = bias.refresh.diode
        vsg = vgs_of_diode("pfet", corner, width(diode), diode.l_um, currents["refresh"])
        density = quantity_at("pfet", corner, "id_w", ota.load.l_um, vsg, vdd - out_cm, 0.0)
        currents["second"] = density * width(ota.load)
        currents["null_bias"] = reference * width(class_ab.null_mirror) / width(bias.reference_n)
        currents["null"] = currents["null_bias"] * width(class_ab.null_source) / width(class_ab.null_bias)
    currents["pair"] = currents["tail"] / 2
    currents["fold"] = currents["sink"] - currents["pair"]
    if currents["fold"] <= 0:
        raise PredictionError(f"{corner}: the sinks carry {currents['sink'] * 1e6:.1f} uA, no more than the "
                              f"pair's {currents['pair'] * 1e6:.1f} uA, so nothing folds")

    # bias voltages
    vbnc = vgs_of_diode("nfet", corner, width(bias.cascode_n), bias.cascode_n.l_um, currents["vbnc"])
    vbpc = vdd - vgs_of_diode("pfet", corner, width(bias.cascode_p), bias.cascode_p.l_um, currents["mirror"])

    # node voltages, by fixed point
    nodes = {"fold": 0.2, "top": vdd - 0.2, "tail": in_cm + 0.5, "first": 0.55}
    ops = {}
    for _ in range(6):
        ops["driver"] = solve("nfet", corner, width(ota.driver), ota.driver.l_um, currents["second"], out_cm, 0.0)
        ops["load"]   = solve("pfet", corner, width(ota.load), ota.load.l_um, currents["second"], vdd - out_cm, 0.0)
        nodes["first"] = ops["driver"].vgs
        ops["pair"]   = solve("pfet", corner, width(ota.pair), ota.pair.l_um, currents["pair"],
                              nodes["tail"] - nodes["fold"], -(vdd - nodes["tail"]))
        nodes["tail"] = in_cm + ops["pair"].vgs
        ops["tail"]   = solve("pfet", corner, width(ota.tail), ota.tail.l_um, currents["tail"], vdd - nodes["tail"], 0.0)
        ops["cascode_n"] = solve("nfet", corner, width(ota.cascode_n), ota.cascode_n.l_um, currents["fold"],
                                 nodes["first"] - nodes["fold"], -nodes["fold"])
        nodes["fold"] = vbnc - ops["cascode_n"].vgs
        ops["sink"]   = solve("nfet", corner, width(ota.sink), ota.sink.l_um, currents["sink"], nodes["fold"], 0.0)
        ops["cascode_p"] = solve("pfet", corner, width(ota.cascode_p), ota.cascode_p.l_um, currents["fold"],
                                 nodes["top"] - nodes["first"], -(vdd - nodes["top"]))
        nodes["top"] = vbpc + ops["cascode_p"].vgs
        ops["source_p"] = solve("pfet", corner, width(ota.source_p), ota.source_p.l_um, currents["fold"],
                                vdd - nodes["top"], 0.0)
    nodes.update(vbnc=vbnc, vbpc=vbpc)

    # the bias cell's mirrors, each at the voltage of the diode that it feeds
    reference_vgs = vgs_of_diode("nfet", corner, width(bias.reference_n), bias.reference_n.l_um, reference)
    vbp = vdd - vgs_of_diode("pfet", corner, width(bias.diode_p), bias.diode_p.l_um, currents["mirror"])
    nodes.update(ibias=reference_vgs, vbp=vbp)
    ops["mirror_vbp"]  = solve("nfet", corner, width(bias.mirror_n), bias.mirror_n.l_um, currents["mirror"], vbp, 0.0)
    ops["mirror_vbpc"] = solve("nfet", corner, width(bias.mirror_n), bias.mirror_n.l_um, currents["mirror"], vbpc, 0.0)
    ops["mirror_vbnc"] = solve("pfet", corner, width(bias.mirror_p), bias.mirror_p.l_um, currents["vbnc"],
                               vdd - vbnc, 0.0)

    # the class-AB load's gate follows the first-stage output through the coupling divider
    share = 0.0
    if class_ab is not None:
        c_couple = mim_f(class_ab.coupling_w_um, class_ab.coupling_l_um, corner)
        share = c_couple / (c_couple + ops["load"].cgg)

    # gain, at the common mode and at the swing
    def small(op):
        return SmallSignal(op.gm, op.gds, op.gmbs)

    def second_gm(driver, load) -> float:
        return driver.gm + share * load.gm

    def gain(driver, load) -> float:
        return ota_dc_gain_db({"pair_p": small(ops["pair"]), "sink_p": small(ops["sink"]),
                               "casn_p": small(ops["cascode_n"]), "casp_p": small(ops["cascode_p"]),
                               "srcp_p": small(ops["source_p"]),
                               "drv_p": SmallSignal(second_gm(driver, load), driver.gds, driver.gmbs),
                               "load_p": small(load)})

    common_gain = gain(ops["driver"], ops["load"])
    swing = spec.signal.swing_v
    halves = []
    for out, label in ((out_cm + swing, "high"), (out_cm - swing, "low")):
        driver = solve("nfet", corner, width(ota.driver), ota.driver.l_um, currents["second"], out, 0.0)
        load   = solve("pfet", corner, width(ota.load), ota.load.l_um, currents["second"], vdd - out, 0.0)
        halves.append(10 ** (gain(driver, load) / 20))
        ops[f"driver_{label}"], ops[f"load_{label}"] = driver, load
    swing_gain_db = 20 * math.log10(sum(halves) / 2)

    # the nulling device in triode with its source at the first-stage output; its gate is at the
    # supply in class A, and in class AB one twin's VGS above the driver's replica
    from sursig.sizing.operating import channel_conductance_w, quantity_at
    null_vgs = vdd - nodes["first"]
    if class_ab is not None:
        replica = vgs_of_diode("nfet", corner, width(class_ab.null_replica), class_ab.null_replica.l_um,
                               currents["null"])
        twin = vgs_of_diode("nfet", corner, width(class_ab.null_diode), class_ab.null_diode.l_um, currents["null"],
                            -replica)
        null_vgs = replica + twin - nodes["first"]
        nodes.update(replica=replica, null_gate=replica + twin)
        ops["null_source"] = solve("pfet", corner, width(class_ab.null_source), class_ab.null_source.l_um,
                                   currents["null"], vdd - replica - twin, 0.0)
        ops["null_mirror"] = solve("nfet", corner, width(class_ab.null_mirror), class_ab.null_mirror.l_um,
                                   currents["null_bias"], vdd - ops["null_source"].vgs, 0.0)
        vbab = vdd - vsg
        nodes["vbab"] = vbab
        ops["mirror_vbab"] = solve("nfet", corner, width(bias.refresh.mirror), bias.refresh.mirror.l_um,
                                   currents["refresh"], vbab, 0.0)
    null_r = 1 / (channel_conductance_w("nfet", corner, ota.null.l_um, null_vgs, -nodes["first"]) * width(ota.null))
    # Half of the nulling device's channel charge sits on the first-stage output.
    null_cgg = quantity_at("nfet", corner, "cgg_w", ota.null.l_um, null_vgs, 0.05, -nodes["first"]) * width(ota.null)

    # network
    c_unit  = mim_f(network.mim_side_um, network.mim_side_um, corner)
    c_s, c_f = c_unit * network.cs_units, c_unit * network.cf_units
    c_in    = ops["pair"].cgg
    c_p     = network.cp_pf * 1e-12 + c_in
    beta    = feedback_factor(c_s, c_f, c_p)
    c_c     = mim_f(ota.miller_w_um, ota.miller_l_um, corner)
    c_load  = network.cload_pf * 1e-12 + network.csense_pf * 1e-12 + c_f * (1 - beta)
    c_first = ops["driver"].cgg + null_cgg / 2
    if class_ab is not None:
        c_first += c_couple * ops["load"].cgg / (c_couple + ops["load"].cgg)
    division = fold_division(small(ops["pair"]), small(ops["sink"]), small(ops["cascode_n"]))
    f_u     = unity_gain_hz(ops["pair"].gm * division, c_c)
    excess = null_r - 1 / second_gm(ops["driver"], ops["load"])
    zero = math.inf if excess == 0 else 1 / (2 * math.pi * c_c * excess)
    second_pole = second_gm(ops["driver"], ops["load"]) * c_c / (2 * math.pi * (c_first * c_load + c_c * (c_first + c_load)))
    slew    = min(currents["pair"], currents["fold"]) / c_c
    if class_ab is None:
        slew = min(slew, currents["second"] / (c_load + c_c))

    # the step: its kick, its slew, the time to half the step and the error left at the read
    # While the class-AB stage slews, one side's first stage sinks the pair's current from Cc and the
    # other sources the top sources' current.
    step    = spec.signal.step_v
    window  = (spec.clock.period_ns / 2 - spec.clock.dac_delay_ns - spec.clock.decision_ns) * 1e-9
    tau     = 1 / (2 * math.pi * beta * f_u)
    c_out   = (network.cload_pf + network.csense_pf) * 1e-12 + c_c * c_first / (c_c + c_first)
    kick    = feedthrough_v(step, c_s, c_f, c_p, c_out)
    step_slew = 2 * slew if class_ab is None else (currents["pair"] + currents["fold"]) / c_c
    slew_time = crossing_time_s(step, kick, step_slew, tau, step / 2)
    step_error = dynamic_error_v(window, tau, step_slew * tau, step + kick)

    # noise, each device's drain noise at its bias
    gain_stage = (c_s + c_f) / c_f
    factor_1 = (ops["pair"].noise_current + ops["sink"].noise_current + ops["source_p"].noise_current) / ops["pair"].gm
    factor_2 = (ops["driver"].noise_current + ops["load"].noise_current) / second_gm(ops["driver"], ops["load"])
    first  = noise_equations.ota_first_output_v2(gamma_n1=factor_1, beta=beta, c_c_f=c_c, temp_k=temp_k)
    second = noise_equations.ota_second_output_v2(gamma_n2=factor_2, c_load_f=c_load, temp_k=temp_k)
    sampled = noise_equations.sampled_input_v2(c_s_f=c_s, c_f_f=c_f, c_p_f=c_p, temp_k=temp_k)

    supply = (currents["reference"] + 2 * currents["mirror"] + currents["vbnc"] + currents["tail"]
              + 2 * currents["fold"] + 2 * currents["second"] + currents.get("refresh", 0.0)
              + currents.get("null", 0.0) + currents.get("null_bias", 0.0))

    return Figures(corner=corner, currents=currents, ops=ops, nodes=nodes,
                   dc_gain_db=common_gain, swing_gain_db=swing_gain_db,
                   f_u_hz=f_u, beta=beta, crossover_hz=beta * f_u, second_pole_hz=second_pole,
                   slew_v_per_s=slew, first_noise_v2=first / gain_stage ** 2,
                   second_noise_v2=second / gain_stage ** 2, sampled_v2=sampled,
                   noise_factor_1=factor_1, noise_factor_2=factor_2, supply_a=supply,
                   c_in_f=c_in, c_load_f=c_load, c_c_f=c_c, c_first_f=c_first, coupling_share=share,
                   second_gm_s=second_gm(ops["driver"], ops["load"]), zero_hz=zero,
                   third_pole_hz=1 / (2 * math.pi * null_r * c_first), step_slew_v_per_s=step_slew,
                   kick_v=kick, slew_time_s=slew_time, step_error_v=step_error)
