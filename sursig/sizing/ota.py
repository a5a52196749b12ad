# ------------------------------------------------------------------------------------------------
# ota.py  the OTA, its bias and network from the specification
# ------------------------------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass, field

from sursig.cells.bias import BiasParams, Refresh
from sursig.cells.devices import Device
from sursig.cells.network import NetworkParams, mim_capacitance_f
from sursig.cells.ota import ClassAb, OtaParams
from sursig.equations import noise as noise_equations
from sursig.layout import rules
from sursig.predict import (MIM_CA_F_PER_UM2, MIM_DW_UM, Figures, PredictionError, dynamic_error_v, figures,
                            mim_f, width)
from sursig.gmid.table import TableError
from sursig.sizing.operating import (BOLTZMANN, OperatingError, channel_conductance_w, density_at, quantity_at,
                                     temperature_k, vgs_of_diode)

ITERATIONS      = 12
BIAS_LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0)
NULL_FINGER_UM  = 4.0
NULL_L_UM       = 0.15
MAX_UNITS       = 64
TAU_STEPS       = 181
TOLERANCE       = 0.02
NOISE_STEPS     = 4


class SizingError(ValueError):
    pass


@dataclass
class Design:
    spec:     object
    ota:      OtaParams
    bias:     BiasParams
    network:  NetworkParams
    targets:  dict
    corners:  dict = field(default_factory=dict)     # corner name to Figures
    log:      list = field(default_factory=list)     # one line an iteration
    search:   list = field(default_factory=list)     # (OTA noise target in uVrms, current in A)
    cmfb:     object = None                          # cells.cmfb.CmfbParams, where the form has one
    cmfb_currents: object = None                     # sizing.cmfb.CmfbCurrents at the nominal corner

    @property
    def nominal(self) -> Figures:
        return self.corners[self.spec.corners.nominal]


# ================================================================================================
# Budgets
# ================================================================================================

def settling_window_s(spec) -> float:
    clock = spec.clock
    return (clock.period_ns / 2 - clock.dac_delay_ns - clock.decision_ns) * 1e-9


def required_gain_db(spec, beta: float) -> float:
    """Open-loop gain that holds the static error of a full step to its budget."""
    return 20 * math.log10(spec.signal.step_v / (beta * spec.budget.static_mv * 1e-3)) + spec.budget.gain_margin_db


def cs_units(spec, c_in_f: float) -> int:
    """Fewest Cs = Cf units whose sampled noise at the noise corner, with its capacitors, meets its budget."""
    temp_k = temperature_k(spec.corners.noise)
    unit   = mim_f(spec.network.mim_side_um, spec.network.mim_side_um, spec.corners.noise)
    budget = (spec.budget.sampled_uvrms * 1e-6) ** 2
    for units in range(1, MAX_UNITS + 1):
        c_s = c_f = unit * units
        c_p = spec.network.cp_share * (c_s + c_f) + c_in_f
        if noise_equations.sampled_input_v2(c_s_f=c_s, c_f_f=c_f, c_p_f=c_p, temp_k=temp_k) <= budget:
            return units
    raise SizingError(f"budget.sampled_uvrms = {spec.budget.sampled_uvrms:g} needs more than {MAX_UNITS} "
                      f"units of {spec.network.mim_side_um:g} um a side")


def slew_needed(spec, tau_s: float) -> float:
    """The least slew rate, in V/s at the output, that settles the step in the window at tau."""
    window = settling_window_s(spec)
    step   = spec.signal.step_v / 2
    budget = spec.budget.dynamic_mv / 2 * 1e-3
    if step * math.exp(-window / tau_s) > budget:
        return math.inf
    low, high = 1e3, step / tau_s
    if dynamic_error_v(window, tau_s, low * tau_s, step) <= budget:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if dynamic_error_v(window, tau_s, middle * tau_s, step) > budget:
            low = middle
        else:
            high = middle
    return high


