# ==============================================================================
# lut.py    gm/ID table and sizing conditions of the VCO core
# ==============================================================================

import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

from lomeasure import deck, spice, tank  # noqa: E402

F_LOW = 4.80e9
F_HIGH = 5.00e9
F_LAND_TOP = 5.04e9         # 4.96 GHz plus one code step
SWING = 0.4                 # single-ended tank peak, V
V_DRAIN = 0.8               # tank common mode, vreg
NEED_RATIO = 2.5
F_AC = 1e9
VTUNE_LOW = 0.1
VTUNE_HIGH = 1.0
NEED_UP = 200e6
NEED_DOWN = 240e6


def drain_current(row):
    # the drain source delivers the current, so it reads negative
    return -row[2]


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit("lut: %s is not set" % name)
    return value


def read_param(path, name):
    try:
        return deck.read(path, [name])[name]
    except deck.DeckError as error:
        raise SystemExit("lut: %s" % error)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

root = os.getcwd()
folder = env("SIGNOFF_DIR")
header = open(env("SIGNOFF_HEADER")).read()
netlist = open(env("SIGNOFF_NETLIST")).read()

# Sizes come from the schematic, because the drawn core's netlist names its
# devices after the layout. The tank's loss comes from the simulated netlist.
schematic = open(os.path.join(root, "circuits", "vco_core.spice")).read()
vdd = float(env("SIGNOFF_VDD"))
vsearch = read_param(os.path.join(root, "benches", "design.param"), "vsearch")

_, _, pair = tank.instance(schematic, "vco_core", "xm_p")
fingers = int(tank.spice_number(pair["ng"]))
finger_width = tank.spice_number(pair["w"]) / fingers
length = tank.spice_number(pair["l"])

_, source_model, source = tank.instance(schematic, "vco_core", "xrs_p")

_, _, coupler = tank.instance(schematic, "vco_core", "xcv_p")
_, _, varactor = tank.instance(schematic, "vco_core", "xmv_p")

inductor_path = os.path.join(root, "circuits", "tank_inductor.spice")
buffer_path = os.path.join(root, "circuits", "vco_buffer.spice")
divider_path = os.path.join(root, "circuits", "div2_quad.spice")
loop_path = os.path.join(root, "circuits", "amp_loop.spice")
inductor_text = open(inductor_path).read()
inductance = 2 * tank.element_value(inductor_text, "tank_inductor", "l_p")
resistance = 2 * tank.element_value(inductor_text, "tank_inductor", "r_p")
rp_inductor = tank.parallel_resistance(inductance, resistance, F_LOW)

# ------------------------------------------------------------------------------
# Start-up bias
# ------------------------------------------------------------------------------

# vbias while en is low, with the rail still discharged. The loop holds it
# until vreg is up, less the step that en takes off it.
deck = header + """
.include %s
xamp vdd 0 en vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0
+ amp_loop
vdd vdd 0 %g
ven en 0 0
vref vref 0 0.8
vreg vreg 0 0
vtp tank_p 0 0
vvt vtune 0 0.5
vtn tank_n 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0
.control
op
echo "start $&v(vbias)"
.endc
.end
""" % (loop_path, vdd)
v_start = spice.run(deck, folder, "start", "start")[0][0]
if not 0.3 < v_start <= vdd + 1e-3:
    raise SystemExit("lut: start-up bias %g V out of range" % v_start)

# ------------------------------------------------------------------------------
# Whole-tank loss
# ------------------------------------------------------------------------------

# Differential admittance at the lower band edge with the pair held off, so
# inductor, varactor and bank bias resistors, gate resistors and buffer
# inputs all count. The pair's own output conductance is added below.
states = [(code, vt) for code in (0, 7)
          for vt in (VTUNE_LOW, vsearch, VTUNE_HIGH)]
