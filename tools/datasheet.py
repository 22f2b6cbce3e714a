# ==============================================================================
# datasheet.py    Generates the datasheet tables and plots from a run
# ==============================================================================

import argparse
import csv
import glob
import importlib.util
import io
import math
import os
import re
import shutil
import statistics
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from lomeasure import deck, edges  # noqa: E402
from vcomodel import tank  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "lerwick_lo.toml")
SHEET = os.path.join(ROOT, "doc", "datasheet.rst")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOT_MEASURED = "not measured in this run"
GENERATOR = "tools/datasheet.py"

SIZE = (6.0, 4.0)
DPI = 100
OFFSETS = [10 ** (3 + k / 10) for k in range(51)]


class DatasheetError(ValueError):
    pass


class NotMeasured(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path):
    """Corners, rows and benches of a configuration and its includes."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError("cannot read %s: %s" % (path, error)) from error
    config = {"corners": [], "rows": {}, "benches": {}, "cells": {}}
    if "include" in data:
        config = load_config(os.path.join(ROOT, data["include"]))
    config["corners"] += data.get("corner", [])
    for spec in data.get("spec", []):
        config["rows"][spec["name"]] = spec
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench
    for cell in data.get("cell", []):
        config["cells"][cell["name"]] = cell
    return config


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(">= %g" % spec["min"])
    if "max" in spec:
        parts.append("<= %g" % spec["max"])
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

PLAIN = re.compile(r"^(\w+)$")
STATISTIC = re.compile(r"^(\w+), (\w+) of (\d+) samples$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def read_values(path):
    """{row: {corner: {"kind", "values", "netlist"}}} from spec/values.csv.

    kind is "value" (one figure), "statistic" (mean minus and plus three
    sigma, two lines) or "samples" (one line for each mismatch sample).
    """
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            needed = {"row", "where", "value", "unit", "netlist"}
            if reader.fieldnames is None or not needed <= set(reader.fieldnames):
                raise DatasheetError("%s lacks the columns %s" % (path, ", ".join(sorted(needed))))
            records = list(reader)
    except OSError as error:
        raise DatasheetError("cannot read %s: %s" % (path, error.strerror)) from error
    found = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise DatasheetError("%s:%d: bad value %r" % (path, number, record["value"])) from error
        if not math.isfinite(value):
            raise DatasheetError("%s:%d: value is not finite" % (path, number))
        where = (record["where"] or "").strip()
        for pattern, kind in ((PLAIN, "value"), (STATISTIC, "statistic"), (SAMPLE, "samples")):
            match = pattern.match(where)
            if match:
                break
        else:
            raise DatasheetError("%s:%d: cannot read where %r" % (path, number, where))
        entry = found.setdefault(record["row"], {}).setdefault(
            match.group(1), {"kind": kind, "values": [], "netlist": record["netlist"],
                             "unit": record["unit"]})
        if entry["kind"] != kind:
            raise DatasheetError("%s:%d: %s at %s mixes kinds" % (path, number, record["row"], match.group(1)))
        entry["values"].append(value)
    for row, corners in found.items():
        for corner, entry in corners.items():
            if entry["kind"] == "value" and len(entry["values"]) != 1:
                raise DatasheetError("%s: %s has %d values at %s" % (path, row, len(entry["values"]), corner))
            if entry["kind"] == "statistic" and len(entry["values"]) != 2:
                raise DatasheetError("%s: %s has %d bounds at %s" % (path, row, len(entry["values"]), corner))
    if not found:
        raise DatasheetError("%s holds no values" % path)
    return found


def span(entry):
    """Least and greatest figure of one corner."""
    return min(entry["values"]), max(entry["values"])


def typical(entry):
    """One figure, the mean of the sigma bounds, or the mean of the samples."""
    return statistics.fmean(entry["values"])


def worst(spec, corners):
    """(figure, corner) farthest toward the limit, or None with no figures."""
    candidates = []
    for corner, entry in corners.items():
        low, high = span(entry)
        if "max" in spec:
            candidates.append((spec["max"] - high, high, corner))
        if "min" in spec:
            candidates.append((low - spec["min"], low, corner))
    if not candidates:
        return None
    margin, value, corner = min(candidates, key=lambda item: item[0])
    return value, corner


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def row_summary(name, spec, corners, config_corners):
    """Figures of one row for the characteristics table."""
    wanted = spec.get("corners", config_corners)
    present = {corner: corners[corner] for corner in wanted if corner in corners}
    summary = {"name": name, "unit": spec.get("unit", ""), "limit": limit_text(spec),
               "bench": spec["figure"].split(".")[0], "missing": [c for c in wanted if c not in present]}
    if not present:
        summary.update(minimum=None, typical=None, maximum=None, status=NOT_MEASURED, netlist="")
        return summary
    summary["minimum"] = min(span(entry)[0] for entry in present.values())
    summary["maximum"] = max(span(entry)[1] for entry in present.values())
    summary["typical"] = typical(present["tt"]) if "tt" in present else None
    summary["netlist"] = ", ".join(sorted({entry["netlist"] for entry in present.values()}))
    value, corner = worst(spec, present)
    status = "met" if meets(spec, value) else "missed at %s" % corner
    if spec.get("stretch"):
        status += " (stretch)"
    if summary["missing"]:
        status += ", no figure at " + ", ".join(summary["missing"])
    summary["status"] = status
    return summary


def view_of(spec, config, netlist, run_folder):
    """model, RTL, extracted or schematic for one row."""
    about = spec.get("about", "")
    bench = config["benches"].get(spec["figure"].split(".")[0], {})
    if "(model" in about:
        return "model"
    if "no_corners" in bench:
        return "RTL"
    cell = config["cells"].get(bench.get("cell", ""), {})
    if netlist in ("layout", "extracted", "c", "rc") or (netlist == "configured" and "extracted" in cell):
        return "extracted"
    if netlist == "schematic":
        # a deck bench takes every drawn cell as extracted and the rest as schematic
        for path in glob.glob(os.path.join(run_folder, "spec", bench.get("name", "?"), "*", "cells.spice"))[:1]:
            with open(path) as handle:
                if "extracted by the project" in handle.read(4000):
                    return "schematic, extracted core"
        return "schematic"
    return netlist or "unknown"


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """{name: value} of the "name = number" lines of a post or command log.

    A missing log gives None and a failed run's log an empty dict, which the
    callers report as not measured. A figure line whose value is no finite
    number fails.
    """
    if not os.path.isfile(path):
        return None
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise DatasheetError("%s:%d: bad figure %r" % (path, number, line.strip())) from error
            if not math.isfinite(value):
                raise DatasheetError("%s:%d: figure is not finite" % (path, number))
            found[match.group(1)] = value
    return found


def needed_figures(path, names):
    """Figures of one log, or NotMeasured naming what is missing."""
    figures = read_figures(path)
    if figures is None:
        raise NotMeasured("no %s" % path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise NotMeasured("%s gives no %s" % (path, ", ".join(missing)))
    return figures


def sample_figures(bench_folder, corner, name):
    """[(sample, value)] of one figure over the mismatch runs of a corner.

    Samples whose run gave no such figure are returned apart, by number.
    """
    found, failed = [], []
    for folder in glob.glob(os.path.join(bench_folder, corner + "_sample_*")):
        sample = int(folder.rsplit("_", 1)[1])
        figures = None
        for log in ("post.log", "command.log"):
            figures = read_figures(os.path.join(folder, log))
            if figures is not None:
                break
        if figures is None or name not in figures:
            failed.append(sample)
        else:
            found.append((sample, figures[name]))
    return sorted(found), sorted(failed)


def corner_temperature(config, corner):
    for entry in config["corners"]:
        if entry["name"] == corner:
            return entry["temp"]
    raise DatasheetError("no corner %s in the configuration" % corner)


# ------------------------------------------------------------------------------
# Leeson estimate
# ------------------------------------------------------------------------------

def model_constants():
    """F0, OFFSET and NOISE_FACTOR of the model bench."""
    path = os.path.join(ROOT, "benches", "model.py")
    loader = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module.F0, module.OFFSET, module.NOISE_FACTOR


def leeson_curve(figures, temperature_c, constants, offsets=OFFSETS):
    """Phase noise against offset from the model bench's printed figures.

    The curve is checked against the bench's own pn_dbc at its offset, so a
    change of formula on either side fails here.
    """
    f0, offset, noise_factor = constants
    try:
        code = int(figures["pn_code"])
        swing = figures["swing_%d_v" % code]
        rp, loaded_q, printed = figures["rp_ohm"], figures["loaded_q"], figures["pn_dbc"]
    except KeyError as error:
        raise DatasheetError("model log lacks %s" % error) from error
    power = tank.tank_power(swing, rp)
    kelvin = temperature_c + 273.15

    def at(df):
        return tank.leeson_dbc(f0, df, loaded_q, power, kelvin, noise_factor)

    if abs(at(offset) - printed) > 0.1:
        raise DatasheetError("Leeson curve gives %.2f dBc/Hz at %g Hz, the bench printed %.2f"
                             % (at(offset), offset, printed))
    return [at(df) for df in offsets]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def stamp(axes, text):
    axes.text(0.99, 0.01, text, transform=axes.transAxes, ha="right", va="bottom",
              fontsize=6, color="0.4")


def save(figure, path, source):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a 64-colour palette keeps each plot well under 60 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", "generated by %s from %s" % (GENERATOR, source))
    image.save(path, optimize=True, pnginfo=info)


def tuning_plot(run, out):
    folder = os.path.join(run["path"], "spec", "model")
    corners = [c for c in CORNERS if os.path.isfile(os.path.join(folder, c, "model_tuning.csv"))]
    if not corners:
        raise NotMeasured("no model bench")
    vsearch = deck.read(os.path.join(ROOT, "benches", "design.param"), ["vsearch"])["vsearch"]
    columns = 2 if len(corners) > 1 else 1
    lines = (len(corners) + 1) // 2 if len(corners) > 1 else 1
    figure, axes = plt.subplots(lines, columns, figsize=SIZE, sharex=True, sharey=True, squeeze=False)
    worst_error = 0.0
    for corner, axis in zip(corners, axes.flat):
        curves = read_table(os.path.join(folder, corner, "model_tuning.csv"), ("code", "vtune_v", "f_model_hz"))
        points = read_table(os.path.join(folder, corner, "model_codes.csv"),
                            ("code", "f_transistor_hz", "f_model_hz"))
        for code in range(8):
            chosen = [r for r in curves if int(r["code"]) == code]
            if not chosen:
                raise DatasheetError("%s/%s: no tuning curve for code %d" % (folder, corner, code))
            axis.plot([r["vtune_v"] for r in chosen], [r["f_model_hz"] / 1e9 for r in chosen],
                      lw=0.8, color=plt.cm.viridis(code / 7))
        axis.plot([vsearch] * len(points), [r["f_transistor_hz"] / 1e9 for r in points],
                  "kx", ms=4, label="transistors")
        for r in points:
            worst_error = max(worst_error, abs(r["f_model_hz"] / r["f_transistor_hz"] - 1) * 100)
        axis.axhspan(4.80, 5.00, color="0.9", zorder=0)
        for edge in (0.1, 1.0):
            axis.axvline(edge, color="0.5", lw=0.6, ls="--")
        axis.set_title(corner, fontsize=8)
        axis.grid(lw=0.3)
    for axis in list(axes.flat)[len(corners):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("f (GHz)")
    axes[0, 0].legend(fontsize=7, loc="upper right")
    stamp(axes[0, 0], "model, %s" % run["commit"])
    save(figure, out, "model bench of the run at %s" % run["commit"])
    return ("Tuning curve of each code from the model (lines, code 000 on top) with the transistor "
            "frequency of each code at vsearch (crosses), at %s. The dashed lines mark the control range and the "
            "band is shaded. The model bench of the run at commit "
            "%s made it, and the largest difference between model and transistors at vsearch is %.2f%%."
            % (", ".join(corners), run["commit"], worst_error))


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError("cannot read %s: %s" % (path, error.strerror)) from error
    try:
        rows = [{name: float(row[name]) for name in columns} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError("%s: bad or missing column (%s)" % (path, error)) from error
    if not rows:
        raise DatasheetError("%s is empty" % path)
    return rows


def envelope(time, values, width):
    """Largest |value| in each window of width seconds, at the window's middle."""
    found, start, peak = [], time[0], 0.0
    for t, v in zip(time, values):
        if t >= start + width:
            found.append((start + width / 2, peak))
            start, peak = t, 0.0
        peak = max(peak, abs(v))
    return found


