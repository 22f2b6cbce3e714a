* ==============================================================================
* vco_core.spice    Cross-coupled NMOS pair, varactors and 3-bit bank
* ==============================================================================

.subckt vco_core tank_p tank_n vbias vtune code2 code1 code0 codeb2 codeb1
+ codeb0 vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* 28 fingers of 2u: degenerated Gm/(2/RP+go) = 2.1 at tt and 1.9 at ss_hot
* with gates and drains at 0.8 V, 4.3 mA at tt before the amplitude loop acts
xm_p    tank_p  gate_p  src_p vss sg13_lv_nmos w=56u l=0.13u ng=28
xm_n    tank_n  gate_n  src_n vss sg13_lv_nmos w=56u l=0.13u ng=28

* 56 ohm per side makes the pair's large-signal Gm fall as the swing grows,
* so the amplitude loop can hold 0.4 V. An undegenerated pair has a hard
* onset and holds no swing below about 0.68 V, and less degeneration (36 ohm
* with 42 fingers) moves that fold only to 0.45 V.
xrs_p   src_p   vss     vss rppd w=10u l=1.9u
xrs_n   src_n   vss     vss rppd w=10u l=1.9u

* 300 fF against about 100 fF of gate load keeps three quarters of the swing
xcg_p   tank_n  gate_p  cap_cmim w=14.1u l=14.1u
xcg_n   tank_p  gate_n  cap_cmim w=14.1u l=14.1u

* 7.5 kohm: 3 ns with the coupling cap, so a vbias move reaches the gates
* before the envelope has followed a bank or vtune step far
xrg_p   gate_p  vbias   vss rppd w=0.5u l=14u
xrg_n   gate_n  vbias   vss rppd w=0.5u l=14u

* ------------------------------------------------------------------------------
* Varactor pair
* ------------------------------------------------------------------------------

* Channel side held at vss through rppd, so vreg does not move the C-V.
* The 2 pF couplers scale 145..720 fF of device C to about 135..530 fF.
* 5 kohm puts the channel node's corner near 12 MHz, so vreg ripple at 1 MHz
* does not reach the C-V, for about 3% more tank loss than 20 kohm.
xcv_p   tank_p  var_p   cap_cmim w=36.5u l=36.5u
xcv_n   tank_n  var_n   cap_cmim w=36.5u l=36.5u
xmv_p   var_p   vtune   var_p vss sg13_lv_nmos w=120u l=0.4u ng=48
xmv_n   var_n   vtune   var_n vss sg13_lv_nmos w=120u l=0.4u ng=48
xrv_p   var_p   vss     vss rppd w=0.5u l=9.5u
xrv_n   var_n   vss     vss rppd w=0.5u l=9.5u

* ------------------------------------------------------------------------------
* Binary bank
* ------------------------------------------------------------------------------

* Unit: 35 fF MIM each side, 11u switch for branch Q of about 30 at ss.
* Bottom plates go to codeb through rppd, so an off switch has its
* junctions reverse biased at vdd and an on switch sees full gate drive.
* A switch turns on with its plates still at vreg and passes a state of
* 18% more tank loss until they discharge. 10 kohm halves that time and
* evens the loss per code, for 3 to 6% more loss at every code.
xcb0a_p tank_p  b0a_p   cap_cmim w=4.8u l=4.8u
xcb0a_n tank_n  b0a_n   cap_cmim w=4.8u l=4.8u
xsb0a   b0a_p   code0   b0a_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb0a_p b0a_p   codeb0  vss rppd w=0.5u l=19u
xrb0a_n b0a_n   codeb0  vss rppd w=0.5u l=19u

xcb1a_p tank_p  b1a_p   cap_cmim w=4.8u l=4.8u
xcb1a_n tank_n  b1a_n   cap_cmim w=4.8u l=4.8u
xsb1a   b1a_p   code1   b1a_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb1a_p b1a_p   codeb1  vss rppd w=0.5u l=19u
xrb1a_n b1a_n   codeb1  vss rppd w=0.5u l=19u
xcb1b_p tank_p  b1b_p   cap_cmim w=4.8u l=4.8u
xcb1b_n tank_n  b1b_n   cap_cmim w=4.8u l=4.8u
xsb1b   b1b_p   code1   b1b_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb1b_p b1b_p   codeb1  vss rppd w=0.5u l=19u
xrb1b_n b1b_n   codeb1  vss rppd w=0.5u l=19u

xcb2a_p tank_p  b2a_p   cap_cmim w=4.8u l=4.8u
xcb2a_n tank_n  b2a_n   cap_cmim w=4.8u l=4.8u
xsb2a   b2a_p   code2   b2a_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb2a_p b2a_p   codeb2  vss rppd w=0.5u l=19u
xrb2a_n b2a_n   codeb2  vss rppd w=0.5u l=19u
xcb2b_p tank_p  b2b_p   cap_cmim w=4.8u l=4.8u
xcb2b_n tank_n  b2b_n   cap_cmim w=4.8u l=4.8u
xsb2b   b2b_p   code2   b2b_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb2b_p b2b_p   codeb2  vss rppd w=0.5u l=19u
xrb2b_n b2b_n   codeb2  vss rppd w=0.5u l=19u
xcb2c_p tank_p  b2c_p   cap_cmim w=4.8u l=4.8u
xcb2c_n tank_n  b2c_n   cap_cmim w=4.8u l=4.8u
xsb2c   b2c_p   code2   b2c_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb2c_p b2c_p   codeb2  vss rppd w=0.5u l=19u
xrb2c_n b2c_n   codeb2  vss rppd w=0.5u l=19u
xcb2d_p tank_p  b2d_p   cap_cmim w=4.8u l=4.8u
xcb2d_n tank_n  b2d_n   cap_cmim w=4.8u l=4.8u
xsb2d   b2d_p   code2   b2d_n vss sg13_lv_nmos w=11u l=0.13u ng=4
xrb2d_p b2d_p   codeb2  vss rppd w=0.5u l=19u
xrb2d_n b2d_n   codeb2  vss rppd w=0.5u l=19u

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

xcf_p   tank_p  vss     cap_cmim w=14.3u l=14.3u
xcf_n   tank_n  vss     cap_cmim w=14.3u l=14.3u

.ends vco_core
