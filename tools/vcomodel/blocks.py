# ==============================================================================
# blocks.py    Block AC runs that give the model its parameters
# ==============================================================================

import math
import os

from lomeasure import spice, tank as lotank

from .tank import ModelError, branch_curve, resample

F_AC = 4.9e9
V_COMMON = 0.8                      # tank DC, vreg
CHANNEL = [round(-0.6 + 0.025 * k, 4) for k in range(49)]
TANK = [round(-0.55 + 0.025 * k, 4) for k in range(45)]
VTUNE = [round(0.05 * k, 3) for k in range(25)]
ENDS = ("tank_p", "tank_n")


def _codes(code, vdd):
    """Bank sources: code on the switch gates, its complement from vreg."""
    lines = []
    for bit in range(3):
        on = (code >> bit) & 1
        lines.append("vc%d  c%d  0 %g" % (bit, bit, vdd if on else 0))
        lines.append("vcb%d cb%d 0 %g" % (bit, bit, 0 if on else V_COMMON))
    return "\n".join(lines) + "\n"


def _alter_codes(code, vdd):
    lines = []
    for bit in range(3):
        on = (code >> bit) & 1
        lines.append("alter vc%d dc = %g" % (bit, vdd if on else 0))
        lines.append("alter vcb%d dc = %g" % (bit, 0 if on else V_COMMON))
    return "\n".join(lines) + "\n"


# The inner nodes are held at DC through 1 kH, which is open at the test
# frequency, so every node swings freely in the AC run about the held state.
CORE = """
xcore tank_p tank_n vbias vtune c2 c1 c0 cb2 cb1 cb0 0 vco_core
vtp   tank_p 0 dc %(vc)g ac 0.5
vtn   tank_n 0 dc %(vc)g ac -0.5
vvb   vbias  0 dc %(vbias)g
vvt   vtune  0 dc %(vtune)g
lgp   xcore.gate_p hgp 1k
vgp   hgp 0 dc %(vbias)g
lgn   xcore.gate_n hgn 1k
vgn   hgn 0 dc %(vbias)g
%(channel)s
"""

CHANNEL_HELD = """lvp   xcore.var_p hvp 1k
vvp   hvp 0 dc 0
lvn   xcore.var_n hvn 1k
vvn   hvn 0 dc 0
"""

CHANNEL_SHORTED = """vvp   xcore.var_p 0 dc 0
vvn   xcore.var_n 0 dc 0
"""

MEASURE = """ac lin 1 %(f)g %(f)g
let cp = imag(-i(vtp))/(2*pi*%(f)g*0.5)
let cn = imag(-i(vtn))/(2*pi*%(f)g*(-0.5))
"""


def _core_deck(header, netlist, vdd, vbias, vtune, channel, body):
    deck = header + netlist + CORE % {"vc": V_COMMON, "vbias": vbias,
                                      "vtune": vtune, "channel": channel}
    deck += _codes(0, vdd)
    return deck + ".control\n" + body + ".endc\n.end\n"


# ------------------------------------------------------------------------------
# Core at rest, bank bits and coupler
# ------------------------------------------------------------------------------

def rest(header, netlist, folder, vdd, vbias, vtune):
    """Node C of the core at rest for each single bit, and the coupler."""
    body = ""
    for code in (0, 1, 2, 4):
        body += _alter_codes(code, vdd) + MEASURE % {"f": F_AC}
        body += ("let hp = real(v(xcore.var_p))/0.5\n"
                 "let hn = real(v(xcore.var_n))/(-0.5)\n"
                 "let kg = real(v(xcore.gate_p))/(-0.5)\n"
                 "echo \"rest %d $&cp $&cn $&hp $&hn $&kg\"\n" % code)
    rows = spice.run(_core_deck(header, netlist, vdd, vbias, vtune,
                                CHANNEL_HELD, body), folder, "core_rest", "rest")
    shorted = spice.run(_core_deck(header, netlist, vdd, vbias, vtune,
                                   CHANNEL_SHORTED,
                                   MEASURE % {"f": F_AC}
                                   + "echo \"short $&cp $&cn\"\n"),
                        folder, "core_short", "short")[0]
    if len(rows) != 4:
        raise ModelError("core rest sweep incomplete")
    node = {int(r[0]): (r[1] + r[2]) / 2 for r in rows}
    ratio = (rows[0][3] + rows[0][4]) / 2
    gate_ratio = rows[0][5]
    coupler = ((shorted[0] + shorted[1]) / 2 - node[0]) / ratio
    bits = [node[1] - node[0], node[2] - node[0], node[4] - node[0]]
    if coupler <= 0 or min(bits) <= 0 or not 0 < gate_ratio < 1:
        raise ModelError("core at rest: coupler %g, bits %s, gate ratio %g"
                         % (coupler, bits, gate_ratio))
    return {"c_rest": node[0], "c_bit": bits, "coupler": coupler,
            "channel_ratio": ratio, "gate_ratio": gate_ratio}