def startup_plot(run, out):
    folder = os.path.join(run["path"], "spec", "lo", "tt")
    wave = os.path.join(folder, "lo_wave.txt")
    if not os.path.isfile(wave):
        raise NotMeasured("no lo bench at tt")
    figures = needed_figures(os.path.join(folder, "post.log"), ("startup_ns", "done_ns", "code"))
    t_en = deck.read(os.path.join(folder, "run.sp"), ["t_en"])["t_en"]
    try:
        time, waves = edges.read_waves(wave)
    except edges.WaveError as error:
        raise DatasheetError(str(error)) from error
    needed = ("tank_p", "tank_n", "vreg", "code2", "code1", "code0", "done")
    if any(name not in waves for name in needed):
        raise DatasheetError("%s lacks one of %s" % (wave, ", ".join(needed)))

    level = max(waves["vreg"]) / 2
    ns = [(t - t_en) * 1e9 for t in time]
    difference = [p - n for p, n in zip(waves["tank_p"], waves["tank_n"])]
    tank_envelope = envelope(time, difference, 1e-9)
    code = [4 * (c2 > level) + 2 * (c1 > level) + (c0 > level)
            for c2, c1, c0 in zip(waves["code2"], waves["code1"], waves["code0"])]
    keep = range(0, len(time), max(1, len(time) // 2000))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot([(t - t_en) * 1e9 for t, _ in tank_envelope], [v for _, v in tank_envelope],
             lw=1.0, color="tab:blue", label="tank envelope, differential")
    top.plot([ns[k] for k in keep], [waves["vreg"][k] for k in keep], lw=1.0, color="tab:red", label="vreg")
    top.axvline(figures["startup_ns"], color="0.5", lw=0.6, ls="--")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=7)
    top.grid(alpha=0.3)
    bottom.step([ns[k] for k in keep], [code[k] for k in keep], where="post", lw=1.0,
                color="tab:purple", label="code")
    bottom.plot([ns[k] for k in keep], [7 * (waves["done"][k] > level) for k in keep], lw=1.0,
                color="tab:orange", label="done (high = 7)")
    bottom.set_xlabel("time from en (ns)")
    bottom.set_ylabel("code")
    bottom.set_yticks(range(8))
    bottom.legend(loc="upper left", fontsize=7)
    bottom.grid(alpha=0.3)
    bottom.set_xlim(ns[0], ns[-1])
    stamp(bottom, "lo, tt, %s" % run["commit"])
    save(figure, out, "lo bench at tt of the run at %s" % run["commit"])
    return ("Start-up at tt from the rising edge of en (lo bench, schematic blocks with the extracted core, "
            "run at commit %s). The tank reaches 90%% of its final amplitude at %.1f ns (dashed line), and "
            "done rises at %.1f ns with code %s. vtune is then moved to both ends of the control range."
            % (run["commit"], figures["startup_ns"], figures["done_ns"], format(int(figures["code"]), "03b")))