def second_pole_gm(spec, tau: float, c_c: float, c_load: float, c_first: float) -> float:
    """The second stage's gm that puts its pole pole_ratio above the loop's crossover."""
    pole = spec.budget.pole_ratio / (2 * math.pi * tau)
    return 2 * math.pi * pole * (c_first * c_load + c_c * (c_first + c_load)) / c_c


def fastest(spec, best, window: float, fold: str) -> tuple[float, float, float]:
    if best is None:
        raise SizingError(f"budget.dynamic_mv = {spec.budget.dynamic_mv:g} cannot be met in the "
                          f"{window * 1e9:.1f} ns window: the first stage cannot slew fast enough at any "
                          f"loop speed with {fold}")
    return best[1:]


def speed(spec, beta: float, c_c: float, c_load: float, c_first: float, c_c_slew: float | None = None,
          kick_v: float = 0.0, pair_scale: float = 1.0) -> tuple[float, float, float]:
    """tau, pair current and second-stage current that settle with the least total current.

    A faster loop needs more pair current but less slew. The first stage slews at the smaller of
    the pair's and the folding branch's current on Cc, the second stage's load carries slew_margin
    times that rate on the load and Cc, and the second pole stays pole_ratio above the crossover.
    """
    if spec.class_ab is not None:
        return speed_class_ab(spec, beta, c_c, c_load, c_first, c_c_slew or c_c, kick_v, pair_scale)
    roles = spec.roles
    fold = spec.currents.fold_share
    window = settling_window_s(spec)
    best = None
    for step in range(TAU_STEPS):
        tau = window / 40 * (1 + 9 * step / (TAU_STEPS - 1))
        needed = slew_needed(spec, tau)
        pair_a = c_c / (beta * tau * roles["pair"].gm_id)
        if min(1.0, fold) * pair_a / c_c < needed:
            continue
        gm_driver = second_pole_gm(spec, tau, c_c, c_load, c_first)
        # The load must out-slew the first stage, or the rising output cuts the driver off and
        # the first stage's output falls to the rail, which then recovers with an overshoot.
        first_slew = min(1.0, fold) * pair_a / c_c
        second_a = max(gm_driver / roles["driver"].gm_id, spec.budget.slew_margin * first_slew * (c_load + c_c))
        total = 2 * pair_a * (1 + fold) + 2 * second_a
        if best is None or total < best[0]:
            best = (total, tau, pair_a, second_a)
    return fastest(spec, best, window, f"currents.fold_share = {fold:g}")


def speed_class_ab(spec, beta: float, c_c: float, c_load: float, c_first: float, c_c_slew: float | None = None,
                   kick_v: float = 0.0, pair_scale: float = 1.0) -> tuple[float, float, float]:
    """tau, pair current and quiescent second-stage current of the class-AB form.

    The push-pull load follows the first stage, so the second stage needs only the gm of its
    second pole. While the differential output slews, one side's first stage sinks the pair's
    current from Cc and the other sources the top sources' current, so the differential output
    slews at their sum on Cc and the common mode takes their difference. The slew is taken on
    c_c_slew, the Miller capacitor at the settling corner, and from the residue's kick against
    the step, and the pair carries pair_scale times the current that gives tau at the nominal
    corner, so that it gives tau at the settling corner.
    """
    roles  = spec.roles
    ab     = spec.class_ab
    window = settling_window_s(spec)
    c_c_slew = c_c_slew or c_c
    budget = spec.budget.dynamic_mv * 1e-3
    gm_id_second = roles["driver"].gm_id + ab.coupling_share * ab.load.gm_id
    best = None
    for index in range(TAU_STEPS):
        tau = window / 40 * (1 + 9 * index / (TAU_STEPS - 1))
        pair_a = c_c / (beta * tau * roles["pair"].gm_id)
        slew = (1.0 + min(1.0, ab.fold_share)) * pair_a * pair_scale / c_c_slew
        if dynamic_error_v(window, tau, slew * tau, spec.signal.step_v + kick_v) > budget:
            continue
        second_a = second_pole_gm(spec, tau, c_c, c_load, c_first) / gm_id_second
        total = 2 * pair_a * pair_scale * (1 + ab.fold_share) + 2 * second_a
        if best is None or total < best[0]:
            best = (total, tau, pair_a, second_a)
    return fastest(spec, best, window, f"class_ab.fold_share = {ab.fold_share:g}")


