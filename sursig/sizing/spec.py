# ------------------------------------------------------------------------------------------------
# spec.py  the specification's limits and the designer's choices
# ------------------------------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from sursig.cells.devices import MIM_MIN_SIDE_UM, Device, Mos, SizeError
from sursig.predict import PredictionError, corner_parts

LIMIT_ROWS   = {
    "input_noise":    ("noise.input_uvrms", "max"),
    "settling_error": ("settle.error_pct", "max"),
    "stage_current":  ("settle.supply_ma", "max"),
    "ota_dc_gain":    ("ota_ac.dc_gain_db", "min"),
}
ROLES        = ("pair", "sink", "cascode_n", "cascode_p", "source_p", "driver", "mirror_p")
DECAP_MIN_PF = 0.1
DECAP_MAX_PF = 4.0


class SpecError(ValueError):
    pass


# ================================================================================================
# Typed sections
# ================================================================================================

@dataclass(frozen=True)
class Limits:
    input_noise_uvrms:  float
    settling_error_pct: float
    stage_current_ma:   float
    ota_dc_gain_db:     float
    full_scale_v:       float = 1.6


@dataclass(frozen=True)
class Clock:
    period_ns:    float
    p1e_to_p1_ns: float
    p1_to_p2_ns:  float
    dac_delay_ns: float
    decision_ns:  float


@dataclass(frozen=True)
class Signal:
    vdd_v:       float
    output_cm_v: float
    input_cm_v:  float
    swing_v:     float
    step_v:      float


@dataclass(frozen=True)
class Budget:
    sampled_uvrms:  float
    ota_uvrms:      float
    static_mv:      float
    ratio_mv:       float
    dynamic_mv:     float
    gain_margin_db: float
    pole_ratio:     float
    slew_margin:    float
    current_ma:     float


@dataclass(frozen=True)
class Corners:
    noise:    str
    settling: str
    headroom: tuple
    nominal:  str


@dataclass(frozen=True)
class Network:
    start_cs_pf:    float
    mim_side_um:    float
    cp_share:       float
    cload_pf:       float
    csense_pf:      float
    flip_n:         Device
    flip_p:         Device
    sample_n:       Device
    top_n:          Device


@dataclass(frozen=True)
class Role:
    gm_id:     float
    l_um:      float
    finger_um: float


@dataclass(frozen=True)
class Currents:
    fold_share:     float
    reference_ua:   float
    bias_branch_ua: float


@dataclass(frozen=True)
class Margins:
    headroom_mv:  float
    fold_node_mv: float


@dataclass(frozen=True)
class Resets:
    reset_n: Device
    reset_p: Device


@dataclass(frozen=True)
class ClassAbChoices:
    fold_share:     float       # top sources over the pair's current
    coupling_share: float       # coupling capacitance over itself and the load's gate
    null_ratio:     float       # nulling resistance times the second stage's gm
    null_l_um:      float       # nulling devices and their twin
    null_density:   float       # the twin's current over its width, uA/um
    null_source:    Role        # the pfet that feeds the twin
    load:           Role        # the push-pull load
    refresh_n:      Device
    refresh_p:      Device


@dataclass(frozen=True)
class CmfbChoices:
    sense_side_um:   float      # MiM from each output to the sense node
    refresh_side_um: float      # MiM a side, refreshed to vcm in p1
    divider_side_um: float      # MiM from the sense node to vss, which divides the loop's gain
    switch_n:        Device
    switch_p:        Device
    pair:            Device     # each side of the nfet pair
    tail_share:      float      # the pair's tail on vbn, in widths of a sink finger


@dataclass(frozen=True)
class Decoupling:
    vbn_decap_pf: float         # MiM from the sinks' gate to vss, inside the OTA


@dataclass(frozen=True)
class StageSpec:
    limits:     Limits
    clock:      Clock
    signal:     Signal
    budget:     Budget
    corners:    Corners
    network:    Network
    roles:      dict
    currents:   Currents
    margins:    Margins
    resets:     Resets
    class_ab:   ClassAbChoices | None = None
    cmfb:       CmfbChoices | None = None
    decoupling: Decoupling | None = None


# ================================================================================================
# Reading
# ================================================================================================