deck = header + netlist + """
.include %s
.include %s
.include %s
xind  tank_p tank_n vreg tank_inductor
xcore tank_p tank_n vbias vtune c2 c1 c0 cb2 cb1 cb0 0 vco_core
xbp   tank_p out_p vdd 0 vco_buffer
xbn   tank_n out_n vdd 0 vco_buffer
xdiv  out_p out_n li lq lin lqn q0 q90 q180 q270 vdd 0 div2_quad
vdd   vdd   0 %g
vreg  vreg  0 0.8
vbias vbias 0 0
vtune vtune 0 0.5
vc2   c2  0 0
vc1   c1  0 0
vc0   c0  0 0
vcb2  cb2 0 %g
vcb1  cb1 0 %g
vcb0  cb0 0 %g
idrive tank_n tank_p dc 0 ac 1
.control
""" % (inductor_path, buffer_path, divider_path, vdd, vdd, vdd, vdd)
for code, vt in states:
    on = vdd if code else 0
    off = 0 if code else vdd
    deck += """alter vc2 dc = %g
alter vc1 dc = %g
alter vc0 dc = %g
alter vcb2 dc = %g
alter vcb1 dc = %g
alter vcb0 dc = %g
alter vtune dc = %g
ac lin 1 %g %g
let gd = real(1/(v(tank_p)-v(tank_n)))
echo "tank %d %g $&gd"
""" % (on, on, on, off, off, off, vt, F_LOW, F_LOW, code, vt)
deck += ".endc\n.end\n"
tank_rows = spice.run(deck, folder, "tank", "tank")
if len(tank_rows) != len(states):
    raise SystemExit("lut: tank sweep incomplete")
worst_tank = max(tank_rows, key=lambda row: row[2])
if worst_tank[2] <= 0:
    raise SystemExit("lut: tank conductance not positive")
rp_low = 1 / worst_tank[2]

# ------------------------------------------------------------------------------
# One finger, DC
# ------------------------------------------------------------------------------

finger = "xm d g 0 0 sg13_lv_nmos w=%g l=%g ng=1\n" % (finger_width, length)
sweeps = {}
for tag, vds in (("lo", V_DRAIN - 0.02), ("mid", V_DRAIN),
                 ("hi", V_DRAIN + 0.02)):
    deck = header + finger + """
vd d 0 %g
vg g 0 %g
.control
dc vg 0.2 1.4 0.005
let id = -i(vd)
wrdata finger_%s.txt id
.endc
.end
""" % (vds, V_DRAIN, tag)
    spice.run(deck, folder, "finger_" + tag)
    sweeps[tag] = spice.read_columns(os.path.join(folder, "finger_%s.txt" % tag),
                                     2)

vgs = [row[0] for row in sweeps["mid"]]
ids = [row[1] for row in sweeps["mid"]]
table = []
for k in range(1, len(vgs) - 1):
    gm = (ids[k + 1] - ids[k - 1]) / (vgs[k + 1] - vgs[k - 1])
    go = (sweeps["hi"][k][1] - sweeps["lo"][k][1]) / 0.04
    if ids[k] <= 0:
        raise SystemExit("lut: no drain current at Vgs = %g" % vgs[k])
    table.append((vgs[k], ids[k], gm, go))
design = min(table, key=lambda row: abs(row[0] - v_start))
if abs(design[0] - v_start) > 0.003:
    raise SystemExit("lut: sweep misses the design point")
_, id_finger, gm_finger, go_finger = design

# ------------------------------------------------------------------------------
# Degenerated pair device, DC
# ------------------------------------------------------------------------------

# The table gives the finger's own gm. The pair sees it through the source
# resistor, so its start-up Gm and go come from one side of the pair as drawn.
stage = ("xm d g s 0 sg13_lv_nmos w=%s l=%s ng=%s\n"
         "xrs s 0 0 %s w=%s l=%s\n"
         % (pair["w"], pair["l"], pair["ng"], source_model, source["w"],
            source["l"]))
deck = header + stage + """
vd d 0 %g
vg g 0 %g
.control
foreach vgv %g %g
  alter vg dc = $vgv
  op
  echo "stage_g $vgv $&v(s) $&i(vd)"
end
alter vg dc = %g
foreach vdv %g %g
  alter vd dc = $vdv
  op
  echo "stage_d $vdv $&v(s) $&i(vd)"
end
.endc
.end
""" % (V_DRAIN, v_start, v_start - 0.01, v_start + 0.01, v_start,
       V_DRAIN - 0.02, V_DRAIN + 0.02)
gate_rows = spice.run(deck, folder, "stage", "stage_g")
drain_rows = spice.run(deck, folder, "stage", "stage_d")
if len(gate_rows) != 2 or len(drain_rows) != 2:
    raise SystemExit("lut: degenerated stage sweep incomplete")
gm_stage = (drain_current(gate_rows[1]) - drain_current(gate_rows[0])) / 0.02
go_stage = (drain_current(drain_rows[1]) - drain_current(drain_rows[0])) / 0.04
id_stage = (drain_current(gate_rows[0]) + drain_current(gate_rows[1])) / 2
source_v = (gate_rows[0][1] + gate_rows[1][1]) / 2
if gm_stage <= 0 or id_stage <= 0:
    raise SystemExit("lut: degenerated stage has no gain")