def fold_share(spec) -> float:
    return spec.currents.fold_share if spec.class_ab is None else spec.class_ab.fold_share


# ================================================================================================
# Devices
# ================================================================================================

def snap_up(value: float) -> float:
    return rules.snap_up(max(value, rules.CHANNEL_WIDTH))


def spread(width_um: float, l_um: float, finger_um: float, even: bool = False) -> Device:
    fingers = max(1, math.ceil(width_um / finger_um - 1e-9))
    if even and fingers % 2:
        fingers += 1
    return Device(snap_up(width_um / fingers), l_um, fingers)


def family(per_finger_a: float, id_w: float, finger_um: float, l_um: float) -> tuple[float, int]:
    """Finger width and count of a mirror's diode that carries per_finger_a."""
    fingers = max(1, math.ceil(per_finger_a / id_w / finger_um - 1e-9))
    return snap_up(per_finger_a / id_w / fingers), fingers


def diode_for(kind: str, corner: str, vgs: float, current_a: float, first_l_um: float) -> Device:
    """A one-finger diode whose VGS is vgs at current_a, on the shortest length that fits."""
    lengths = [first_l_um] + [value for value in BIAS_LENGTHS_UM if value > first_l_um]
    densities = quantity_at(kind, corner, "id_w", lengths, vgs, vgs, 0.0).tolist()
    for l_um, id_w in zip(lengths, densities):
        width_um = current_a / id_w
        if width_um >= rules.CHANNEL_WIDTH:
            return Device(snap_up(width_um), l_um, 1)
    raise SizingError(f"no {kind} diode up to {BIAS_LENGTHS_UM[-1]:g} um long gives {vgs:.3f} V "
                      f"at {current_a * 1e6:.1f} uA")


def miller_side_um(c_c_f: float) -> float:
    return rules.snap_up(math.sqrt(c_c_f / MIM_CA_F_PER_UM2) - MIM_DW_UM)


# ================================================================================================
# Sizing
# ================================================================================================

