* ==============================================================================
* regulator.spice    0.8 V PMOS-pass regulator with soft start
* ==============================================================================

.subckt regulator_core vdd vss en vref vreg sense

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------

xm_enp  enb     en      vdd     vdd     sg13_lv_pmos w=1u   l=0.13u ng=1
xm_enn  enb     en      vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Fed from vref, not vdd, so supply ripple does not move the tail current.
* 166 kohm sets about 2 uA and drops only 2 mV across a 1 kohm reference.
xm_bsw  bias_top enb    vref    vdd     sg13_lv_pmos w=2u   l=0.13u ng=1
xr_bias bias_top nbias  vss     rppd w=0.5u l=320u
xm_bd   nbias   nbias   vss     vss     sg13_lv_nmos w=0.5u l=1u    ng=1
xm_boff nbias   enb     vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Soft start
* ------------------------------------------------------------------------------

* 20 kohm and 2 pF give 40 ns, so the rail reaches 90% about 100 ns after en.
* The switch opens the resistor while en is low, because the discharge
* device would otherwise draw 40 uA from vref.
xm_ssw  ss_top  enb     vref    vdd     sg13_lv_pmos w=2u   l=0.13u ng=1
xr_ss   ss_top  vref_ss vss     rppd    w=0.5u l=38u
xc_ss   vref_ss vss     cap_cmim w=36.5u l=36.5u
xm_ssd  vref_ss enb     vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* The sensed rail drives the diode side, so a rising rail lifts the pass gate
xm_in1  mirror  sense   tail    vss     sg13_lv_nmos w=8u   l=0.5u  ng=2   ; moderate inversion, low tail node
xm_in2  pgate   vref_ss tail    vss     sg13_lv_nmos w=8u   l=0.5u  ng=2
xm_ld1  mirror  mirror  vdd     vdd     sg13_lv_pmos w=16u  l=0.26u ng=4   ; small Vsg, input pair stays saturated at 1.08 V
xm_ld2  pgate   mirror  vdd     vdd     sg13_lv_pmos w=16u  l=0.26u ng=4
xm_tail tail    nbias   vss     vss     sg13_lv_nmos w=20u  l=1u    ng=10  ; 80 uA for 50-100 MHz UGF

* ------------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------------

* 960u keeps the gate above 0.45 V at 4.4 mA, ss_hot and 1.08 V, where the
* error amplifier output still has headroom above its tail node
xm_pass vreg    pgate   vdd     vdd     sg13_lv_pmos w=960u l=0.13u ng=96
xc_mil  pgate   mil     cap_cmim w=12.9u l=12.9u  ; 250 fF, with Cgd splits the gate pole
xr_mil  mil     vreg    vss     rppd    w=0.5u l=11.3u  ; 6 kohm, zero near 100 MHz

* Below about 0.5 mA the output pole drops under the gate pole and the
* Miller split no longer works. The damped bank's zero near 9 MHz restores
* the phase there. The undamped part shorts the damping resistor and moves
* that zero up, so it is only as large as the pair's 2f0 current needs.
xc_out  vreg    vss     cap_cmim w=40u   l=40u     ; 2.4 pF, 7 ohm at 2f0
xc_damp vreg    damp    cap_cmim w=108u  l=108u    ; 17.5 pF, total within 20 pF
xr_damp damp    vss     vss     rppd    w=2u   l=7.5u    ; 1 kohm

* ------------------------------------------------------------------------------
* Shutdown
* ------------------------------------------------------------------------------

xm_pgup pgate   en      vdd     vdd     sg13_lv_pmos w=2u   l=0.13u ng=1
xm_dis  vreg    enb     vss     vss     sg13_lv_nmos w=4u   l=0.13u ng=2   ; empties the rail capacitors

.ends regulator_core

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------

* The sense input is brought out on regulator_core so that the loop can be
* broken in a testbench. The cell ties it to the rail.
.subckt regulator vdd vss en vref vreg
x_core  vdd     vss     en      vref    vreg    vreg    regulator_core
.ends regulator