def read_toml(path: Path, what: str) -> dict:
    if not path.is_file():
        raise SpecError(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable as TOML ({error})") from None


def number(where: str, value, low: float | None = None, high: float | None = None,
           inclusive_low: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} must be a number")
    if low is not None and (value < low or (value == low and not inclusive_low)):
        bound = "at least" if inclusive_low else "more than"
        raise SpecError(f"{where} = {value!r} must be {bound} {low:g}")
    if high is not None and value > high:
        raise SpecError(f"{where} = {value!r} must be at most {high:g}")
    return float(value)


def section(table: dict, name: str, path: Path) -> dict:
    value = table.get(name)
    if not isinstance(value, dict):
        raise SpecError(f"{path}: section [{name}] is missing")
    return value


def plain(cls, table: dict, where: str, bounds: dict) -> object:
    """A dataclass of numbers, each inside its (low, high) bounds."""
    names = [field.name for field in fields(cls)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise SpecError(f"{where}: unknown entries {', '.join(unknown)}")
    values = {}
    for name in names:
        if name not in table:
            raise SpecError(f"{where}.{name} is missing")
        low, high = bounds.get(name, (0.0, None))
        values[name] = number(f"{where}.{name}", table[name], low, high)
    return cls(**values)


def device(where: str, entry, kind: str) -> Device:
    if not isinstance(entry, dict) or set(entry) != {"w_um", "l_um", "fingers"}:
        raise SpecError(f"{where} must be a table of w_um, l_um and fingers")
    try:
        size = Device(entry["w_um"], entry["l_um"], entry["fingers"])
        Mos(where, kind, "d", "g", "s", "b", size.w_um, size.l_um, size.fingers)
    except SizeError as error:
        raise SpecError(f"{where}: {error}") from None
    return size


def read_limits(path: Path) -> Limits:
    table = read_toml(path, "limits file")
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    values = {}
    for name, (figure, bound) in LIMIT_ROWS.items():
        row = rows.get(name)
        if row is None:
            raise SpecError(f"{path}: row {name} is missing")
        if row.get("figure") != figure:
            raise SpecError(f"{path}: row {name} judges {row.get('figure')!r}, not {figure}")
        if bound not in row:
            raise SpecError(f"{path}: row {name} has no {bound}")
        values[name] = number(f"{path}: {name}.{bound}", row[bound], 0.0)
    return Limits(values["input_noise"], values["settling_error"], values["stage_current"], values["ota_dc_gain"])


def read_choices(path: Path, limits: Limits) -> StageSpec:
    table = read_toml(path, "stage choices")
    known = ("clock", "signal", "budget", "corners", "network", "roles", "currents", "margins", "resets")
    for name in known:
        section(table, name, path)
    unknown = sorted(set(table) - set(known) - {"class_ab", "cmfb", "decoupling"})
    if unknown:
        raise SpecError(f"{path}: unknown sections {', '.join(unknown)}")

    clock  = plain(Clock, section(table, "clock", path), "clock", {
        "p1e_to_p1_ns": (0.0, None), "p1_to_p2_ns": (0.0, None)})
    window = clock.period_ns / 2 - clock.dac_delay_ns - clock.decision_ns
    if window <= 0:
        raise SpecError(f"clock.dac_delay_ns + decision_ns = {clock.dac_delay_ns + clock.decision_ns:g} ns leaves "
                        f"no settling window in the {clock.period_ns / 2:g} ns half period")
    signal = plain(Signal, section(table, "signal", path), "signal", {})
    if not 0 < signal.input_cm_v < signal.vdd_v or not 0 < signal.output_cm_v < signal.vdd_v:
        raise SpecError("signal: the common modes must lie between 0 V and signal.vdd_v")
    if signal.output_cm_v + signal.swing_v >= signal.vdd_v or signal.output_cm_v - signal.swing_v <= 0:
        raise SpecError(f"signal.swing_v = {signal.swing_v:g} takes the outputs outside the supply")
    budget = plain(Budget, section(table, "budget", path), "budget", {
        "gain_margin_db": (0.0, None), "pole_ratio": (1.0, None), "slew_margin": (1.0, None)})
    if budget.sampled_uvrms ** 2 + budget.ota_uvrms ** 2 > limits.input_noise_uvrms ** 2:
        raise SpecError(f"budget.sampled_uvrms and budget.ota_uvrms add to "
                        f"{math.hypot(budget.sampled_uvrms, budget.ota_uvrms):.1f} uVrms, over the "
                        f"{limits.input_noise_uvrms:g} uVrms of the input_noise row")
    settling_mv = limits.settling_error_pct / 100 * limits.full_scale_v * 1000
    split = budget.static_mv + budget.ratio_mv + budget.dynamic_mv
    if split > settling_mv + 1e-9:
        raise SpecError(f"budget.static_mv + ratio_mv + dynamic_mv = {split:g} mV is over the "
                        f"{settling_mv:g} mV of the settling_error row")
    if budget.current_ma > limits.stage_current_ma:
        raise SpecError(f"budget.current_ma = {budget.current_ma:g} is over the "
                        f"{limits.stage_current_ma:g} mA of the stage_current row")

    corners_table = section(table, "corners", path)
    unknown = sorted(set(corners_table) - {"noise", "settling", "headroom", "nominal"})
    if unknown:
        raise SpecError(f"corners: unknown entries {', '.join(unknown)}")
    for name in ("noise", "settling", "headroom", "nominal"):
        if name not in corners_table:
            raise SpecError(f"corners.{name} is missing")
    headroom = corners_table["headroom"]
    if not isinstance(headroom, list) or not headroom:
        raise SpecError("corners.headroom must be a list of corner names")
    for name, value in [(key, corners_table[key]) for key in ("noise", "settling", "nominal")] + \
                       [("headroom", value) for value in headroom]:
        try:
            corner_parts(value)
        except PredictionError as error:
            raise SpecError(f"corners.{name}: {error}") from None
    corners = Corners(corners_table["noise"], corners_table["settling"], tuple(headroom), corners_table["nominal"])

    network_table = dict(section(table, "network", path))
    switches = {name: device(f"network.{name}", network_table.pop(name, None), kind)
                for name, kind in (("flip_n", "nfet"), ("flip_p", "pfet"), ("sample_n", "nfet"), ("top_n", "nfet"))}
    numbers = {name: network_table[name] for name in network_table}
    for name in ("start_cs_pf", "mim_side_um", "cp_share", "cload_pf", "csense_pf"):
        if name not in numbers:
            raise SpecError(f"network.{name} is missing")
    unknown = sorted(set(numbers) - {"start_cs_pf", "mim_side_um", "cp_share", "cload_pf", "csense_pf"})
    if unknown:
        raise SpecError(f"network: unknown entries {', '.join(unknown)}")
    network = Network(
        start_cs_pf    = number("network.start_cs_pf", numbers["start_cs_pf"], 0.0),
        mim_side_um    = number("network.mim_side_um", numbers["mim_side_um"], 1.0, inclusive_low=True),
        cp_share       = number("network.cp_share", numbers["cp_share"], 0.0, 1.0, inclusive_low=True),
        cload_pf       = number("network.cload_pf", numbers["cload_pf"], 0.0),
        csense_pf      = number("network.csense_pf", numbers["csense_pf"], 0.0, inclusive_low=True),
        **switches)

    roles_table = section(table, "roles", path)
    unknown = sorted(set(roles_table) - set(ROLES))
    if unknown:
        raise SpecError(f"roles: unknown roles {', '.join(unknown)}")
    roles = {}
    for name in ROLES:
        entry = roles_table.get(name)
        if not isinstance(entry, dict):
            raise SpecError(f"roles.{name} is missing")
        role = plain(Role, entry, f"roles.{name}", {"gm_id": (0.0, 40.0)})
        kind = "pfet" if name in ("pair", "cascode_p", "source_p", "mirror_p") else "nfet"
        try:
            Mos(name, kind, "d", "g", "s", "b", max(role.finger_um, 0.42), role.l_um, 1)
        except SizeError as error:
            raise SpecError(f"roles.{name}: {error}") from None
        if role.finger_um < 0.42:
            raise SpecError(f"roles.{name}.finger_um = {role.finger_um:g} is under the 0.42 um minimum width")
        roles[name] = role

    # Sinks that carry less than the tail let the fold node of the side that takes the whole tail
    # current rise out of saturation while the stage slews.
    currents = plain(Currents, section(table, "currents", path), "currents", {"fold_share": (0.0, 10.0)})
    if currents.fold_share < 1.0:
        raise SpecError(f"currents.fold_share = {currents.fold_share:g} must be at least 1, so that the sinks carry "
                        f"the whole tail current while the stage slews")
    margins  = plain(Margins, section(table, "margins", path), "margins", {})
    resets_table = section(table, "resets", path)
    unknown = sorted(set(resets_table) - {"reset_n", "reset_p"})
    if unknown:
        raise SpecError(f"resets: unknown entries {', '.join(unknown)}")
    resets = Resets(device("resets.reset_n", resets_table.get("reset_n"), "nfet"),
                    device("resets.reset_p", resets_table.get("reset_p"), "pfet"))
    class_ab = read_class_ab(table["class_ab"], path) if "class_ab" in table else None
    cmfb = read_cmfb(table["cmfb"], path) if "cmfb" in table else None
    decoupling = read_decoupling(table["decoupling"], path) if "decoupling" in table else None
    return StageSpec(limits, clock, signal, budget, corners, network, roles, currents, margins, resets, class_ab,
                     cmfb, decoupling)


# A fold node's swing reaches vbn through the sinks' Cgd and the wiring; a capacitor of a few pF
# holds it, and more than about 4 pF buys nothing but area.
def read_decoupling(entry, path: Path) -> Decoupling:
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: section [decoupling] must be a table")
    unknown = sorted(set(entry) - {"vbn_decap_pf"})
    if unknown:
        raise SpecError(f"decoupling: unknown entries {', '.join(unknown)}")
    if "vbn_decap_pf" not in entry:
        raise SpecError("decoupling.vbn_decap_pf is missing")
    return Decoupling(number("decoupling.vbn_decap_pf", entry["vbn_decap_pf"], DECAP_MIN_PF, DECAP_MAX_PF,
                             inclusive_low=True))


# The switched-capacitor CMFB: its capacitors, switches and pair are choices; the tool sizes its
# diode and cascode from the OTA's top sources.
def read_cmfb(entry, path: Path) -> CmfbChoices:
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: section [cmfb] must be a table")
    names = [field.name for field in fields(CmfbChoices)]
    unknown = sorted(set(entry) - set(names))
    if unknown:
        raise SpecError(f"cmfb: unknown entries {', '.join(unknown)}")
    for name in names:
        if name not in entry:
            raise SpecError(f"cmfb.{name} is missing")
    sides = {}
    for name in ("sense_side_um", "refresh_side_um", "divider_side_um"):
        sides[name] = number(f"cmfb.{name}", entry[name], MIM_MIN_SIDE_UM, 100.0, inclusive_low=True)
    share = number("cmfb.tail_share", entry["tail_share"], 0.0, 20.0)
    return CmfbChoices(**sides, switch_n=device("cmfb.switch_n", entry["switch_n"], "nfet"),
                       switch_p=device("cmfb.switch_p", entry["switch_p"], "pfet"),
                       pair=device("cmfb.pair", entry["pair"], "nfet"), tail_share=share)


# The push-pull load carries the rising output, so the first stage may fold less than the pair's
# current; the falling output then slews at the top sources' current on Cc, which the tool counts.
def read_class_ab(entry, path: Path) -> ClassAbChoices:
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: section [class_ab] must be a table")
    entry = dict(entry)
    known = ("fold_share", "coupling_share", "null_ratio", "null_l_um", "null_density_ua_um", "null_source", "load",
             "refresh_n", "refresh_p")
    unknown = sorted(set(entry) - set(known))
    if unknown:
        raise SpecError(f"class_ab: unknown entries {', '.join(unknown)}")
    for name in known:
        if name not in entry:
            raise SpecError(f"class_ab.{name} is missing")
    fold = number("class_ab.fold_share", entry["fold_share"], 0.0, 10.0)
    share = number("class_ab.coupling_share", entry["coupling_share"], 0.0)
    null_ratio = number("class_ab.null_ratio", entry["null_ratio"], 0.0, 10.0)
    null_l_um = number("class_ab.null_l_um", entry["null_l_um"], 0.15, 4.0, inclusive_low=True)
    null_density = number("class_ab.null_density_ua_um", entry["null_density_ua_um"], 0.0, 100.0)
    if share >= 1.0:
        raise SpecError(f"class_ab.coupling_share = {share:g} must be under 1")
    roles = {}
    for name in ("load", "null_source"):
        if not isinstance(entry[name], dict):
            raise SpecError(f"class_ab.{name} must be a table of gm_id, l_um and finger_um")
        roles[name] = plain(Role, entry[name], f"class_ab.{name}", {"gm_id": (0.0, 40.0)})
        try:
            Mos(f"class_ab.{name}", "pfet", "d", "g", "s", "b", max(roles[name].finger_um, 0.42), roles[name].l_um, 1)
        except SizeError as error:
            raise SpecError(f"class_ab.{name}: {error}") from None
    load = roles["load"]
    if load.finger_um < 0.42:
        raise SpecError(f"class_ab.load.finger_um = {load.finger_um:g} is under the 0.42 um minimum width")
    return ClassAbChoices(fold, share, null_ratio, null_l_um, null_density, roles["null_source"], load, device("class_ab.refresh_n", entry["refresh_n"], "nfet"),
                          device("class_ab.refresh_p", entry["refresh_p"], "pfet"))


def load(limits_path: str | Path = "signoff/mdac.limits.toml", choices_path: str | Path = "specs/stage.toml") -> StageSpec:
    return read_choices(Path(choices_path), read_limits(Path(limits_path)))