def build(spec, c_c_f: float, pair_a: float, second_a: float, c_in_f: float) -> tuple:
    """Device sizes for the given Cc and branch currents, at the nominal corner."""
    nominal = spec.corners.nominal
    roles   = spec.roles
    vdd, out_cm, in_cm = spec.signal.vdd_v, spec.signal.output_cm_v, spec.signal.input_cm_v
    margin  = spec.margins.fold_node_mv * 1e-3
    fold_a  = fold_share(spec) * pair_a
    sink_a  = pair_a + fold_a
    reference = spec.currents.reference_ua * 1e-6
    branch  = spec.currents.bias_branch_ua * 1e-6

    # planned node voltages
    vgs_driver, id_driver = density_at("nfet", nominal, roles["driver"].gm_id, roles["driver"].l_um, out_cm, 0.0)
    first = vgs_driver
    sink_vgs, sink_id = density_at("nfet", nominal, roles["sink"].gm_id, roles["sink"].l_um, 0.3, 0.0)
    sink_sat = quantity_at("nfet", nominal, "vdsat", roles["sink"].l_um, sink_vgs, 0.3, 0.0)
    fold = sink_sat + margin
    src_vgs, src_id = density_at("pfet", nominal, roles["source_p"].gm_id, roles["source_p"].l_um, 0.3, 0.0)
    src_sat = quantity_at("pfet", nominal, "vdsat", roles["source_p"].l_um, src_vgs, 0.3, 0.0)
    top = vdd - (src_sat + margin)
    pair_vgs, pair_id = density_at("pfet", nominal, roles["pair"].gm_id, roles["pair"].l_um, 0.4, -0.3)
    tail_node = in_cm + pair_vgs
    casn_vgs, casn_id = density_at("nfet", nominal, roles["cascode_n"].gm_id, roles["cascode_n"].l_um,
                                   first - fold, -fold)
    casp_vgs, casp_id = density_at("pfet", nominal, roles["cascode_p"].gm_id, roles["cascode_p"].l_um,
                                   top - first, -(vdd - top))
    mirror_vgs, mirror_id = density_at("pfet", nominal, roles["mirror_p"].gm_id, roles["mirror_p"].l_um,
                                       vdd - tail_node, 0.0)

    # signal-path devices
    pair      = spread(pair_a / pair_id, roles["pair"].l_um, roles["pair"].finger_um, even=True)
    cascode_n = spread(fold_a / casn_id, roles["cascode_n"].l_um, roles["cascode_n"].finger_um)
    cascode_p = spread(fold_a / casp_id, roles["cascode_p"].l_um, roles["cascode_p"].finger_um)
    source_p  = spread(fold_a / src_id, roles["source_p"].l_um, roles["source_p"].finger_um)
    driver    = spread(second_a / id_driver, roles["driver"].l_um, roles["driver"].finger_um)

    # the vbn mirror: the reference diode and the sinks
    ref_w, ref_fingers = family(reference, sink_id, roles["sink"].finger_um, roles["sink"].l_um)
    reference_n = Device(ref_w, roles["sink"].l_um, ref_fingers)
    sink = Device(ref_w, roles["sink"].l_um, max(1, round(sink_a / reference * ref_fingers)))

    # the vbp mirror: its diode carries one reference current
    p_w, p_fingers = family(reference, mirror_id, roles["mirror_p"].finger_um, roles["mirror_p"].l_um)
    diode_p  = Device(p_w, roles["mirror_p"].l_um, p_fingers)
    tail     = Device(p_w, roles["mirror_p"].l_um, max(2, round(2 * pair_a / reference * p_fingers)))
    load     = Device(p_w, roles["mirror_p"].l_um, max(1, round(second_a / reference * p_fingers)))
    mirror_p = Device(p_w, roles["mirror_p"].l_um, max(1, round(branch / reference * p_fingers)))

    # cascode biases
    vbnc = fold + casn_vgs
    vbpc = top - casp_vgs
    diode_vbnc = diode_for("nfet", nominal, vbnc, reference * mirror_p.fingers / diode_p.fingers,
                           roles["cascode_n"].l_um)
    diode_vbpc = diode_for("pfet", nominal, vdd - vbpc, reference, roles["cascode_p"].l_um)

    # nulling device in triode: gate at the supply and 1/gm of the driver in class A; in class AB
    # null_ratio over the second stage's gm, its gate biased by a twin in saturation above a replica
    # of the driver, so that the zero stays where it is put over process and temperature
    null_bias = None
    if spec.class_ab is None:
        conductance_w = channel_conductance_w("nfet", nominal, NULL_L_UM, vdd - first, -first)
        null = spread(roles["driver"].gm_id * second_a / conductance_w, NULL_L_UM, NULL_FINGER_UM)
    else:
        ab = spec.class_ab
        # half a sink finger from vbn, into a weakly inverted pfet diode and its mirror
        null_mirror = Device(snap_up(ref_w / 2), roles["sink"].l_um, ref_fingers)
        bias_a = reference / 2
        _, source_id = density_at("pfet", nominal, ab.null_source.gm_id, ab.null_source.l_um, 0.3, 0.0)
        null_source = spread(bias_a / source_id, ab.null_source.l_um, ab.null_source.finger_um)
        null_replica = Device(snap_up(bias_a / id_driver), roles["driver"].l_um, 1)
        null_diode = spread(bias_a / (ab.null_density * 1e-6), ab.null_l_um, NULL_FINGER_UM)
        twin_vgs = vgs_of_diode("nfet", nominal, width(null_diode), ab.null_l_um, bias_a, -first)
        conductance_w = channel_conductance_w("nfet", nominal, ab.null_l_um, twin_vgs, -first)
        conductance = (roles["driver"].gm_id + ab.coupling_share * ab.load.gm_id) * second_a / ab.null_ratio
        null = spread(conductance / conductance_w, ab.null_l_um, NULL_FINGER_UM)
        null_bias = {"null_mirror": null_mirror, "null_bias": null_source, "null_source": null_source,
                     "null_diode": null_diode, "null_replica": null_replica}

    # the class-AB load, its refresh diode on one reference current, and its coupling capacitor
    class_ab, refresh = None, None
    if spec.class_ab is not None:
        ab = spec.class_ab
        load_vgs, load_id = density_at("pfet", nominal, ab.load.gm_id, ab.load.l_um, vdd - out_cm, 0.0)
        ab_w, ab_fingers = family(reference, load_id, ab.load.finger_um, ab.load.l_um)
        # The diode sits at VDS = VSG and the load at the output common mode, so the load carries
        # more than its width's share of the reference.
        diode_id = quantity_at("pfet", nominal, "id_w", ab.load.l_um, load_vgs, load_vgs, 0.0)
        per_finger = reference / ab_fingers * load_id / diode_id
        load = Device(ab_w, ab.load.l_um, max(1, round(second_a / per_finger)))
        load_cgg = quantity_at("pfet", nominal, "cgg_w", ab.load.l_um, load_vgs, vdd - out_cm, 0.0) * width(load)
        coupling = miller_side_um(ab.coupling_share / (1 - ab.coupling_share) * load_cgg)
        class_ab = ClassAb(coupling_w_um=coupling, coupling_l_um=coupling,
                           refresh_n=ab.refresh_n, refresh_p=ab.refresh_p, **null_bias)
        refresh = Refresh(mirror=reference_n, diode=Device(ab_w, ab.load.l_um, ab_fingers))

    # vbn's decoupling capacitor at the kit's nominal MiM density; the figures do not count it
    decap = None if spec.decoupling is None else miller_side_um(spec.decoupling.vbn_decap_pf * 1e-12)

    side = miller_side_um(c_c_f)
    ota = OtaParams(tail=tail, pair=pair, sink=sink, cascode_n=cascode_n, cascode_p=cascode_p,
                    source_p=source_p, driver=driver, load=load, null=null,
                    reset_n=spec.resets.reset_n, reset_p=spec.resets.reset_p,
                    miller_w_um=side, miller_l_um=side, class_ab=class_ab, vbn_decap_um=decap)
    bias = BiasParams(reference_n=reference_n, mirror_n=reference_n, diode_p=diode_p, mirror_p=mirror_p,
                      cascode_n=diode_vbnc, cascode_p=diode_vbpc, refresh=refresh)
    units = cs_units(spec, c_in_f)
    c_total = 2 * mim_capacitance_f(spec.network.mim_side_um, units)
    network = NetworkParams(mim_side_um=spec.network.mim_side_um, cs_units=units, cf_units=units,
                            cp_pf=round(spec.network.cp_share * c_total * 1e12, 4),
                            cin_pf=round(c_in_f * 1e12, 4), cload_pf=spec.network.cload_pf,
                            csense_pf=spec.network.csense_pf, flip_n=spec.network.flip_n,
                            flip_p=spec.network.flip_p, sample_n=spec.network.sample_n,
                            top_n=spec.network.top_n, decision_ns=spec.clock.decision_ns,
                            input_cm_v=spec.signal.input_cm_v)
    return ota, bias, network