# ------------------------------------------------------------------------------
# Varactor branch
# ------------------------------------------------------------------------------

BRANCH_PORTS = ("tank_p", "tank_n", "var_p", "var_n", "vtune", "vss")


def branch_netlist(netlist, cell="vco_core"):
    """The core's elements that touch a varactor channel node, as a subcircuit.

    Every other node they reach (parasitic coupling to gates and bank plates)
    is tied to vss, so the sweep does not solve the whole core at each point.
    """
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ModelError("subcircuit %s not found in the netlist" % cell)

    kept = []
    for line in lines:
        words = line.split()
        first = words[0][0].lower()
        if first == "x":
            plain = [w for w in words[1:] if "=" not in w]
            nodes, rest = plain[:-1], [plain[-1]] + [w for w in words[1:] if "=" in w]
        elif first in "cr":
            nodes, rest = words[1:3], words[3:]
        else:
            continue
        if not any(node in ("var_p", "var_n") for node in nodes):
            continue
        nodes = [node if node in BRANCH_PORTS else "vss" for node in nodes]
        kept.append(" ".join([words[0]] + nodes + rest))
    if not any("var_p" in line.split()[1:3] for line in kept):
        raise ModelError("no varactor channel node var_p in %s" % cell)
    return (".subckt varactor_branch %s\n%s\n.ends varactor_branch\n"
            % (" ".join(BRANCH_PORTS), "\n".join(kept)))


BRANCH = """
xbr   tank_p tank_n var_p var_n vtune 0 varactor_branch
vtp   tank_p 0 dc %(vc)g ac 0.5
vtn   tank_n 0 dc %(vc)g ac -0.5
vvt   vtune  0 dc 0
%(channel)s"""

BRANCH_HELD = """lvp   var_p hvp 1k
vvp   hvp 0 dc 0
lvn   var_n hvn 1k
vvn   hvn 0 dc 0
"""

BRANCH_SHORTED = """vvp   var_p 0 dc 0
vvn   var_n 0 dc 0
"""


