# ==============================================================================
# plot_model.py    Makes the model's tuning and cal-mc margin plots
# ==============================================================================

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lomeasure import deck  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DPI = 80


def rows(path):
    try:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit("plot_model: cannot read %s (%s)" % (path, error.strerror))
    if not found:
        raise SystemExit("plot_model: %s is empty" % path)
    return found


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def tuning(folder, output, vsearch):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 5.0), sharex=True, sharey=True)
    for corner, axis in zip(CORNERS, axes.flat):
        path = os.path.join(folder, corner)
        curves = rows(os.path.join(path, "model_tuning.csv"))
        points = rows(os.path.join(path, "model_codes.csv"))
        for code in range(8):
            chosen = [r for r in curves if int(r["code"]) == code]
            axis.plot([float(r["vtune_v"]) for r in chosen],
                      [float(r["f_model_hz"]) / 1e9 for r in chosen],
                      lw=0.8, color=plt.cm.viridis(code / 7))
        axis.plot([vsearch] * len(points),
                  [float(r["f_transistor_hz"]) / 1e9 for r in points],
                  "kx", ms=4, label="transistors at vsearch")
        axis.axhspan(4.80, 5.00, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.grid(lw=0.3)
    for axis in axes[1]:
        axis.set_xlabel("vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("f (GHz)")
    axes[0, 0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print("plot_model: wrote %s" % output)


# ------------------------------------------------------------------------------
# Cal-mc margin
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^(landed|code|margin_min_pct)\s*=\s*(\S+)\s*$")


def calmc_samples(folder):
    """Landing, code and margin of every corner and sample run log."""
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)):
        values = {}
        for line in open(log):
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        run = os.path.relpath(os.path.dirname(log), folder).split(os.sep)[0]
        corner = re.sub(r"_sample_\d+$", "", run)
        if len(values) != 3:
            values = {"landed": 0, "code": -1, "margin_min_pct": float("nan")}
        found.setdefault(corner, []).append((os.path.dirname(log), values))
    if not found:
        raise SystemExit("plot_model: no cal-mc run logs under %s" % folder)
    return found


def calmc(folder, output):
    samples = calmc_samples(folder)
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for corner in sorted(samples):
        margins = [v["margin_min_pct"] for _, v in samples[corner]
                   if v["margin_min_pct"] == v["margin_min_pct"]]
        axis.hist(margins, bins=20, histtype="step", label=corner)
    axis.axvline(20, color="k", lw=0.8, ls="--")
    axis.set_xlabel("margin of the landed code (%)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print("plot_model: wrote %s" % output)
    for corner in sorted(samples):
        values = [v for _, v in samples[corner]]
        margins = sorted(v["margin_min_pct"] for v in values
                         if v["margin_min_pct"] == v["margin_min_pct"])
        landed = sum(int(v["landed"]) for v in values)
        print("%-8s samples %3d landed %3d margin min %6.1f median %6.1f max %6.1f"
              % (corner, len(values), landed, margins[0], margins[len(margins) // 2],
                 margins[-1]))
        for path, v in samples[corner]:
            if not v["landed"] or v["margin_min_pct"] < 20:
                print("  %s: landed %d code %d margin %.1f"
                      % (path, v["landed"], v["code"], v["margin_min_pct"]))


def main():
    parser = argparse.ArgumentParser(description="model tuning and cal-mc plots")
    parser.add_argument("kind", choices=("tuning", "calmc"))
    parser.add_argument("folder", help="signoff run folder of the bench")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args()
    if options.kind == "tuning":
        path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                            "benches", "design.param")
        try:
            vsearch = deck.read(path, ["vsearch"])["vsearch"]
        except deck.DeckError as error:
            raise SystemExit("plot_model: %s" % error)
        tuning(options.folder, options.output, vsearch)
    else:
        calmc(options.folder, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