def size_at(spec) -> Design:
    """The design that meets the OTA noise budget of spec at the least current."""
    nominal, noise_corner, settling_corner = spec.corners.nominal, spec.corners.noise, spec.corners.settling
    roles   = spec.roles
    temp_k  = temperature_k(noise_corner)
    ota_budget = (spec.budget.ota_uvrms * 1e-6) ** 2
    first_budget = 0.7 * ota_budget

    # first guesses: the OTA's input from the start Cs, a noise factor of 3 and 70 % of the noise power
    c_in   = 0.1 * spec.network.start_cs_pf * 1e-12
    beta   = 0.42
    factor = 3.0
    c_c    = 2 * BOLTZMANN * temp_k * factor / (beta * 4 * first_budget)
    log    = []
    design = None
    pair_scale = second_scale = 1.0
    previous = None

    for iteration in range(ITERATIONS):
        # the loop speed and second-stage current that settle with the least current
        c_f_guess = mim_capacitance_f(spec.network.mim_side_um, cs_units(spec, c_in))
        c_load = (spec.network.cload_pf + spec.network.csense_pf) * 1e-12 + c_f_guess * (1 - beta)
        c_first = design.nominal.c_first_f if design else 0.2e-12
        # The step slews on the Miller capacitor of the settling corner, from the kick that the
        # last candidate showed there.
        side = miller_side_um(c_c)
        c_c_slew = c_c * mim_f(side, side, settling_corner) / mim_f(side, side, nominal)
        kick = design.corners[settling_corner].kick_v if design else 0.0
        tau, pair_a, second_a = speed(spec, beta, c_c, c_load, c_first, c_c_slew, kick, pair_scale)
        f_c = 1 / (2 * math.pi * tau)
        pair_a, second_a = pair_a * pair_scale, second_a * second_scale

        try:
            ota, bias, network = build(spec, c_c, pair_a, second_a, c_in)
            corners = {name: figures(ota, bias, network, spec, name)
                       for name in dict.fromkeys((nominal, noise_corner, settling_corner) + spec.corners.headroom)}
        except (OperatingError, PredictionError, TableError) as error:
            raise SizingError(f"iteration {iteration + 1}: {error}") from None
        design = Design(spec, ota, bias, network, {}, corners, log)

        noise = corners[noise_corner]
        log.append(f"{iteration + 1:2d}  Cc {c_c * 1e12:6.3f} pF  pair {pair_a * 1e6:6.1f} uA  "
                   f"second {second_a * 1e6:6.1f} uA  beta {noise.beta:.3f}  "
                   f"first {math.sqrt(noise.first_noise_v2) * 1e6:5.1f} uV  OTA {noise.ota_noise_uvrms:5.1f} uV  "
                   f"crossover {corners[settling_corner].crossover_hz / 1e6:5.1f} MHz  "
                   f"supply {corners[nominal].supply_a * 1e3:.3f} mA")

        # next guesses from this candidate's figures: the first stage takes what the second leaves
        first_budget = ota_budget - noise.second_noise_v2
        if first_budget <= 0:
            raise SizingError(f"budget.ota_uvrms = {spec.budget.ota_uvrms:g} is under the second stage's floor of "
                              f"{math.sqrt(noise.second_noise_v2) * 1e6:.1f} uVrms at {noise_corner}")
        scale = noise.first_noise_v2 / first_budget

        # the pair and the second stage reach their speed at the settling corner too
        settling = corners[settling_corner]
        speed_scale = f_c / settling.crossover_hz
        pole_scale = max(1.0, spec.budget.pole_ratio * f_c / settling.second_pole_hz)
        c_in, beta = corners[nominal].c_in_f, corners[nominal].beta
        # The first-stage output's capacitance moves the second stage's current, so the currents
        # must also have settled from the last iteration.
        moved = max(abs(pair_a / previous[0] - 1), abs(second_a / previous[1] - 1)) if previous else 1.0
        previous = (pair_a, second_a)
        if iteration and max(abs(scale - 1), abs(speed_scale - 1), pole_scale - 1, moved) < TOLERANCE:
            break
        c_c = c_c * scale
        pair_scale *= speed_scale
        second_scale *= pole_scale

    design.targets = {
        "window_s":        settling_window_s(spec),
        "tau_s":           tau,
        "crossover_hz":    f_c,
        "second_pole_hz":  spec.budget.pole_ratio * f_c,
        "gain_db":         required_gain_db(spec, design.nominal.beta),
        "first_noise_v2":  first_budget,
        "ota_noise_v2":    (spec.budget.ota_uvrms * 1e-6) ** 2,
        "sampled_v2":      (spec.budget.sampled_uvrms * 1e-6) ** 2,
        "headroom_v":      spec.margins.headroom_mv * 1e-3,
        "supply_a":        spec.budget.current_ma * 1e-3,
    }
    return design