def varactor(header, netlist, folder, vtune_points=VTUNE,
             channel_points=CHANNEL, tank_points=TANK):
    """Coupler and branch C-V over the tank voltage, one row per vtune."""
    sub = branch_netlist(netlist)

    # coupler from the change when the channel is shorted at rest
    body = MEASURE % {"f": F_AC} + ("let hp = real(v(var_p))/0.5\n"
                                    "let hn = real(v(var_n))/(-0.5)\n"
                                    "echo \"free $&cp $&cn $&hp $&hn\"\n")
    deck = header + sub + BRANCH % {"vc": V_COMMON, "channel": BRANCH_HELD}
    free = spice.run(deck + ".control\n" + body + ".endc\n.end\n", folder,
                     "branch_free", "free")[0]
    deck_short = header + sub + BRANCH % {"vc": V_COMMON, "channel": BRANCH_SHORTED}
    short = spice.run(deck_short + ".control\n" + MEASURE % {"f": F_AC}
                      + "echo \"short $&cp $&cn\"\n.endc\n.end\n", folder,
                      "branch_short", "short")[0]
    ratio = (free[2] + free[3]) / 2
    coupler = ((short[0] + short[1]) / 2 - (free[0] + free[1]) / 2) / ratio
    if not coupler > 0:
        raise ModelError("coupler capacitance %g is not positive" % coupler)

    body = "foreach vt %s\n  alter vvt dc = $vt\n" % " ".join("%g" % v for v in vtune_points)
    body += "  foreach u %s\n" % " ".join("%g" % u for u in channel_points)
    body += ("    alter vvp dc = $u\n    alter vvn dc = $u\n"
             "    ac lin 1 %g %g\n"
             "    let hp = real(v(var_p))/0.5\n"
             "    let hn = real(v(var_n))/(-0.5)\n"
             "    echo \"ratio $vt $u $&hp $&hn\"\n  end\nend\n") % (F_AC, F_AC)
    rows = spice.run(deck + ".control\n" + body + ".endc\n.end\n", folder,
                     "varactor", "ratio")
    if len(rows) != len(vtune_points) * len(channel_points):
        raise ModelError("varactor sweep incomplete (%d rows)" % len(rows))
    capacitance, channel = [], []
    for index, vt in enumerate(vtune_points):
        block = rows[index * len(channel_points):(index + 1) * len(channel_points)]
        ratios = [(r[2] + r[3]) / 2 for r in block]
        tank_v, branch = branch_curve(channel_points, ratios, coupler)
        capacitance.append((vt, resample(tank_v, branch, tank_points)))
        channel.append((vt, resample(tank_v, channel_points, tank_points)))
    return coupler, capacitance, channel


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def pair(header, netlist, folder, vdd, vbias, vtune, gate_ratio,
         tank_points=TANK):
    """Pair C-V over the tank voltage, as its change from rest.

    Each tank node moves by v and the other by -v, and each gate follows the
    opposite node through its coupling capacitor by gate_ratio.
    """
    body = "foreach v %s\n" % " ".join("%g" % v for v in tank_points)
    body += ("  let tp = %(vc)g + $v\n  let tn = %(vc)g - $v\n"
             "  let gp = %(vb)g - %(k)g*$v\n  let gn = %(vb)g + %(k)g*$v\n"
             "  alter vtp dc = $&tp\n  alter vtn dc = $&tn\n"
             "  alter vgp dc = $&gp\n  alter vgn dc = $&gn\n"
             % {"vc": V_COMMON, "vb": vbias, "k": gate_ratio})
    # the DC currents are kept as text, since the AC plot hides the op plot
    body += ("  op\n  let dp = -i(vtp)\n  let dn = -i(vtn)\n"
             "  set drains = \"$&dp $&dn\"\n")
    body += "  " + MEASURE.replace("\n", "\n  ") % {"f": F_AC}
    body += "echo \"pair $v $&cp $&cn $drains\"\nend\n"
    rows = spice.run(_core_deck(header, netlist, vdd, vbias, vtune,
                                CHANNEL_HELD, body), folder, "pair", "pair")
    if len(rows) != len(tank_points) or any(len(r) != 5 for r in rows):
        raise ModelError("pair sweep incomplete (%d rows)" % len(rows))
    centre = list(tank_points).index(0.0)
    values = [(r[1] + r[2]) / 2 for r in rows]
    current = drain_current(tank_points, [[r[0], r[3], r[4]] for r in rows])
    return [c - values[centre] for c in values], current


def drain_current(tank_points, drains):
    """DC current into one tank node at each differential tank voltage v.

    Node p sits at +v and node n at -v, so n's row read backwards is a
    second reading of p, and the two are averaged.
    """
    if [round(r[0], 6) for r in drains] != [round(v, 6) for v in tank_points]:
        raise ModelError("pair DC rows do not follow the tank grid")
    p_side = [r[1] for r in drains]
    n_side = [r[2] for r in drains][::-1]
    if not all(math.isfinite(a + b) for a, b in zip(p_side, n_side)):
        raise ModelError("pair DC current is not finite")
    if any(a < -1e-6 for a in p_side + n_side):
        raise ModelError("pair DC current flows out of a tank node")
    return [(a + b) / 2 for a, b in zip(p_side, n_side)]


# ------------------------------------------------------------------------------
# Loads and whole-tank loss
# ------------------------------------------------------------------------------

# The divider's clock pair is stood in for by the same MIM as in the
# transistor run of the model bench
STAND_IN = """xclk_p clk_p 0 cap_cmim w=4.0u l=4.0u
xclk_n clk_n 0 cap_cmim w=4.0u l=4.0u
cw_cp  clk_p 0 3f
cw_cn  clk_n 0 3f
"""

DIVIDER = """xdiv  clk_p clk_n li lq lin lqn q0 q90 q180 q270 vdd 0 div2_quad
cw_cp  clk_p 0 3f
cw_cn  clk_n 0 3f
"""

