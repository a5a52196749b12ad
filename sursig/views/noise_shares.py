# ------------------------------------------------------------------------------------------------
# noise_shares.py  per-device OTA noise shares, simulated and predicted
# ------------------------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# ota_loop's schematic run at tt_27, as `signoff sim signoff/mdac.toml ota_loop --corner tt_27
# --schematic` leaves it.
RUN_DECK = Path("build/signoff/mdac.sim.ota_loop/spec/ota_loop/tt_27/run.sp")
LIMIT_S  = 900

GROUPS = {
    "pair":      ("pair_p", "pair_n"),
    "sink":      ("sink_p", "sink_n"),
    "source_p":  ("srcp_p", "srcp_n"),
    "cascode_n": ("casn_p", "casn_n"),
    "cascode_p": ("casp_p", "casp_n"),
    "tail":      ("tail",),
    "driver":    ("drv_p", "drv_n"),
    "load":      ("load_p", "load_n"),
    "null":      ("null_p", "null_n"),
    "refresh":   ("refn_p", "refn_n", "refp_p", "refp_n"),
}
OPTIONAL = {"refresh"}      # the class-A form has no refresh switches
CONTRIBUTION = re.compile(r"^onoise_total\.m\.xota\.x(\w+?)\.msky130_fd_pr__[np]fet_01v8_lvt\s*=\s*(\S+)\s*$")


class SharesError(ValueError):
    pass


def simulated(deck: Path, work: Path) -> dict:
    """Each OTA device group's share of the OTA's integrated output noise power."""
    if not deck.is_file():
        raise SharesError(f"{deck}: the schematic ota_loop run is missing; run signoff sim first")
    text = deck.read_text()
    marker = re.search(r"^noise .*$", text, re.MULTILINE)
    if not marker:
        raise SharesError(f"{deck}: no noise analysis")
    # Stop after the noise analysis and list every generator's integrated noise.
    body = text[:marker.end()] + "\nsetplot previous\nsetplot next\nprint all\n.endc\n.end\n"
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(deck.parent / match.group(1)).resolve()}",
                  body, flags=re.MULTILINE)
    work.mkdir(parents=True, exist_ok=True)
    (work / "shares.sp").write_text(body)
    result = subprocess.run(["ngspice", "-b", "shares.sp"], cwd=work, capture_output=True, text=True,
                            timeout=LIMIT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise SharesError(f"ngspice failed on the shares deck: {result.stdout[-400:]}")
    return shares_of(result.stdout)


def shares_of(output: str) -> dict:
    """Each group's share of the integrated noise power that ngspice's print all listed."""
    powers = {}
    for line in output.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if match:
            try:
                powers[match.group(1)] = float(match.group(2)) ** 2
            except ValueError:
                raise SharesError(f"ngspice's line {line.strip()!r} has no number") from None
    if not powers:
        raise SharesError("ngspice listed no OTA device's integrated noise")
    total = sum(powers.values())
    shares = {}
    for group, names in GROUPS.items():
        missing = [name for name in names if name not in powers]
        if group in OPTIONAL and len(missing) == len(names):
            continue
        if missing:
            raise SharesError(f"no integrated noise for {', '.join(missing)}")
        shares[group] = sum(powers[name] for name in names) / total
    shares["other"] = 1 - sum(shares.values())
    return shares


def predicted(figures) -> dict:
    """The tool's shares: each first-stage device by its gamma gm, the second stage by eq. 7's terms."""
    ops = figures.ops
    first, second = figures.first_noise_v2, figures.second_noise_v2
    total = first + second
    factor_1 = figures.noise_factor_1 * ops["pair"].gm
    shares = {name: first * ops[name].noise_current / factor_1 / total for name in ("pair", "sink", "source_p")}
    factor_2 = figures.noise_factor_2 * (figures.second_gm_s or ops["driver"].gm)
    for name in ("driver", "load"):
        shares[name] = second * ops[name].noise_current / factor_2 / total * figures.noise_factor_2 / (figures.noise_factor_2 + 1)
    shares["other"] = 1 - sum(shares.values())
    return shares


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sursig.views.noise_shares")
    parser.add_argument("--deck", default=str(RUN_DECK))
    parser.add_argument("--work", default="build/noise_shares")
    args = parser.parse_args(argv)
    try:
        from sursig import params
        from sursig.predict import figures
        from sursig.sizing import spec as stage_spec

        ota, bias = params.load("specs/ota.toml")
        network = params.load_network("specs/ota.toml")
        tool = predicted(figures(ota, bias, network, stage_spec.load(), "tt_27"))
        sim = simulated(Path(args.deck), Path(args.work))
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    print("group       ngspice  tool")
    for group in [name for name in GROUPS if name in sim] + ["other"]:
        tool_share = f"{100 * tool[group]:5.1f} %" if group in tool else "      -"
        print(f"{group:<10}  {100 * sim[group]:5.1f} %  {tool_share}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
