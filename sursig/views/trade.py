# ------------------------------------------------------------------------------------------------
# trade.py  OTA noise against OTA current at the specified settling
# ------------------------------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

BUDGETS_UVRMS = (85.0, 90.0, 95.0, 100.0, 104.0, 110.0, 120.0, 130.0)


class TradeError(ValueError):
    pass


def sweep(spec, budgets=BUDGETS_UVRMS) -> list[dict]:
    """The tool's design of spec's form at each OTA noise budget, judged at the noise corner."""
    from sursig.sizing import ota as sizing

    points = []
    for budget in budgets:
        trial = dataclasses.replace(spec, budget=dataclasses.replace(spec.budget, ota_uvrms=budget))
        design = sizing.size_at(trial)
        noise = design.corners[spec.corners.noise]
        points.append({
            "budget_uvrms":  budget,
            "noise_uvrms":   noise.ota_noise_uvrms,
            "nominal_ma":    design.nominal.supply_a * 1e3,
            "worst_ma":      max(corner.supply_a for corner in design.corners.values()) * 1e3,
            "miller_pf":     noise.c_c_f * 1e12,
            "factor_1":      noise.noise_factor_1,
        })
    return points


def simulated(run: Path, corners: list[str]) -> list[dict]:
    """ota_loop's noise and supply at each corner of a signoff run."""
    from sursig.views.corners import read_figures

    points = []
    for corner in corners:
        figures = read_figures(run / "spec" / "ota_loop" / corner / "run.log")
        for name in ("ota_noise_uvrms", "supply_ma"):
            if len(figures.get(name, [])) != 1:
                raise TradeError(f"{run}: ota_loop at {corner} printed {name} {len(figures.get(name, []))} times")
        points.append({"corner": corner, "noise_uvrms": figures["ota_noise_uvrms"][0],
                       "supply_ma": figures["supply_ma"][0]})
    return points


def plot(forms: dict, measured: list[dict], out: Path, aim_uvrms: float, aim_ma: float):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for label, points in forms.items():
        axes.plot([point["noise_uvrms"] for point in points], [point["worst_ma"] for point in points], "o-",
                  label=f"sizing tool, {label}")
    for point in measured:
        axes.plot(point["noise_uvrms"], point["supply_ma"], "kx", label="ota_loop" if point is measured[0] else None)
        axes.annotate(point["corner"], (point["noise_uvrms"], point["supply_ma"]), textcoords="offset points",
                      xytext=(4, 4), fontsize=8)
    axes.axvline(aim_uvrms, color="grey", linewidth=0.8)
    axes.axhline(aim_ma, color="grey", linewidth=0.8)
    axes.set_xlabel("OTA noise part at the noise corner, input-referred (uVrms)")
    axes.set_ylabel("OTA and bias current (mA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sursig.views.trade")
    parser.add_argument("--run", help="a signoff run folder with ota_loop logs, such as build/signoff/mdac")
    parser.add_argument("--corners", default="tt_27,ss_85,ff_85")
    parser.add_argument("--out", default="doc/plots/trade.png")
    args = parser.parse_args(argv)
    from sursig.sizing import spec as stage_spec

    try:
        spec = stage_spec.load()
        forms = {"class-AB second stage": sweep(spec)} if spec.class_ab is not None else {}
        forms["class-A second stage"] = sweep(dataclasses.replace(spec, class_ab=None))
        measured = simulated(Path(args.run), args.corners.split(",")) if args.run else []
    except (ValueError, OSError) as error:
        print(f"trade: {error}", file=sys.stderr)
        return 1
    for label, points in forms.items():
        print(label)
        print("budget_uvrms  noise_uvrms  nominal_ma  worst_ma  miller_pf  factor_1")
        for point in points:
            print(f"{point['budget_uvrms']:12.1f}  {point['noise_uvrms']:11.1f}  {point['nominal_ma']:10.3f}  "
                  f"{point['worst_ma']:8.3f}  {point['miller_pf']:9.3f}  {point['factor_1']:8.2f}")
    for point in measured:
        print(f"simulated {point['corner']}: {point['noise_uvrms']:.1f} uVrms at {point['supply_ma']:.3f} mA")
    plot(forms, measured, Path(args.out), spec.budget.ota_uvrms, spec.budget.current_ma)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