# Least gate bias that meets the ratio, for sizing the start-up replica
scan_points = [round(0.5 + 0.01 * k, 3) for k in range(61)]
deck = header + stage + """
vd d 0 %g
vg g 0 0.8
.control
foreach vgv %s
  alter vg dc = $vgv
  foreach vdv %g %g
    alter vd dc = $vdv
    op
    echo "scan $vgv $vdv $&i(vd)"
  end
end
.endc
.end
""" % (V_DRAIN, " ".join("%g" % v for v in scan_points), V_DRAIN - 0.02,
       V_DRAIN + 0.02)
scan_rows = spice.run(deck, folder, "scan", "scan")
if len(scan_rows) != 2 * len(scan_points):
    raise SystemExit("lut: stage scan incomplete")
scan_mid = [-(scan_rows[2 * k][2] + scan_rows[2 * k + 1][2]) / 2
            for k in range(len(scan_points))]
v_needed = None
for k in range(1, len(scan_points) - 1):
    gm_k = (scan_mid[k + 1] - scan_mid[k - 1]) / (scan_points[k + 1]
                                                   - scan_points[k - 1])
    go_k = (scan_rows[2 * k][2] - scan_rows[2 * k + 1][2]) / 0.04
    if gm_k >= NEED_RATIO * (2 / rp_low + go_k):
        v_needed = scan_points[k]
        break


# ------------------------------------------------------------------------------
# One finger, capacitances
# ------------------------------------------------------------------------------

caps = {}
for tag, gate_ac, drain_ac in (("gate", 1, 0), ("drain", 0, 1)):
    deck = header + finger + """
vd d 0 dc %g ac %d
vg g 0 dc %g ac %d
.control
ac lin 1 %g %g
let w = 2*pi*%g
let ig = imag(i(vg))/w
let idr = imag(i(vd))/w
echo "cap $&ig $&idr"
.endc
.end
""" % (V_DRAIN, drain_ac, v_start, gate_ac, F_AC, F_AC, F_AC)
    caps[tag] = spice.run(deck, folder, "cap_" + tag, "cap")[0]

# source currents flow from + through the source, so a charging node reads -
cgg = -caps["gate"][0]
cgd = caps["drain"][0]
cdd = -caps["drain"][1]
cgs = cgg - cgd
cdb = cdd - cgd
if min(cgs, cdb, cgd) <= 0:
    raise SystemExit("lut: non-physical finger capacitance %g %g %g"
                     % (cgs, cdb, cgd))

# ------------------------------------------------------------------------------
# Varactor C-V and coupler
# ------------------------------------------------------------------------------

vsd_points = [round(-0.6 + 0.05 * k, 3) for k in range(25)]
vt_points = [round(0.0 + 0.05 * k, 3) for k in range(23)]
deck = header + """
xmv s vt s 0 sg13_lv_nmos w=%s l=%s ng=%s
vs s 0 dc 0 ac 1
vt vt 0 0
xcc c 0 cap_cmim w=%s l=%s
vc c 0 dc 0 ac 1
.control
ac lin 1 %g %g
let cc = -imag(i(vc))/(2*pi*%g)
echo "coupler $&cc"
foreach vtv %s
  alter vt dc = $vtv
  foreach vsv %s
    alter vs dc = $vsv
    ac lin 1 %g %g
    let cv = -imag(i(vs))/(2*pi*%g)
    echo "cv $vtv $vsv $&cv"
  end
end
.endc
.end
""" % (varactor["w"], varactor["l"], varactor["ng"], coupler["w"], coupler["l"],
       F_AC, F_AC, F_AC, " ".join("%g" % v for v in vt_points),
       " ".join("%g" % v for v in vsd_points), F_AC, F_AC, F_AC)
coupler_cap = spice.run(deck, folder, "varactor", "coupler")[0][0]
rows = spice.run(deck, folder, "varactor", "cv")
if len(rows) != len(vt_points) * len(vsd_points):
    raise SystemExit("lut: varactor sweep incomplete (%d rows)" % len(rows))


def branch(vt_index):
    voltages = vsd_points
    values = [rows[vt_index * len(vsd_points) + s][2]
              for s in range(len(vsd_points))]
    amplitude = SWING
    for _ in range(30):
        device = tank.first_harmonic_capacitance(voltages, values, 0.0,
                                                 amplitude)
        amplitude = SWING * coupler_cap / (coupler_cap + device)
    return tank.series(coupler_cap, device)


branch_caps = [branch(k) for k in range(len(vt_points))]


def branch_at(vt):
    return tank.interpolate(vt_points, branch_caps, vt)


# ------------------------------------------------------------------------------
# Buffer input
# ------------------------------------------------------------------------------

