* ==============================================================================
* amp_loop.spice    Tank amplitude loop driving the pair's gate bias
* ==============================================================================

.subckt amp_loop vdd vss en vref vreg tank_p tank_n vbias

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

* 75k, 25k and 100k give vref/2 for the detector gates and 0.625 vref
* (0.5 V) for the vbias precharge
xr_div1 vref    tap     vss     rppd    w=0.5u l=142u
xr_div3 tap     half    vss     rppd    w=0.5u l=48u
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
xm_dl   peak    nbias   vss     vss     sg13_lv_nmos w=1u   l=2u    ng=1
* 200 fF droops 10 mV/ns at 2 uA, fast against the loop
xc_hold peak    vss     cap_cmim w=11.5u l=11.5u

* The replica gate gets the same 10 ns lag as the detector gates. Without it
* a vref step reaches the replica first and briefly doubles the error.
xr_rg   vref    rgate   vss     rppd    w=0.5u l=190u
xc_rg   rgate   vss     cap_cmim w=8.2u l=8.2u

* The detector conducts in short pulses at the peaks, so its Vgs there is
* above the DC Vgs of equal devices. A replica of 0.4 times one detector's
* width takes up part of that offset and sets about 0.45 V peak.
xm_r1   vdd     rgate   replica vss     sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_rl   replica nbias   vss     vss     sg13_lv_nmos w=1u   l=2u    ng=1

* ------------------------------------------------------------------------------
* Error transconductor
* ------------------------------------------------------------------------------

* Split 2 uA tails with 50 kohm between the sources give about 24 uS, so
* the crossover stays well below the 25 MHz pole of the pair's gate coupling
xm_ta   tail_a  pbias   vdd     vdd     sg13_lv_pmos w=1u   l=1u    ng=1
xm_tb   tail_b  pbias   vdd     vdd     sg13_lv_pmos w=1u   l=1u    ng=1
xr_deg  tail_a  tail_b  vss     rppd    w=0.5u l=96u
xm_ea   push_d  peak    tail_a  vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2
xm_eb   pull    replica tail_b  vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2

* Long mirrors keep the systematic offset to a few mV
xm_md   pull    pull    vss     vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_mo   vbias   pull    vss     vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_nd   push_d  push_d  vss     vss     sg13_lv_nmos w=2u   l=2u    ng=1
xm_no   push_m  push_d  vss     vss     sg13_lv_nmos w=2u   l=2u    ng=1

* The push mirror must run from vdd. From vreg it has only 0.1 V left at
* ss_cold, and its drain junction clamps the precharge while vreg is low.
xm_pmd  push_m  push_m  vdd     vdd     sg13_lv_pmos w=4u   l=2u    ng=2
xm_pmo  vbias   push_m  vdd     vdd     sg13_lv_pmos w=4u   l=2u    ng=2

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------

* vbias is precharged to the divider tap while en is low, so the loop starts
* below its settled value (0.56 to 0.70 V over the corners) and never has
* to slew down through the fold. The capacitor goes to vss, because tied to
* vreg it drags vbias up with the rail ramp and winds the swing up to
* 0.58 V at ff_cold. 2 pF puts the crossover near 4 MHz.
xm_pre  vbias   enb     tap     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_vb   vbias   vss     cap_cmim w=36.5u l=36.5u

.ends amp_loop
