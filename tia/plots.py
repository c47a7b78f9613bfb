"""The datasheet's plots, drawn from signoff's run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

from tia.runs import CORNERS, NOMINAL_MOHM, Run, RunError

matplotlib.use("Agg")
from matplotlib import pyplot as plt

COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}
SIZE = (6.4, 3.6)
DPI = 110


def titled(axes, text, source):
    axes.set_title(f"{text}\n{source}", fontsize=9)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def transimpedance(run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code = run.code("ac", corner)
        for name, column, style, label in (("ac.dat", "z", "-", "range 1"), ("ac2.dat", "z2", "--", "range 2")):
            curve = run.curve("ac", corner, name, ["frequency", column])
            axes.loglog(curve["frequency"], [z / 1e6 for z in curve[column]], color=COLOURS[corner],
                        linestyle=style, label=f"{corner}, code {code}, {label}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (MOhm)")
    axes.set_ylim(bottom=1e-2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    titled(axes, "Transimpedance at the kept code, 10 pF source, 2 pF load", f"extracted: {run.name}")
    save(figure, path)


def noise(run, models, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = run.curve("noise", corner, "noise.dat", ["frequency", "in_total"])
        code = run.code("noise", corner)
        axes.loglog(curve["frequency"], curve["in_total"], color=COLOURS[corner],
                    label=f"{corner}, code {code}, noise bench")
        model = models[corner]
        if model is not None:
            frequency, density = zip(*model["noise_density"])
            axes.loglog(frequency, density, color=COLOURS[corner], linestyle="--",
                        label=f"{corner}, code {model['code']}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (fA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    source = f"extracted: {run.name}"
    if any(model is not None for model in models.values()):
        source += ", with its model bench"
    titled(axes, "Input current noise with 4kT/R of the feedback resistor added", source)
    save(figure, path)


def drift(run, models, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temperature, error = zip(*sorted(models[corner]["drift"]))
        axes.plot(temperature, error, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    for limit in (-3, 3):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain error (%)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    titled(axes, "Model gain error after a 27 C trim, code held over temperature", f"model bench of {run.name}")
    save(figure, path)


def trim(extracted, schematic, models, path):
    figure, (codes, errors) = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1] + 0.4))
    series = []
    for run in (extracted, schematic):
        series.append((run.netlist, {corner: run.code("trim", corner) for corner in CORNERS},
                       {corner: 100 * (run.point("transimpedance", corner) / NOMINAL_MOHM - 1) for corner in CORNERS}))
    present = [corner for corner in CORNERS if models[corner] is not None]
    if present:
        series.append(("model", {corner: models[corner]["code_model"] for corner in present},
                       {corner: models[corner]["posttrim_error_pct"] for corner in present}))
    width = 0.8 / len(series)
    for index, (label, kept, error) in enumerate(series):
        shift = (index - (len(series) - 1) / 2) * width
        places = [CORNERS.index(corner) + shift for corner in kept]
        codes.bar(places, list(kept.values()), width, label=label)
        errors.bar(places, list(error.values()), width, label=label)
    for axes in (codes, errors):
        axes.set_xticks(range(len(CORNERS)), CORNERS)
        axes.grid(True, axis="y", linewidth=0.3)
        axes.legend(fontsize=7)
    for limit in (-3, 3):
        errors.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    errors.axhline(0, color="black", linewidth=0.5)
    codes.set_ylim(0, 31)
    codes.set_ylabel("kept code")
    errors.set_ylabel("post-trim gain error (%)")
    figure.suptitle(f"Kept code and post-trim gain error\nextracted: {extracted.name}\n"
                    f"schematic: {schematic.name}", fontsize=9)
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tia.plots")
    parser.add_argument("--extracted", required=True, help="folder of an extracted run with the ac and noise curves")
    parser.add_argument("--extracted-name", required=True)
    parser.add_argument("--schematic", required=True, help="folder of the schematic signoff sim")
    parser.add_argument("--schematic-name", required=True)
    parser.add_argument("folder", help="where the PNGs go")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    try:
        extracted = Run(options.extracted, options.extracted_name, "extracted")
        schematic = Run(options.schematic, options.schematic_name, "schematic")
        models = {corner: extracted.model(corner) for corner in CORNERS}
        transimpedance(extracted, folder / "transimpedance.png")
        noise(extracted, models, folder / "noise.png")
        trim(extracted, schematic, models, folder / "trim.png")
        missing = [corner for corner in CORNERS if models[corner] is None]
        stale = folder / "gain_drift.png"
        if missing:
            # a drift plot left from an earlier model run would no longer match the tables
            stale.unlink(missing_ok=True)
            print(f"note: no model.json at {', '.join(missing)} in {extracted.folder}, so no gain_drift.png")
        else:
            drift(extracted, models, stale)
    except (RunError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