# The buffer drives the divider's clock pairs, so the tank node sees both.
# One tank node carries the AC drive, the other sits at its DC level.
deck = header + """
.include %s
.include %s
xbp in clk_p vdd 0 vco_buffer
xbn ref clk_n vdd 0 vco_buffer
xdiv clk_p clk_n li lq lin lqn q0 q90 q180 q270 vdd 0 div2_quad
vdd vdd 0 %g
vin in 0 dc %g ac 1
vref ref 0 dc %g
.control
ac lin 1 5e9 5e9
let cb = -imag(i(vin))/(2*pi*5e9)
echo "buffer $&cb"
.endc
.end
""" % (os.path.join(root, "circuits", "vco_buffer.spice"),
       os.path.join(root, "circuits", "div2_quad.spice"), vdd, V_DRAIN, V_DRAIN)
buffer_cap = spice.run(deck, folder, "buffer", "buffer")[0][0]

# ------------------------------------------------------------------------------
# Sizing conditions
# ------------------------------------------------------------------------------

gm = fingers * gm_finger
go = fingers * go_finger
gm_ratio_bare = gm / (2 / rp_low + go)
gm_ratio = gm_stage / (2 / rp_low + go_stage)
pair_cap = fingers * (cgs + cdb + 4 * cgd)
c_left = min(tank.node_capacitance(inductance, resistance, f) - pair_cap
             - buffer_cap for f in (F_LOW, F_HIGH))


def tuning(vs):
    c_up = tank.node_capacitance(inductance, resistance, F_LOW)
    c_down = tank.node_capacitance(inductance, resistance, F_LAND_TOP)
    up = tank.frequency_for(c_up, F_LOW,
                            c_up - branch_at(vs) + branch_at(VTUNE_LOW)) - F_LOW
    down = F_LAND_TOP - tank.frequency_for(
        c_down, F_LAND_TOP, c_down - branch_at(vs) + branch_at(VTUNE_HIGH))
    return up, down


up, down = tuning(vsearch)
best = min((abs((tuning(v)[0] - NEED_UP) - (tuning(v)[1] - NEED_DOWN)), v)
           for v in [0.1 + 0.01 * k for k in range(91)])[1]

with open(os.path.join(folder, "lut_table.csv"), "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["vgs_v", "id_a", "gm_s", "go_s", "gm_id", "go_id"])
    for v, i, g, o in table:
        writer.writerow(["%.3f" % v, "%.5e" % i, "%.5e" % g, "%.5e" % o,
                         "%.4f" % (g / i), "%.4f" % (o / i)])

print("fingers = %d" % fingers)
print("rp_inductor_ohm = %.1f" % rp_inductor)
print("rp_ohm = %.1f" % rp_low)
print("rp_code = %d" % worst_tank[0])
print("rp_vtune_v = %.2f" % worst_tank[1])
print("vstart_v = %.4f" % v_start)
if v_needed is None:
    print("lut: no gate bias up to %g V meets the ratio" % scan_points[-1],
          file=sys.stderr)
else:
    print("vstart_needed_v = %.3f" % v_needed)
print("gm_id = %.3f" % (gm_finger / id_finger))
print("gm_ms = %.3f" % (gm * 1e3))
print("go_ms = %.4f" % (go * 1e3))
print("gm_stage_ms = %.3f" % (gm_stage * 1e3))
print("go_stage_ms = %.4f" % (go_stage * 1e3))
print("source_v = %.4f" % source_v)
print("id_startup_ma = %.3f" % (2 * id_stage * 1e3))
print("gm_ratio_bare = %.3f" % gm_ratio_bare)
print("gm_ratio = %.3f" % gm_ratio)
print("cgs_finger_ff = %.4f" % (cgs * 1e15))
print("cdb_finger_ff = %.4f" % (cdb * 1e15))
print("cgd_finger_ff = %.4f" % (cgd * 1e15))
print("pair_ff = %.2f" % (pair_cap * 1e15))
print("buffer_ff = %.2f" % (buffer_cap * 1e15))
print("c_left_ff = %.2f" % (c_left * 1e15))
print("coupler_ff = %.1f" % (coupler_cap * 1e15))
print("varactor_low_ff = %.1f" % (branch_at(VTUNE_LOW) * 1e15))
print("varactor_search_ff = %.1f" % (branch_at(vsearch) * 1e15))
print("varactor_high_ff = %.1f" % (branch_at(VTUNE_HIGH) * 1e15))
print("tune_up_mhz = %.1f" % (up / 1e6))
print("tune_down_mhz = %.1f" % (down / 1e6))
print("vsearch_v = %.3f" % vsearch)
print("vsearch_balanced_v = %.2f" % best)