LOADS = """
xbp   tank_p clk_p vdd 0 vco_buffer
xbn   tank_n clk_n vdd 0 vco_buffer
xamp  vdd 0 vdd vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0 amp_loop
vdd   vdd   0 %(vdd)g
vref  vref  0 %(vc)g
vreg  vreg  0 %(vc)g
vvb   vbias 0 %(vbias)g
vvt   vtune 0 %(vtune)g
vb2   bank2 0 0
vb1   bank1 0 0
vb0   bank0 0 0
"""


def _includes(root, names):
    return "".join(".include %s\n" % os.path.join(root, "circuits", name + ".spice")
                   for name in names)


def load(header, root, folder, vdd, vbias, vtune, clock_load=STAND_IN,
         name="load"):
    """Node C of the buffers with their clock load and of the amplitude detector."""
    deck = header + _includes(root, ("vco_buffer", "div2_quad", "amp_loop"))
    deck += LOADS % {"vdd": vdd, "vc": V_COMMON, "vbias": vbias, "vtune": vtune}
    deck += clock_load
    deck += ("vtp tank_p 0 dc %g ac 0.5\nvtn tank_n 0 dc %g ac -0.5\n"
             % (V_COMMON, V_COMMON))
    deck += ".control\n" + MEASURE % {"f": F_AC} + "echo \"load $&cp $&cn\"\n"
    deck += ".endc\n.end\n"
    row = spice.run(deck, folder, name, "load")[0]
    value = (row[0] + row[1]) / 2
    if not value > 0:
        raise ModelError("load capacitance %g is not positive" % value)
    return value


def tank_loss(header, netlist, root, folder, vdd, vtune, points):
    """Differential RP of the whole tank at each (code, frequency).

    The pair is held off (vbias at 0 V), so the inductor, the varactor and
    bank bias resistors, the gate resistors, the buffers and the detector
    all count, but not the oscillating pair's own conductance.
    """
    deck = header + netlist
    deck += _includes(root, ("tank_inductor", "vco_buffer", "amp_loop"))
    deck += LOADS % {"vdd": vdd, "vc": V_COMMON, "vbias": 0, "vtune": vtune}
    deck += STAND_IN
    deck += ("xind  tank_p tank_n vreg tank_inductor\n"
             "xcore tank_p tank_n vbias vtune c2 c1 c0 cb2 cb1 cb0 0 vco_core\n"
             "idrive tank_n tank_p dc 0 ac 1\n")
    deck += _codes(0, vdd) + ".control\n"
    for code, frequency in points:
        deck += _alter_codes(code, vdd)
        deck += ("ac lin 1 %g %g\nlet gd = real(1/(v(tank_p)-v(tank_n)))\n"
                 "echo \"tank %d %g $&gd\"\n" % (frequency, frequency, code, frequency))
    deck += ".endc\n.end\n"
    rows = spice.run(deck, folder, "tank", "tank")
    if len(rows) != len(points):
        raise ModelError("tank sweep incomplete")
    if any(not row[2] > 0 for row in rows):
        raise ModelError("tank conductance not positive")
    return [1 / row[2] for row in rows]


# ------------------------------------------------------------------------------
# Common-mode impedance
# ------------------------------------------------------------------------------

COMMON_F = [round(7.5e9 + 0.25e9 * k) for k in range(21)]

# The pair's even-order current and the varactors' second-harmonic charge
# flow into both tank nodes alike, so they see the tank in common mode: the
# inductor halves in parallel to the regulator output and every node
# capacitance to vss. The regulator's own output impedance replaces the
# held vreg of LOADS.
COMMON = """
xreg  vdd 0 vdd vref vreg regulator
xind  tank_p tank_n vreg tank_inductor
xcore tank_p tank_n vbias vtune c2 c1 c0 cb2 cb1 cb0 0 vco_core
cw_vreg vreg 0 30f
icp   0 tank_p dc 0 ac 1
icn   0 tank_n dc 0 ac 1
"""


