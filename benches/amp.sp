* amp.sp    Amplitude loop step response on the running VCO

* ==============================================================================
* Stimulus
* ==============================================================================

* The step comes once the regulator and the loop have settled at every
* corner. At ss_hot vreg is still 10 mV low at 300 ns and the envelope
* still falls.
.param tstep = 450n
.param tstop = 650n
.param t_kick_end = 156n
.csparam tstop = {tstop}
.csparam t_kick_end = {t_kick_end}

vdd     vdd     0       {vdd}
ven     en_src  0       pwl(0 0 5n 0 6n {vdd})
ren     en_src  en      1k

* The regulator keeps its own 0.8 V, so only the amplitude set point moves
vref_r  rref_src 0      {vref}
rref_r  rref_src ref_reg 1k
vref_a  aref_src 0      pwl(0 {vref} {tstep} {vref} {tstep+2n} {1.05*vref})
rref_a  aref_src ref_amp 1k

vtune   tune_src 0      0.55
rtune   tune_src tune   1k
vhi     hi      0       {vdd}
vlo     lo      0       0
rc2     hi      code2   1k
rcb2    lo      codeb2  1k
rc1     lo      code1   1k
rcb1    hi      codeb1  1k
rc0     lo      code0   1k
rcb0    hi      codeb0  1k

* Seeded start-up noise, off 150 ns after en because each step is a breakpoint
ikick   tank_p  tank_n  dc 0 trrandom(2 40p 0 1.12u 0)

* ==============================================================================
* VCO
* ==============================================================================

x_reg   vdd     0       en      ref_reg vreg    regulator
* Loop supply through its own meter
vamp    vdd     vdd_amp 0
x_amp   vdd_amp 0       en      ref_amp vreg    tank_p  tank_n  vbias   tune
+       code2   code1   code0   amp_loop
x_ind   tank_p  tank_n  vreg    tank_inductor
x_core  tank_p  tank_n  vbias   tune    code2   code1   code0   codeb2  codeb1
+       codeb0  0       vco_core

* Buffer inputs
xc_bp   tank_p  0       cap_cmim w=4.47u l=4.47u
xc_bn   tank_n  0       cap_cmim w=4.47u l=4.47u

.control
set num_threads=1
save v(tank_p) v(tank_n) v(vreg) v(vbias) v(ref_amp) i(vdd) i(vamp)
stop when time > $&t_kick_end
tran 2p $&tstop 0 2p
delete all
alter ikick trrandom = [ 2 1 0 0 0 ]
resume
let vdiff = v(tank_p) - v(tank_n)
wrdata tank.txt vdiff v(ref_amp)
meas tran drain_peak_p max v(tank_p)
meas tran drain_peak_n max v(tank_n)
let drain_peak_v = max(drain_peak_p, drain_peak_n)
echo "drain_peak_v = $&drain_peak_v"
meas tran vreg_settled avg v(vreg) from=400n to=450n
meas tran vbias_settled avg v(vbias) from=400n to=450n
meas tran idd avg i(vdd) from=400n to=450n
let idd_ma = -1e3*idd
echo "idd_ma = $&idd_ma"
meas tran iamp avg i(vamp) from=400n to=450n
let amp_ua = 1e6*iamp
echo "amp_ua = $&amp_ua"
wrdata rail.txt v(vreg) v(vbias)
.endc
.end
