# ==============================================================================
# plots.py    Datasheet plots from bench run folders
# ==============================================================================

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools.lomeasure import edges  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90


def stamp(axes, text):
    axes.text(0.99, 0.01, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=6, color="0.4")


# ------------------------------------------------------------------------------
# Whole-circuit start-up
# ------------------------------------------------------------------------------

def lo_startup(time, waves, label, out):
    ns = [t * 1e9 for t in time]
    code = [4 * c2 / 1.2 + 2 * c1 / 1.2 + c0 / 1.2
            for c2, c1, c0 in zip(waves["code2"], waves["code1"], waves["code0"])]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    difference = [p - n for p, n in zip(waves["tank_p"], waves["tank_n"])]
    top.plot(ns, difference, lw=0.3, color="tab:blue", label="tank_p - tank_n")
    top.plot(ns, waves["vreg"], lw=1.0, color="tab:red", label="vreg")
    top.plot(ns, waves["vbias"], lw=1.0, color="tab:green", label="vbias")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=7)
    top.grid(alpha=0.3)

    bottom.plot(ns, code, lw=1.0, color="tab:purple", label="code (decimal)")
    bottom.plot(ns, [4 * d / 1.2 for d in waves["done"]], lw=1.0, color="tab:orange", label="done x 4")
    bottom.plot(ns, [4 * f / 1.2 for f in waves["fail"]], lw=1.0, color="0.5", label="fail x 4")
    bottom.set_xlabel("time from start of run (ns)")
    bottom.set_ylabel("code")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    stamp(bottom, label)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def lo_phases(time, waves, label, out, start_ns):
    chosen = [k for k, t in enumerate(time) if start_ns * 1e-9 <= t <= (start_ns + 1.6) * 1e-9]
    if len(chosen) < 10:
        raise SystemExit("plots: the record has no samples after %g ns" % start_ns)
    ns = [time[k] * 1e9 - start_ns for k in chosen]
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, name in enumerate(edges.PHASES):
        axes.plot(ns, [waves[name][k] + 1.4 * (3 - offset) for k in chosen], lw=1.0, label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V, phases offset by 1.4 V")
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    stamp(axes, label)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# gm/ID table
# ------------------------------------------------------------------------------

def lut_curves(folder, label, out):
    with open(os.path.join(folder, "lut_table.csv")) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("plots: lut_table.csv is empty")
    vgs = [float(row["vgs_v"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vgs, [float(row["gm_id"]) for row in rows], color="tab:blue", label="gm/ID (1/V)")
    axes.plot(vgs, [float(row["go_id"]) for row in rows], color="tab:red", label="go/ID (1/V)")
    axes.set_xlabel("Vgs of one finger, Vds = 0.8 V (V)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    stamp(axes, label)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--lo", required=True, help="run folder of the lo bench")
    parser.add_argument("--lo-label", required=True)
    parser.add_argument("--lut", required=True, help="run folder of the lut bench")
    parser.add_argument("--lut-label", required=True)
    parser.add_argument("--phases-at", type=float, default=930.0, help="ns")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    time, waves = edges.read_waves(os.path.join(args.lo, "lo_wave.txt"))
    lo_startup(time, waves, args.lo_label, os.path.join(args.out, "lo_startup.png"))
    lo_phases(time, waves, args.lo_label, os.path.join(args.out, "lo_phases.png"), args.phases_at)
    lut_curves(args.lut, args.lut_label, os.path.join(args.out, "lut_gmid.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