def common_mode(header, netlist, root, folder, vdd, vbias, vtune,
                frequencies=COMMON_F):
    """Common-mode impedance of one tank node, R and X at each frequency and code."""
    deck = header + netlist
    deck += _includes(root, ("regulator", "tank_inductor", "vco_buffer", "amp_loop"))
    loads = LOADS % {"vdd": vdd, "vc": V_COMMON, "vbias": vbias, "vtune": vtune}
    held = "vreg  vreg  0 %g\n" % V_COMMON
    if held not in loads:
        raise ModelError("held vreg line not found in the load deck")
    deck += loads.replace(held, "")
    deck += STAND_IN + COMMON + _codes(0, vdd) + ".control\n"
    # one sweep a code, so the regulator's operating point is solved once
    for code in range(8):
        deck += _alter_codes(code, vdd)
        deck += ("ac lin %d %g %g\n"
                 "let zf = real(frequency)\nlet zr = real(v(tank_p))\n"
                 "let zi = imag(v(tank_p))\n"
                 "echo common %d $&zf\necho common %d $&zr\n"
                 "echo common %d $&zi\n"
                 % (len(frequencies), frequencies[0], frequencies[-1],
                    code, code, code))
    deck += ".endc\n.end\n"
    rows = spice.run(deck, folder, "common", "common")
    if len(rows) != 3 * 8 or any(len(r) != len(frequencies) + 1 for r in rows):
        raise ModelError("common-mode sweep incomplete (%d rows)" % len(rows))
    resistance, reactance = [], []
    for code in range(8):
        swept, real, imaginary = rows[3 * code:3 * code + 3]
        if any(int(r[0]) != code for r in (swept, real, imaginary)) or any(
                abs(a - b) > 1e3 for a, b in zip(swept[1:], frequencies)):
            raise ModelError("common-mode rows out of order")
        if any(not r > 0 for r in real[1:]):
            raise ModelError("common-mode resistance not positive at code %d" % code)
        resistance.append((code, real[1:]))
        reactance.append((code, imaginary[1:]))
    return resistance, reactance


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

COARSE_VTUNE = [round(0.1 * k, 2) for k in range(13)]
COARSE_CHANNEL = [round(-0.6 + 0.05 * k, 3) for k in range(25)]
COARSE_TANK = [round(-0.55 + 0.05 * k, 3) for k in range(23)]


def inductor(root, frequency=4.9e9):
    """Differential L and Q of the lumped inductor at the frequency."""
    text = open(os.path.join(root, "circuits", "tank_inductor.spice")).read()
    try:
        inductance = 2 * lotank.element_value(text, "tank_inductor", "l_p")
        series = 2 * lotank.element_value(text, "tank_inductor", "r_p")
    except lotank.NetlistError as error:
        raise ModelError(str(error)) from error
    return inductance, 2 * math.pi * frequency * inductance / series


def parameters(header, netlist, root, folder, vdd, vbias, vsearch, swing,
               coarse=False):
    """Every model parameter from block AC runs, and the figures behind them."""
    if coarse:
        grids = (COARSE_VTUNE, COARSE_CHANNEL, COARSE_TANK)
    else:
        grids = (VTUNE, CHANNEL, TANK)
    inductance, quality = inductor(root)
    coupler, branch, channel = varactor(header, netlist, folder, *grids)
    core = rest(header, netlist, folder, vdd, vbias, vsearch)
    pair_curve, pair_current = pair(header, netlist, folder, vdd, vbias, vsearch,
                                    core["gate_ratio"], grids[2])
    common_r, common_x = common_mode(header, netlist, root, folder, vdd, vbias,
                                     vsearch)
    load_c = load(header, root, folder, vdd, vbias, vsearch)

    # the core at rest holds the branch at rest, which the model adds itself
    centre = list(grids[2]).index(0.0)
    branch_rest = lotank.interpolate([vt for vt, _ in branch],
                                     [row[centre] for _, row in branch], vsearch)
    values = {
        "inductance": inductance,
        "inductor_q": quality,
        "c_fixed": core["c_rest"] - branch_rest,
        "c_load": load_c,
        "c_bit": core["c_bit"],
        "swing": list(swing),
        "pair_v": list(grids[2]),
        "pair_c": pair_curve,
        "pair_i": pair_current,
        "varactor_v": list(grids[2]),
        "varactor_c": branch,
        "varactor_u": channel,
        "common_f": list(COMMON_F),
        "common_r": common_r,
        "common_x": common_x,
    }
    figures = {"coupler": coupler, "gate_ratio": core["gate_ratio"],
               "branch_rest": branch_rest}
    return values, figures