def phases_plot(run, out):
    folder = os.path.join(run["path"], "spec", "quad", "tt_sample_1")
    wave = os.path.join(folder, "quad_phases.txt")
    if not os.path.isfile(wave):
        raise NotMeasured("no quad bench at tt")
    figures = needed_figures(os.path.join(folder, "post.log"),
                             ("phase_error_deg", "duty_min_pct", "duty_max_pct", "f_lo_ghz"))
    try:
        time, waves = edges.read_waves(wave)
    except edges.WaveError as error:
        raise DatasheetError(str(error)) from error
    if any(name not in waves for name in edges.PHASES):
        raise DatasheetError("%s lacks one of the four phases" % wave)

    end = time[-1]
    start = end - 2.5 / (figures["f_lo_ghz"] * 1e9)
    chosen = [k for k, t in enumerate(time) if t >= start]
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, name in enumerate(edges.PHASES):
        axes.plot([(time[k] - start) * 1e9 for k in chosen],
                  [waves[name][k] + 1.5 * (3 - offset) for k in chosen], lw=1.0, label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V, phases offset by 1.5 V")
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    stamp(axes, "quad, tt sample 1, %s" % run["commit"])
    save(figure, out, "quad bench at tt, sample 1, of the run at %s" % run["commit"])
    return ("The four LO phases at tt, each into its 50 fF load, at %.3f GHz (quad bench, mismatch sample 1, "
            "run at commit %s). In this sample the phase error is %.2f degrees and the duty lies between "
            "%.2f%% and %.2f%%." % (figures["f_lo_ghz"], run["commit"], figures["phase_error_deg"],
                                   figures["duty_min_pct"], figures["duty_max_pct"]))


def noise_plot(run, config, out):
    folder = os.path.join(run["path"], "spec", "model")
    corners = [c for c in CORNERS if os.path.isfile(os.path.join(folder, c, "command.log"))]
    if not corners:
        raise NotMeasured("no model bench")
    constants = model_constants()
    figure, axes = plt.subplots(figsize=SIZE)
    at_offset = []
    for corner in corners:
        figures = needed_figures(os.path.join(folder, corner, "command.log"), ("pn_dbc",))
        curve = leeson_curve(figures, corner_temperature(config, corner), constants)
        axes.semilogx(OFFSETS, curve, lw=1.0, label=corner)
        at_offset.append("%.1f dBc/Hz at %s" % (figures["pn_dbc"], corner))
    axes.plot([constants[1]], [-105], "kv", ms=6, label="limit at 1 MHz")
    axes.set_xlabel("offset from %g GHz (Hz)" % (constants[0] / 1e9))
    axes.set_ylabel("L (dBc/Hz), estimate")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    stamp(axes, "model, %s" % run["commit"])
    save(figure, out, "model bench of the run at %s" % run["commit"])
    return ("Leeson estimate of the phase noise against offset, F = %g, from the tank loss, loaded Q and swing "
            "that the model bench printed for its worst code (run at commit %s). It is an estimate, since "
            "ngspice has no periodic noise analysis, and it leaves out the 1/f region. At 1 MHz it gives %s."
            % (constants[2], run["commit"], ", ".join(at_offset)))


def series(items):
    """a, b and c"""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def counts(found):
    numbers = sorted({len(v) for v in found.values()})
    return "%d samples a corner" % numbers[0] if len(numbers) == 1 else \
        "%s samples" % series(str(len(v)) for v in found.values())


def sampled(folder, name):
    """Samples of each corner with the figure, and a note on those without."""
    found, notes = {}, []
    for corner in CORNERS:
        samples, failed = sample_figures(folder, corner, name)
        if samples:
            found[corner] = samples
        if failed:
            notes.append("%s sample %s" % (corner, ", ".join(str(n) for n in failed)))
    if not found:
        raise NotMeasured("no %s in %s" % (name, folder))
    note = " No figure came from %s." % series(notes) if notes else ""
    return found, note


def quadrature_plot(run, out):
    found, note = sampled(os.path.join(run["path"], "spec", "quad"), "phase_error_deg")

    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, samples) in enumerate(found.items()):
        axes.plot([s + 0.15 * index for s, _ in samples], [v for _, v in samples], "o", ms=4, label=corner)
    axes.axhline(3, color="k", lw=0.8, ls="--", label="limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("phase error (deg)")
    axes.set_ylim(bottom=0)
    axes.xaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(axes, "quad, %s" % run["commit"])
    save(figure, out, "quad bench of the run at %s" % run["commit"])

    parts = ["%.2f degrees at %s" % (max(x for _, x in v), c) for c, v in found.items()]
    return ("Untrimmed phase error of each mismatch sample (quad bench, run at commit %s, %s). The largest "
            "sample is %s. The dashed line is the limit of 3 degrees, which the specification applies to "
            "mean plus three sigma.%s" % (run["commit"], counts(found), series(parts), note))


def calmc_plot(run, out):
    folder = os.path.join(run["path"], "spec", "calmc")
    margins, note = sampled(folder, "margin_min_pct")
    landings, _ = sampled(folder, "landed")

    # a sample that does not land prints a margin of -100%, so it is counted apart
    landed = {c: {s for s, x in v if x == 1} for c, v in landings.items()}
    found = {c: [x for s, x in v if s in landed.get(c, set())] for c, v in margins.items()}
    lost = {c: len(v) - len(found[c]) for c, v in margins.items()}
    values = [x for v in found.values() for x in v]
    if not values:
        raise NotMeasured("no cal-mc sample landed")

    figure, axes = plt.subplots(figsize=SIZE)
    low = math.floor(min(values + [0]))
    bins = [low + k for k in range(int(math.ceil(max(values))) - low + 2)]
    axes.hist(list(found.values()), bins=bins, stacked=True, label=list(found))
    axes.axvline(20, color="k", lw=0.8, ls="--", label="stretch limit")
    axes.axvline(0, color="k", lw=0.8, ls=":", label="band edge")
    axes.set_xlabel("margin of the landed code (%)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(axes, "calmc, %s" % run["commit"])
    save(figure, out, "calmc bench of the run at %s" % run["commit"])

    parts = ["%.1f%% at %s" % (min(v), c) for c, v in found.items() if v]
    unlanded = ["%d at %s" % (n, c) for c, n in lost.items() if n]
    return ("Varactor margin of the code that the search lands on, for each mismatch sample of the cal-mc run "
            "on the model (run at commit %s, %s). The least margin is %s. Below 0%% the landed code does not "
            "cover the band.%s%s"
            % (run["commit"], counts(margins), series(parts),
               " The search did not land in %s samples." % series(unlanded) if unlanded else "", note))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number_text(value):
    return NOT_MEASURED if value is None else "%.4g" % value


def cell_text(text):
    # a cell of punctuation alone (such as %) would read as a section rule
    if not text:
        return ".."
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + cell_text(row[0]))
        lines.extend("     - " + cell_text(cell) for cell in row[1:])
    return lines


def corner_table(config):
    rows = []
    for entry in config["corners"]:
        passives = entry.get("res", "typical")
        rows.append([entry["name"], entry["process"], "%.2f" % entry["vdd"], "%g" % entry["temp"], passives,
                     "%g" % entry.get("params", {}).get("vref", float("nan"))])
    return list_table(
        ["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives", "vref (V)"], rows)


def characteristics_table(config, runs):
    """Rows of every run folder, first folder first, and the bench of each."""
    lines, summaries = [], []
    names = [entry["name"] for entry in config["corners"]]
    for name, spec in config["rows"].items():
        chosen = None
        for run in runs:
            if name in run["values"]:
                chosen = run
                break
        corners = chosen["values"][name] if chosen else {}
        summary = row_summary(name, spec, corners, names)
        if chosen:
            view = view_of(spec, config, summary["netlist"].split(", ")[0], chosen["path"])
            made = "%s, %s" % (summary["bench"], chosen["commit"])
        else:
            view, made = "", summary["bench"]
        summary["made"] = made
        summaries.append(summary)
        lines.append([name, number_text(summary["minimum"]) if chosen else NOT_MEASURED,
                      number_text(summary["typical"]) if summary["minimum"] is not None else "",
                      number_text(summary["maximum"]) if summary["minimum"] is not None else "",
                      spec.get("unit", ""), summary["limit"], view, made, summary["status"]])
    table = list_table(["Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "View", "Bench, commit", "Status"],
                       lines)
    return table, summaries


def description_table(config):
    rows = [[name, spec.get("about", "")] for name, spec in config["rows"].items()]
    return list_table(["Row", "Figure"], rows, widths=[20, 80])


def unmet_text(summaries):
    missed = [s["name"] for s in summaries if s["status"].startswith("missed") and "stretch" not in s["status"]]
    stretch = [s["name"] for s in summaries if s["status"].startswith("missed") and "stretch" in s["status"]]
    partial = [s["name"] for s in summaries if not s["status"].startswith("missed") and s["missing"]
               and s["minimum"] is not None]
    absent = [s["name"] for s in summaries if s["minimum"] is None]
    lines = []
    if missed:
        lines.append("Rows missed in this run: %s." % ", ".join(missed))
    if stretch:
        lines.append("Stretch rows missed, which gate nothing: %s." % ", ".join(stretch))
    if partial:
        lines.append("Rows with no figure at some corner: %s." % ", ".join(partial))
    if absent:
        lines.append("Rows %s: %s." % (NOT_MEASURED, ", ".join(absent)))
    if not lines:
        lines.append("Every row is met in this run.")
    return [" ".join(lines)]


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def begin_marker(name):
    return ".. begin %s, generated by %s" % (name, GENERATOR)


def end_marker(name):
    return ".. end %s" % name


def replace_block(text, name, lines):
    begin, end = begin_marker(name), end_marker(name)
    if text.count(begin) != 1 or text.count(end + "\n") != 1 or text.index(begin) > text.index(end + "\n"):
        raise DatasheetError("the datasheet needs one pair of markers for %s" % name)
    head, rest = text.split(begin)
    _, tail = rest.split(end + "\n", 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + "\n" + tail


def figure_block(name, caption, reason):
    if caption is None:
        return ["The %s plot is %s (%s)." % (name, NOT_MEASURED, reason)]
    return [".. figure:: datasheet_%s.png" % name, "", "   " + caption]


def run_folder(path, commit):
    if not os.path.isdir(path):
        raise DatasheetError("no run folder %s" % path)
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError("commit %r is no abbreviated hash" % commit)
    return {"path": path, "commit": commit, "values": read_values(os.path.join(path, "spec", "values.csv"))}


def source_sentence(runs, summaries):
    others = []
    for run in runs[1:]:
        benches = sorted({s["bench"] for s in summaries
                          if s["minimum"] is not None and s["made"].endswith(", " + run["commit"])})
        if benches:
            others.append("the %s bench%s of the run at %s" % (
                series(benches), "es" if len(benches) > 1 else "", run["commit"]))
    text = "The figures below come from the sign-off run at commit %s" % runs[0]["commit"]
    return text + (", with %s." % series(others) if others else ".")


def generate(runs, sheet=SHEET, config_path=CONFIG):
    config = load_config(config_path)
    table, summaries = characteristics_table(config, runs)
    blocks = {
        "corners": corner_table(config),
        "characteristics": [source_sentence(runs, summaries), ""] + table,
        "descriptions": description_table(config),
        "unmet": unmet_text(summaries),
    }
    makers = {"tuning": tuning_plot, "startup": startup_plot, "phases": phases_plot,
              "noise": lambda run, out: noise_plot(run, config, out),
              "quadrature": quadrature_plot, "calmc": calmc_plot}
    try:
        with open(sheet) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError("cannot read %s: %s" % (sheet, error.strerror)) from error

    # plots replace the old ones only once every plot and block is made
    output = os.path.dirname(sheet) or "."
    with tempfile.TemporaryDirectory() as scratch:
        made = {}
        for name, make in makers.items():
            scratch_path = os.path.join(scratch, name + ".png")
            caption, reason = first(runs, lambda run: make(run, scratch_path))
            blocks["figure " + name] = figure_block(name, caption, reason)
            made[name] = caption is not None
        for name, lines in blocks.items():
            text = replace_block(text, name, lines)
        for name, present in made.items():
            path = os.path.join(output, "datasheet_%s.png" % name)
            if present:
                shutil.move(os.path.join(scratch, name + ".png"), path)
            elif os.path.exists(path):
                os.remove(path)
    with open(sheet, "w") as handle:
        handle.write(text)
    return summaries


def first(runs, make):
    """Caption from the first run that has the plot's data, else the reason."""
    reasons = []
    for run in runs:
        try:
            return make(run), None
        except NotMeasured as reason:
            reasons.append(str(reason).replace(run["path"] + os.sep, ""))
    return None, reasons[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables and plots from a sign-off run")
    parser.add_argument("folder", help="sign-off run folder, such as build/signoff/lerwick_lo")
    parser.add_argument("commit", help="commit of that run")
    parser.add_argument("--also", action="append", default=[], metavar="FOLDER=COMMIT",
                        help="another run folder for rows and plots that the first lacks")
    parser.add_argument("--sheet", default=SHEET)
    options = parser.parse_args(argv)
    try:
        runs = [run_folder(options.folder, options.commit)]
        for item in options.also:
            path, _, commit = item.rpartition("=")
            runs.append(run_folder(path, commit))
        summaries = generate(runs, options.sheet)
    except (DatasheetError, deck.DeckError, tank.ModelError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    for summary in summaries:
        print("%-20s %s" % (summary["name"], summary["status"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
