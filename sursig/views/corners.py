# ------------------------------------------------------------------------------------------------
# corners.py  corner table of the OTA from a signoff run
# ------------------------------------------------------------------------------------------------
import argparse
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

FIGURE    = re.compile(r"^([a-z_]+) = (\S+)\s*$")
RESISTORS = re.compile(r"\b(\d+) resistors of wiring\b")
WIRING    = re.compile(r"\bfF of wiring\b")

COLUMNS = [
    ("dc_gain_db",         "Gain at 0 V",      "{:.1f}"),
    ("dc_gain_db",         "Gain at +-0.4 V",  "{:.1f}"),
    ("ugf_mhz",            "f_u (MHz)",        "{:.0f}"),
    ("pm_deg",             "PM at 1 (deg)",    "{:.0f}"),
    ("crossover_beta_mhz", "Crossover (MHz)",  "{:.0f}"),
    ("pm_beta_deg",        "PM at 0.45 (deg)", "{:.0f}"),
    ("second_pole_mhz",    "p2 (MHz)",         "{:.0f}"),
    ("supply_ma",          "Supply (mA)",      "{:.3f}"),
]


NETWORK_COLUMNS = [
    ("ota_loop",      "ota_noise_uvrms", "OTA noise (uVrms)",  "{:.1f}"),
    ("sampled_noise", "sampled_uvrms",   "Sampled (uVrms)",    "{:.1f}"),
    ("ota_loop",      "step_error_mv",   "Step error (mV)",    "{:.2f}"),
    ("ota_loop",      "step_peak_mv",    "Step peak (mV)",     "{:.2f}"),
    ("ota_loop",      "vbn_read_mv",     "vbn at read (mV)",   "{:.2f}"),
    ("ota_loop",      "output_cm_mv",    "CM at read (mV)",    "{:.0f}"),
    ("ota_loop",      "cm_excursion_mv", "CM excursion (mV)",  "{:.0f}"),
    ("ota_loop",      "crossover_mhz",   "Crossover (MHz)",    "{:.1f}"),
    ("ota_loop",      "pm_deg",          "Phase margin (deg)", "{:.0f}"),
    ("ota_loop",      "supply_ma",       "Supply (mA)",        "{:.3f}"),
    ("ota_loop",      "second_p_ua",     "Second p (uA)",      "{:.0f}"),
    ("ota_loop",      "second_n_ua",     "Second n (uA)",      "{:.0f}"),
    ("ota_refresh",   "refresh_error_mv", "Refresh (mV)",      "{:.2f}"),
    ("cm_loop",       "cm_crossover_mhz", "CM crossover (MHz)", "{:.1f}"),
    ("cm_loop",       "cm_pm_deg",        "CM PM (deg)",        "{:.0f}"),
]

STARTUP_CORNERS = ("ss_m40", "ff_85")
STARTUP_COLUMNS = [
    ("startup_residue_v",  "Last residue (V)",  "{:.4f}"),
    ("startup_drift_mv",   "Drift (mV)",        "{:.3f}"),
    ("startup_cm_mv",      "Common mode (mV)",  "{:.1f}"),
    ("startup_supply_ma",  "Supply (mA)",       "{:.3f}"),
]


class CornerError(ValueError):
    pass


def read_figures(log: Path) -> dict:
    if not log.is_file():
        raise CornerError(f"{log}: run log not found")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if " = " not in line or line.startswith((" ", "\t")):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CornerError(f"{log}: figure {name} has no number: {text!r}") from None
        figures.setdefault(name, []).append(value)
    return figures


def corner_row(figures: dict, where: str) -> list[float]:
    gains = figures.get("dc_gain_db", [])
    if len(gains) != 3:
        raise CornerError(f"{where}: expected 3 dc_gain_db values, found {len(gains)}")
    row = [gains[0], min(gains[1:])]
    for name, _, _ in COLUMNS[2:]:
        values = figures.get(name, [])
        if len(values) != 1:
            raise CornerError(f"{where}: expected one {name}, found {len(values)}")
        row.append(values[0])
    return row