def supply_a(design: Design) -> float:
    return max(corner.supply_a for corner in design.corners.values())


def size(spec) -> Design:
    """The OTA, its bias and network, and the CMFB where the specification chooses one."""
    design = size_ota(spec)
    if spec.cmfb is not None:
        from sursig.sizing import cmfb as cmfb_sizing
        try:
            design.cmfb, design.cmfb_currents = cmfb_sizing.size(design.ota, design.bias, design.nominal, spec)
        except (OperatingError, TableError, cmfb_sizing.CmfbSizingError) as error:
            raise SizingError(f"cmfb: {error}") from None
    return design


def size_ota(spec) -> Design:
    """The design at the OTA noise aim, or, where that costs more than the current budget, the
    least OTA noise that the budget affords, up to what the input_noise row leaves beside the
    sampled part."""
    aim = spec.budget.ota_uvrms
    design = size_at(spec)
    design.search = [(aim, supply_a(design))]
    if supply_a(design) <= spec.budget.current_ma * 1e-3:
        return design

    ceiling = math.floor(10 * math.sqrt(spec.limits.input_noise_uvrms ** 2 - spec.budget.sampled_uvrms ** 2)) / 10
    search = design.search
    relaxed = size_at(with_noise(spec, ceiling))
    search.append((ceiling, supply_a(relaxed)))
    if supply_a(relaxed) > spec.budget.current_ma * 1e-3:
        relaxed.search = search
        return relaxed

    low, high, best = aim, ceiling, relaxed
    for _ in range(NOISE_STEPS):
        middle = round((low + high) / 2, 1)
        trial = size_at(with_noise(spec, middle))
        search.append((middle, supply_a(trial)))
        if supply_a(trial) <= spec.budget.current_ma * 1e-3:
            high, best = middle, trial
        else:
            low = middle
    best.search = search
    return best


