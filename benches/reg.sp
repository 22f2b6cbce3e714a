* reg: regulator stability with the VCO as load

* ==============================================================================
* reg.sp    Regulator phase margin, rejection and dropout
* ==============================================================================

* ==============================================================================
* Stimulus
* ==============================================================================

vdd     vdd     0       {vdd}
vdd_ac  vdd_ac  0       {vdd}   ac 1
vref    ref_src 0       {vref}
ven     en_src  0       {vdd}
ren     en_src  en      50
voff    off     0       0
vtune   tune_src 0      0.55
vhi     hi      0       {vdd}
vlo     lo      0       0

* The pair's gate bias sets the load, and every case moves both sources.
* Each loop has its own bias and control pins, because the AC test signal
* of the broken loop would otherwise reach the closed one through them.
vbias_o bias_o_src 0    0.3
rbias_o bias_o_src bias_o 1k
rtune_o tune_src tune_o 1k
vbias_c bias_c_src 0    0.3
rbias_c bias_c_src bias_c 1k
rtune_c tune_src tune_c 1k

* ==============================================================================
* VCO load
* ==============================================================================

* Pair, varactors, bank at code 4, tank inductor, both buffers with the
* divider's clock load, and the estimated tank and rail wires
.subckt vco_load ct vbias tune hi lo vdd
x_ind   tank_p  tank_n  ct      tank_inductor
x_core  tank_p  tank_n  vbias   tune    hi      lo      lo      lo      hi
+       hi      0       vco_core
x_buf_p tank_p  clk_p   vdd     0       vco_buffer
x_buf_n tank_n  clk_n   vdd     0       vco_buffer
xc_clk_p clk_p  0       cap_cmim w=4.1u l=4.1u
xc_clk_n clk_n  0       cap_cmim w=4.1u l=4.1u
cw_tp   tank_p  0       50f
cw_tn   tank_n  0       50f
cw_vreg ct      0       30f
.ends vco_load

* ==============================================================================
* Loop broken at the error-amplifier input
* ==============================================================================

* 1 GH carries the DC point, 1 F injects the test signal. The sense input is
* a MOS gate, so the break does not load the loop.
r_ref_o ref_src ref_o   1k
x_reg_o vdd     0       en      ref_o   vreg_o  sense_o regulator_core
l_brk_o vreg_o  sense_o 1e9
c_brk_o sense_o inj_o   1
v_inj_o inj_o   0       0       ac 1
v_sen_o vreg_o  ct_o    0
x_ld_o  ct_o    bias_o  tune_o  hi      lo      vdd     vco_load

* ==============================================================================
* Closed loop, supply rejection and dropout
* ==============================================================================

r_ref_c ref_src ref_c   1k
x_reg_c vdd_ac  0       en      ref_c   vreg_c  regulator
v_sen_c vreg_c  ct_c    0
x_ld_c  ct_c    bias_c  tune_c  hi      lo      vdd     vco_load

* ==============================================================================
* Disabled, reference load
* ==============================================================================

v_ref_d ref_src ref_d   0
x_reg_d vdd     0       off     ref_d   vreg_d  regulator
r_ld_d  vreg_d  0       10k

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Load cases
* ------------------------------------------------------------------------------

* Cases by load current, from a nearly idle pair up to the start-up peak,
* each turned into vbias on the closed loop. The output pole crosses the
* gate pole at a few tens of uA, so that decade is stepped finely. The
* start-up peak needs vbias above vref at the slow corners.
dc vbias_c 0 1.3 0.005
set cases = ( 0.3 0.5 )
foreach target 2u 4u 7u 10u 14u 20u 28u 40u 56u 80u 110u 160u 220u 320u 450u 630u 900u 1.3m 1.8m 2.5m 3.4m 4.4m
  meas dc vbias_case find v(bias_c) when i(v_sen_c)=$target
  set cases = ( $cases "$&vbias_case" )
end
meas dc vbias_mean find v(bias_c) when i(v_sen_c)=2.5m
meas dc vbias_peak find v(bias_c) when i(v_sen_c)=4.4m
set vb_mean = "$&vbias_mean"
set vb_peak = "$&vbias_peak"
destroy all

op
let iref_off_ua = -i(v_ref_d)*1e6
echo "iref_off_ua = $&iref_off_ua"
destroy all

* ------------------------------------------------------------------------------
* Loop gain and rejection per case
* ------------------------------------------------------------------------------

set pm_least = 360
set case_least = 0
set vb_least = 0
foreach vb $cases
  alter vbias_o dc = $vb
  alter vbias_c dc = $vb
  op
  let load_ma = i(v_sen_o)*1e3
  let vreg_v = v(vreg_c)
  let error_mv = (v(vreg_c) - v(ref_c))*1e3
  let iq_ua = (-i(vdd_ac) - i(v_sen_c))*1e6
  set load = "$&load_ma"
  set rail = "$&vreg_v"
  set quiescent = "$&iq_ua"
  set error = "$&error_mv"
  destroy all

  ac dec 25 1k 10g
  let gain = -v(vreg_o)/v(sense_o)
  let mag = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=ugf
  meas ac rejection find vdb(vreg_c) at=1e6
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "case vbias $vb load $load mA vreg $rail V pm $&pm deg ugf $&ugf_mhz MHz rejection $&rejection dB iq $quiescent uA"
  if $&pm < $pm_least
    set pm_least = "$&pm"
    set case_least = "$load"
    set vb_least = "$vb"
  end
  if $vb = $vb_mean
    set psrr_mean = "$&rejection"
    set iq_mean = "$quiescent"
  end
  if $vb = $vb_peak
    set vreg_peak = "$rail"
    set error_peak = "$error"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "pm_deg = $pm_least"
echo "pm_load_ma = $case_least"
echo "pm_vbias_v = $vb_least"
echo "psrr_1mhz_db = $psrr_mean"
echo "iq_ua = $iq_mean"
echo "vreg_full_v = $vreg_peak"
echo "vreg_error_full_mv = $error_peak"
.endc
.end
