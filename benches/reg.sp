* reg.sp    Regulator loop gain and supply rejection with the VCO as load

* ==============================================================================
* Stimulus
* ==============================================================================

vdd     vdd     0       {vdd}
vdd_ac  vdd_ac  0       {vdd}   ac 1
vref    ref_src 0       {vref}
ven     en      0       {vdd}
ven_ac  en_ac   vdd_ac  0
vtune   tune    0       0.55
vhi     hi      0       {vdd}
vlo     lo      0       0

* The DC-point case holds the pair's gates at the rail start value. The other
* case lowers vbias until the core draws the oscillating mean current of
* 2.5 mA, as the amplitude loop does at 0.4 V swing.
vbias_d bias_d  0       {vref}
vbias_m bias_m  0       0.6

* ==============================================================================
* VCO load
* ==============================================================================

.subckt vco_load ct vbias tune hi lo
x_ind   tank_p  tank_n  ct      tank_inductor
x_core  tank_p  tank_n  vbias   tune    hi      lo      lo      lo      hi
+       hi      0       vco_core
.ends vco_load

* ==============================================================================
* Loop broken at the error-amplifier input
* ==============================================================================

* 1 GH carries the DC point, 1 F injects the test signal. The sense input is
* a MOS gate, so the break does not load the loop.
r_ref_d ref_src ref_d   1k
x_reg_d vdd     0       en      ref_d    vreg_d  sense_d regulator_core
l_brk_d vreg_d  sense_d 1e9
c_brk_d sense_d inj_d   1
v_inj_d inj_d   0       0       ac 1
v_sen_d vreg_d  ct_d    0
x_ld_d  ct_d    bias_d  tune    hi      lo      vco_load

r_ref_m ref_src ref_m   1k
x_reg_m vdd     0       en      ref_m    vreg_m  sense_m regulator_core
l_brk_m vreg_m  sense_m 1e9
c_brk_m sense_m inj_m   1
v_inj_m inj_m   0       0       ac 1
v_sen_m vreg_m  ct_m    0
x_ld_m  ct_m    bias_m  tune    hi      lo      vco_load

* ==============================================================================
* Closed loop, supply rejection
* ==============================================================================

r_ref_dp ref_src ref_dp 1k
x_reg_dp vdd_ac 0       en_ac   ref_dp    vreg_dp regulator
v_sen_dp vreg_dp ct_dp  0
x_ld_dp ct_dp   bias_d  tune    hi      lo      vco_load

r_ref_mp ref_src ref_mp 1k
x_reg_mp vdd_ac 0       en_ac   ref_mp    vreg_mp regulator
v_sen_mp vreg_mp ct_mp  0
x_ld_mp ct_mp   bias_m  tune    hi      lo      vco_load

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Load cases
* ------------------------------------------------------------------------------

op
print i(v_sen_dp) v(vreg_dp)
dc vbias_m 0.3 0.8 0.002
meas dc vbias_mean find v(bias_m) when i(v_sen_mp)=2.5m
alter vbias_m dc = $&vbias_mean
op
print i(v_sen_mp) v(vreg_mp)

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

ac dec 40 10k 20g
let gain_d = -v(vreg_d)/v(sense_d)
let gain_m = -v(vreg_m)/v(sense_m)
let mag_d = db(gain_d)
let mag_m = db(gain_m)
let phase_d = 180/pi*cph(gain_d)
let phase_m = 180/pi*cph(gain_m)
meas ac ugf_d when mag_d=0 fall=1
meas ac ugf_m when mag_m=0 fall=1
meas ac phase_ugf_d find phase_d at=ugf_d
meas ac phase_ugf_m find phase_m at=ugf_m
meas ac gain_low_d find mag_d at=10k
meas ac gain_low_m find mag_m at=10k
let margin_d = 180 + phase_ugf_d
let margin_m = 180 + phase_ugf_m
print margin_d margin_m

let pm_deg = margin_d
let ugf_mhz = ugf_d/1e6
if margin_m < margin_d
  let pm_deg = margin_m
  let ugf_mhz = ugf_m/1e6
end
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* ------------------------------------------------------------------------------
* Supply rejection
* ------------------------------------------------------------------------------

* The mean-current case is the state after the search, the DC point only
* lasts through start-up
meas ac psrr_dc_point_db find vdb(vreg_dp) at=1e6
meas ac psrr_1mhz_db find vdb(vreg_mp) at=1e6
.endc
.end
