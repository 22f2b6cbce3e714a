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

* vref/2 biases the detector gates. The replica sits at vref, so the loop
* settles where the single-ended peak equals vref/2.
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
xm_dl   peak    nbias   vss     vss     sg13_lv_nmos w=1u   l=2u    ng=1
* 200 fF droops 10 mV/ns at 2 uA, fast against the loop
xc_hold peak    vss     cap_cmim w=11.5u l=11.5u

* The detector conducts in short pulses at the peaks, so its Vgs there is
* above the DC Vgs of equal devices. One device of half the detector's width
* takes up part of that offset (0.45 V peak at tt, against 0.48 V with two).
* A quarter width lowers the set point onto the fold of the pair.
xm_r1   vdd     vref    replica vss     sg13_lv_nmos w=2u   l=0.13u ng=1
xm_rl   replica nbias   vss     vss     sg13_lv_nmos w=1u   l=2u    ng=1

* ------------------------------------------------------------------------------
* Error transconductor
* ------------------------------------------------------------------------------

* Below the set swing the replica side carries nothing, so vbias rests at vreg
xm_tail ea_tail pbias   vdd     vdd     sg13_lv_pmos w=4u   l=1u    ng=2
xm_ea   vss     peak    ea_tail vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2
xm_eb   pull    replica ea_tail vdd     sg13_lv_pmos w=8u   l=0.5u  ng=2
xm_md   pull    pull    vss     vss     sg13_lv_nmos w=2u   l=1u    ng=1
xm_mo   vbias   pull    vss     vss     sg13_lv_nmos w=2u   l=1u    ng=1

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------

* 50 kohm turns the 8 uA tail into 0.4 V of range below vreg. The capacitor
* goes to vreg, so vbias follows the rail ramp at start-up.
* 3 pF puts the loop crossover near 10 MHz, below the pole of the pair's
* gate coupling at about 25 MHz. With 1 pF the envelope overshot a vref
* step by 43%.
xr_vb   vreg    vbias   vss     rppd    w=0.5u l=96u
xc_vb   vreg    vbias   cap_cmim w=44.7u l=44.7u

.ends amp_loop
