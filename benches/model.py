# ==============================================================================
# model.py    Model parameters, model against transistors, Leeson
# ==============================================================================

import csv
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

from lomeasure import envelope, spice  # noqa: E402
from vcomodel import blocks, params, run, tank, wave  # noqa: E402

T_FIRST = 300e-9            # code 0 read at the end of start-up, 200 ns after en at ss_cold
T_HOLD = 20e-9              # each later code
T_WINDOW = 10e-9            # read at the end of each hold
EDGE = 100e-12
F0 = 5.0e9
OFFSET = 1e6
NOISE_FACTOR = 4.0


def code_sources(vdd, plate):
    """PWL bank lines: code 0 up to T_FIRST, then one code per hold."""
    lines = []
    for bit in range(3):
        for name, high, low in (("bank", vdd, 0.0), ("bankb", 0.0, plate)):
            points = [(0.0, low)]
            level = low
            for code in range(1, 8):
                new = high if (code >> bit) & 1 else low
                if new != level:
                    start = T_FIRST + (code - 1) * T_HOLD
                    points += [(start, level), (start + EDGE, new)]
                    level = new
            text = " ".join("%.4g %.4g" % point for point in points)
            lines.append("v%s%d %s%d_src 0 pwl(%s)\nr%s%d %s%d_src %s%d 1k"
                         % (name, bit, name, bit, text, name, bit, name, bit,
                            name, bit))
    return "\n".join(lines)


def window_end(code):
    return T_FIRST + code * T_HOLD


def transistor_run(root, folder, vdd):
    """Frequency, single-ended swing and vbias of each code."""
    template = open(os.path.join(root, "benches", "model", "vco.sp")).read()
    text = (template.replace("@HEADER@", os.environ["SIGNOFF_HEADER"])
            .replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
            .replace("@ROOT@", root)
            .replace("@T_FIRST@", "%g" % T_FIRST)
            .replace("@T_HOLD@", "%g" % T_HOLD)
            .replace("@CODES@", code_sources(vdd, blocks.V_COMMON)))
    spice.run(text, folder, "vco", timeout=3600)
    time_points, (difference, vbias) = envelope.read_columns(
        os.path.join(folder, "vco_wave.txt"), 2, min_rows=1000)

    results = []
    for code in range(8):
        stop = window_end(code)
        results.append(wave.window_figures(time_points, difference, vbias,
                                           stop - T_WINDOW, stop))
    return results


def main():
    root = os.getcwd()
    folder, header, netlist, vdd, temperature = run.corner()
    vsearch = run.vsearch(root)

    # ----------------------------------------------------------------------
    # Transistor VCO
    # ----------------------------------------------------------------------

    measured = transistor_run(root, folder, vdd)
    vbias = sum(row[2] for row in measured) / len(measured)

    # ----------------------------------------------------------------------
    # Block AC runs
    # ----------------------------------------------------------------------

    values, figures = blocks.parameters(header, netlist, root, folder, vdd,
                                        vbias, vsearch,
                                        [row[1] for row in measured])
    inductance, quality = values["inductance"], values["inductor_q"]
    divider = blocks.load(header, root, folder, vdd, vbias, vsearch,
                          blocks.DIVIDER, "load_divider")
    path = os.path.join(folder, "lo_vco.params")
    params.write(path, values, "lo_vco parameters, corner %s"
                 % os.environ.get("SIGNOFF_CORNER", "?"))

    # ----------------------------------------------------------------------
    # Model in Icarus
    # ----------------------------------------------------------------------

    lines = run.icarus(root, folder, os.path.join(root, "model", "sweep_tb.sv"),
                       "sweep", ["+vco_params=" + path, "+vsearch=%g" % vsearch])
    model = {}
    curves = []
    for line in lines:
        words = line.split()
        if words and words[0] == "search":
            model[int(words[1])] = float(words[2])
        elif words and words[0] == "tune":
            curves.append((int(words[1]), float(words[2]), float(words[3])))
    if sorted(model) != list(range(8)) or len(curves) != 8 * 25:
        raise tank.ModelError("model sweep incomplete")
    model_f = [model[code] for code in range(8)]
    transistor_f = [row[0] for row in measured]
    error, worst_code = tank.worst_error_pct(model_f, transistor_f)

    # ----------------------------------------------------------------------
    # Leeson estimate
    # ----------------------------------------------------------------------

    rp = blocks.tank_loss(header, netlist, root, folder, vdd, vsearch,
                          list(enumerate(model_f)))
    noise = []
    for code in range(8):
        parallel = tank.parallel_inductance(inductance, quality, model_f[code])
        loaded_q = rp[code] / (2 * math.pi * model_f[code] * parallel)
        power = tank.tank_power(measured[code][1], rp[code])
        noise.append((tank.leeson_dbc(F0, OFFSET, loaded_q, power,
                                      temperature + 273.15, NOISE_FACTOR),
                      code, loaded_q, rp[code]))
    pn, pn_code, pn_q, pn_rp = max(noise)

    # ----------------------------------------------------------------------
    # Records and figures
    # ----------------------------------------------------------------------

    with open(os.path.join(folder, "model_codes.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_transistor_hz", "f_model_hz", "swing_v",
                         "vbias_v", "rp_ohm"])
        for code in range(8):
            writer.writerow([code, "%.6e" % transistor_f[code], "%.6e" % model_f[code],
                             "%.4f" % measured[code][1], "%.4f" % measured[code][2],
                             "%.1f" % rp[code]])
    with open(os.path.join(folder, "model_tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "f_model_hz"])
        for code, vt, f in curves:
            writer.writerow([code, "%.3f" % vt, "%.6e" % f])

    for code in range(8):
        print("f_transistor_%d_ghz = %.4f" % (code, transistor_f[code] / 1e9))
        print("f_model_%d_ghz = %.4f" % (code, model_f[code] / 1e9))
        print("swing_%d_v = %.4f" % (code, measured[code][1]))
    print("vbias_v = %.4f" % vbias)
    print("c_fixed_ff = %.2f" % (values["c_fixed"] * 1e15))
    print("c_load_ff = %.2f" % (values["c_load"] * 1e15))
    print("c_load_divider_ff = %.2f" % (divider * 1e15))
    print("coupler_ff = %.1f" % (figures["coupler"] * 1e15))
    print("gate_ratio = %.4f" % figures["gate_ratio"])
    for bit in range(3):
        print("c_bit%d_ff = %.2f" % (bit, values["c_bit"][bit] * 1e15))
    print("worst_code = %d" % worst_code)
    print("freq_error_pct = %.3f" % error)
    print("pn_code = %d" % pn_code)
    print("rp_ohm = %.1f" % pn_rp)
    print("loaded_q = %.2f" % pn_q)
    print("pn_dbc = %.2f" % pn)
    print("cpu_s = %.1f" % run.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tank.ModelError, spice.SimulationError, envelope.MeasureError,
            OSError, KeyError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
