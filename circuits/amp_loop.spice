* ==============================================================================
* amp_loop.spice    Tank amplitude loop driving the pair's gate bias
* ==============================================================================

.subckt amp_loop vdd vss en vref vreg tank_p tank_n vbias vtune bank2 bank1
+ bank0

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------

xm_enp  enb     en      vdd     vdd     sg13_lv_pmos w=1u   l=0.13u ng=1
xm_enn  enb     en      vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1

* 200 kohm from vref sets about 2 uA, so vref sees little load
xm_bsw  bias_top enb    vref    vdd     sg13_lv_pmos w=1u   l=0.13u ng=1
xr_bias bias_top nbias  vss     rppd    w=0.5u l=380u
xm_bd   nbias   nbias   vss     vss     sg13_lv_nmos w=1u   l=2u    ng=1
xm_boff nbias   enb     vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1

xm_pb   pbias   nbias   vss     vss     sg13_lv_nmos w=4u   l=2u    ng=2
xm_pd   pbias   pbias   vdd     vdd     sg13_lv_pmos w=4u   l=1u    ng=2

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------

* two 100k give vref/2 for the detector gates
xr_div1 vref    half    vss     rppd    w=0.5u l=190u
xr_div2 half    vss     vss     rppd    w=0.5u l=190u

* ------------------------------------------------------------------------------
* Peak detector and replica
* ------------------------------------------------------------------------------

* 100 fF into about 3 fF of gate keeps 97% of the swing. 100 kohm and 100 fF
* give 10 ns, long against the 0.2 ns period.
xc_dp   tank_p  det_p   cap_cmim w=8.2u l=8.2u
xc_dn   tank_n  det_n   cap_cmim w=8.2u l=8.2u
xr_dp   det_p   half    vss     rppd    w=0.5u l=190u
xr_dn   det_n   half    vss     rppd    w=0.5u l=190u

xm_dp   vdd     det_p   peak    vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_dn   vdd     det_n   peak    vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_dl   peak    nbias   vss     vss     sg13_lv_nmos w=4u   l=2u    ng=1
* 200 fF droops 40 mV/ns at 8 uA, so a dip reaches the loop within 2 ns
xc_hold peak    vss     cap_cmim w=11.5u l=11.5u

* The replica gate gets the same 10 ns lag as the detector gates. Without it
* a vref step reaches the replica first and briefly doubles the error.
xr_rg   vref    rgate   vss     rppd    w=0.5u l=190u
xc_rg   rgate   vss     cap_cmim w=8.2u l=8.2u

* The detector conducts in short pulses at the peaks, so its Vgs there is
* above the DC Vgs of equal devices. A replica of 0.4 times one detector's width
* takes up part of that offset and sets 0.37 to 0.45 V peak over the corners.
xm_r1   vdd     rgate   replica vss     sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_rl   replica nbias   vss     vss     sg13_lv_nmos w=4u   l=2u    ng=1

* ------------------------------------------------------------------------------
* Error transconductor
* ------------------------------------------------------------------------------

* Split 8 uA tails with 25 kohm between the sources give about 50 uS. Twice
* that overshoots a vref step by 37% at ff_cold, where the pair is steepest.
xm_ta   tail_a  pbias   vdd     vdd     sg13_lv_pmos w=4u   l=1u    ng=1
xm_tb   tail_b  pbias   vdd     vdd     sg13_lv_pmos w=4u   l=1u    ng=1
xr_deg  tail_a  tail_b  vss     rppd    w=0.5u l=48u
xm_ea   push_d  peak    tail_a  vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2
xm_eb   pull    replica tail_b  vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2

* Long mirrors keep the systematic offset to a few mV
xm_md   pull    pull    hold_m  vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_mo   vbias   pull    hold_o  vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_nd   push_d  push_d  hold_d  vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_no   push_m  push_d  hold_n  vss     sg13_lv_nmos w=2u   l=2u    ng=1

* Both mirrors conduct only once vreg is up, so vbias holds its precharge
* through the rail ramp. Otherwise the detector, seeing no swing, winds
* vbias up by 0.15 V, or the pull side alone drags it down while the push
* side is starved. Every mirror device has its own switch, because a switch
* on one side only degenerates it and moved the set point with vreg.
xm_hm   hold_m  vreg    vss     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_ho   hold_o  vreg    vss     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_hd   hold_d  vreg    vss     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_hn   hold_n  vreg    vss     vss     sg13_lv_nmos w=2u   l=0.13u ng=1

* The push mirror must run from vdd. From vreg it has only 0.1 V left at
* ss_cold, and its drain junction clamps the precharge while vreg is low.
xm_pmd  push_m  push_m  vdd     vdd     sg13_lv_pmos w=4u   l=2u    ng=2
xm_pmo  vbias   push_m  vdd     vdd     sg13_lv_pmos w=4u   l=2u    ng=2

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------

* vbias is precharged to vref while en is low. A PMOS switch alone barely
* conducts while vref is still low after power-up, so an NMOS beside it
* carries the first part of the charge. 8 um each keep the switches well
* below the vref pin's 1 kohm at ss, so 4.4 pF charge within 35 ns. The capacitor goes to vss, because
* tied to vreg it drags vbias up with the rail ramp.
xm_pre  vbias   en      vref    vdd     sg13_lv_pmos w=8u   l=0.13u ng=2
xm_pren vbias   enb     vref    vss     sg13_lv_nmos w=8u   l=0.13u ng=2
xc_vb   vbias   vss     cap_cmim w=36.5u l=36.5u

* enb falls when en rises and takes about 0.2 vdd off the precharge, so the
* pair starts near its settled bias (0.58 V at ff_cold, 0.70 V at ss_cold).
* From vref alone the swing overshot to 0.54 V at ff_cold. The step grows
* with vdd, as the settled bias falls with it over the corners.
xc_kick enb     vbias   cap_cmim w=23.8u l=23.8u

* ------------------------------------------------------------------------------
* vtune feedforward
* ------------------------------------------------------------------------------

* A higher vtune adds varactor capacitance, lowers the frequency and so the
* inductor's parallel resistance, about 30% over the control range. 500 fF
* moves vbias by about 0.12 of every vtune move at once, and the integrator
* trims the rest. The loss follows the varactor's C-V curve, which is
* steepest near vsearch, so a linear feedforward lags it on the way up.
xc_ff   vtune   vbias   cap_cmim w=18.2u l=18.2u

* ------------------------------------------------------------------------------
* Bank feedforward
* ------------------------------------------------------------------------------

* A bank switch changes the tank loss within one cycle, faster than any
* loop behind the gate network. Each unit switched in adds about 1.5% at
* vsearch, so the bit lines step vbias by about 10 mV a unit at once, and
* the integrator keeps the step.
xc_fb0  bank0   vbias   cap_cmim w=4.5u  l=4.5u
xc_fb1  bank1   vbias   cap_cmim w=6.4u  l=6.4u
xc_fb2  bank2   vbias   cap_cmim w=9.0u  l=9.0u

.ends amp_loop