def with_noise(spec, ota_uvrms: float):
    return dataclasses.replace(spec, budget=dataclasses.replace(spec.budget, ota_uvrms=ota_uvrms))


# ================================================================================================
# Forms
# ================================================================================================

FORMS = {"class_ab": "class-AB second stage", "class_a": "class-A second stage"}


def meets(design: Design) -> tuple[bool, bool]:
    """Whether the design keeps the current budget and the OTA noise aim of its search."""
    spec = design.spec
    aim = design.search[0][0] if design.search else spec.budget.ota_uvrms
    noise = design.corners[spec.corners.noise].ota_noise_uvrms
    return supply_a(design) <= spec.budget.current_ma * 1e-3, noise <= aim * 1.001


def size_forms(spec) -> list[tuple[str, Design]]:
    """Both forms sized to the same specification, best first.

    A form that keeps the current budget ranks first, then one that meets the noise aim, then the
    one of least current.
    """
    if spec.class_ab is None:
        raise SizingError("specs/stage.toml has no [class_ab] section, so only the class-A form can be sized")
    class_a = dataclasses.replace(spec, class_ab=None, cmfb=None, decoupling=None)
    return rank_forms([("class_ab", size(spec)), ("class_a", size(class_a))])


def rank_forms(forms: list) -> list:
    def rank(entry):
        current_met, noise_met = meets(entry[1])
        return (not current_met, not noise_met, supply_a(entry[1]))

    return sorted(forms, key=rank)