def network_row(run: Path, corner: str) -> list[float]:
    logs = {bench: read_figures(run / "spec" / bench / corner / "run.log")
            for bench in dict.fromkeys(bench for bench, _, _, _ in NETWORK_COLUMNS)}
    row = []
    for bench, name, _, _ in NETWORK_COLUMNS:
        values = logs[bench].get(name, [])
        if len(values) != 1:
            raise CornerError(f"{corner}: expected one {name} from {bench}, found {len(values)}")
        row.append(values[0])
    return row


def startup_row(startup: Path, corner: str) -> list[float]:
    figures = read_figures(startup / "spec" / "ota_startup" / corner / "run.log")
    row = []
    for name, _, _ in STARTUP_COLUMNS:
        values = figures.get(name, [])
        if len(values) != 1:
            raise CornerError(f"{corner}: expected one {name} from ota_startup, found {len(values)}")
        row.append(values[0])
    return row


def rst_table(header: list[str], body: list[list[str]]) -> list[str]:
    widths = [max(len(row[i]) for row in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule, ""]


def extraction(report: dict, where: Path) -> str:
    """How the run's pex check extracted the cells, from its items."""
    pex = report.get("checks", {}).get("pex") if isinstance(report.get("checks"), dict) else None
    items = pex.get("items") if isinstance(pex, dict) else None
    if not items:
        raise CornerError(f"{where}: the run has no pex items")
    counts = {}
    for item in items:
        name, text = item.get("name", "?"), item.get("text", "")
        match = RESISTORS.search(text)
        if match:
            counts[name] = int(match.group(1))
        elif WIRING.search(text):
            counts[name] = 0
        else:
            raise CornerError(f"{where}: pex item {name} does not say what was extracted: {text!r}")
    if all(counts.values()):
        parts = [f"the {name} {count}" for name, count in counts.items()]
        parts[0] += " wiring resistors"
        return (f"with wire resistance and capacitance (parasitics = \"rc\", which gave "
                f"{' and '.join(parts)})")
    if not any(counts.values()):
        return "with wiring capacitance only"
    raise CornerError(f"{where}: some cells were extracted with wire resistance and some without")


def worst(rows: dict, column: int) -> tuple[str, float]:
    """The corner with the least value in a column."""
    corner = min(rows, key=lambda name: rows[name][column])
    return corner, rows[corner][column]


def render(run: Path, limits: Path, startup: Path) -> str:
    report = run / "report.json"
    if not report.is_file():
        raise CornerError(f"{report}: the run's report is missing")
    content = json.loads(report.read_text())
    verdict = content.get("verdict")
    if not verdict:
        raise CornerError(f"{report}: no verdict")
    extracted = extraction(content, report)
    corners = [corner["name"] for corner in tomllib.loads(limits.read_text()).get("corner", [])]
    if not corners:
        raise CornerError(f"{limits}: no corners")
    rows = {name: corner_row(read_figures(run / "spec" / "ota_ac" / name / "run.log"), name) for name in corners}

    least_corner, least_gain = worst(rows, 1)
    lines = [
        ".. Generated by python -m sursig.views.corners (make corners) from the run folder of",
        "   signoff run signoff/mdac_pvt.toml; do not edit.",
        "",
        "OTA over every corner",
        "=====================",
        "",
        "1. Run",
        "------",
        "",
        *textwrap.wrap(
            "The figures below come from the ota_ac, ota_loop, cm_loop, ota_refresh and sampled_noise benches in "
            f"the run ``signoff run signoff/mdac_pvt.toml``, on the netlists of the ota, bias and cmfb cells "
            f"extracted {extracted}, "
            "at the eleven corners of signoff/mdac_pvt.limits.toml. The run's verdict line was "
            f"``SIGNOFF {verdict}``, which covers every row of the stage, most of which are open until "
            "their cells are built.", width=96, break_on_hyphens=False),
        "",
        "2. Open-loop figures",
        "--------------------",
        "",
        "The table gives the differential gain with the outputs at the common mode and at +-0.4 V",
        "a side, the unity-gain frequency and its phase margin, and the crossover, phase margin and",
        "second pole of the loop at the planned feedback factor of 0.45. The second pole is read",
        "where the open-loop phase reaches -135 degrees. The supply current is that of the OTA and",
        "its bias with the outputs at the common mode, the 10 uA bias reference included.",
        "",
    ]
    header = ["Corner"] + [title for _, title, _ in COLUMNS]
    body = [[name] + [fmt.format(value) for (_, _, fmt), value in zip(COLUMNS, rows[name])] for name in corners]
    lines += rst_table(header, body)
    lines += [
        f"The least gain is {least_gain:.1f} dB, at {least_corner} with the outputs at +-0.4 V, against",
        "the 66 dB of the ota_dc_gain row and the 76 dB of its stretch row.",
        "",
    ]

    network = {name: network_row(run, name) for name in corners}
    noisiest = max(network, key=lambda name: network[name][0])
    slowest = max(network, key=lambda name: network[name][2])
    margin_column = [title for _, _, title, _ in NETWORK_COLUMNS].index("CM PM (deg)")
    least_margin = min(network, key=lambda name: network[name][margin_column])
    lines += [
        "3. Amplification network",
        "------------------------",
        "",
        *textwrap.wrap(
            "The table gives the ota_loop bench, the OTA and its CMFB in the flip-around network of the sized "
            "Cs and Cf with the switches and the next stage's load, the cm_loop bench of the same network, "
            "and the sampled_noise bench of the tracking network. The OTA noise part is referred to the "
            "input, and the step error is the larger of the two steps' differential output 25 ns after the "
            "sampling instant less its settled value, after a 0.8 V differential step of each sign that "
            "follows a period ending at the opposite full-scale residue. The output common mode less 0.75 V "
            "and each side's second-stage current are read at the first step's read, and the common mode's "
            "largest excursion is over both measured p2 phases. The refresh error is ota_refresh's largest "
            "difference between a coupled load gate and vbab at the end of a p1 that starts with the gates "
            "0.3 V from their bias. The common-mode loop's crossover and phase margin are cm_loop's, broken "
            "at cmc.", width=96, break_on_hyphens=False),
        "",
    ]
    header = ["Corner"] + [title for _, _, title, _ in NETWORK_COLUMNS]
    body = [[name] + [fmt.format(value) for (_, _, _, fmt), value in zip(NETWORK_COLUMNS, network[name])]
            for name in corners]
    lines += rst_table(header, body)
    lines += [
        f"The largest OTA noise part is {network[noisiest][0]:.1f} uVrms, at {noisiest}, against the 95 uVrms",
        f"aim, and the largest step error is {network[slowest][2]:.2f} mV, at {slowest}, against the 1.0 mV aim.",
        f"The least common-mode phase margin is {network[least_margin][margin_column]:.0f} degrees, at {least_margin},",
        "against the 60 degrees of the cm_loop_phase_margin row.",
        "",
    ]

    lines += [
        "4. Start-up",
        "-----------",
        "",
        *textwrap.wrap(
            "The ota_startup bench starts the OTA, its bias and the CMFB from zero state as the supply ramps "
            "from 0 V in 200 ns, with the clock running and the DAC's sign alternating each period, and reads "
            "the residue 25 ns after each sampling instant. The drift is the last of 20 periods' read less "
            "the read two periods before, which had the same DAC sign, and the common mode is the outputs' "
            "less 0.75 V at the last read. The supply is the mean over the last two periods. The figures "
            f"are on the schematic, from ``make startup`` (``signoff sim signoff/startup.toml ota_startup "
            f"--schematic``) at {' and '.join(STARTUP_CORNERS)}: on the extracted netlists ngspice advanced "
            "about 3.6 ns in 4 minutes from zero state, so the extracted start-up is open.",
            width=96, break_on_hyphens=False),
        "",
    ]
    rows = {name: startup_row(startup, name) for name in STARTUP_CORNERS}
    header = ["Corner"] + [title for _, title, _ in STARTUP_COLUMNS]
    body = [[name] + [fmt.format(value) for (_, _, fmt), value in zip(STARTUP_COLUMNS, rows[name])]
            for name in STARTUP_CORNERS]
    lines += rst_table(header, body)
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sursig.views.corners")
    parser.add_argument("run", help="the run folder, build/signoff/mdac_pvt")
    parser.add_argument("--limits", default="signoff/mdac_pvt.limits.toml")
    parser.add_argument("--startup", default="build/startup", help="the folder of make startup's schematic runs")
    parser.add_argument("--out", default="doc/corners.rst")
    args = parser.parse_args(argv)
    try:
        text = render(Path(args.run), Path(args.limits), Path(args.startup))
    except (CornerError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
