* ==============================================================================
* vco_buffer.spice    Self-biased inverter buffer, AC-coupled
* ==============================================================================

.subckt vco_buffer in out vdd vss

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------

* The NMOS gate sits on the tank at its 0.8 V DC level, and only the PMOS is
* AC-coupled and self-biased. A fully AC-coupled inverter at its trip point has
* too little overdrive at ss and 1.08 V to gain at 5 GHz.
xmn1    mid    in     vss    vss    sg13_lv_nmos w=1.5u l=0.13u ng=1
xcc1    in     pgate  cap_cmim w=6.32u l=6.32u
xmp1    mid    pgate  vdd    vdd    sg13_lv_pmos w=6u   l=0.13u ng=2
xrf1    mid    pgate  vss    rppd   w=0.5u l=38u

* xmn1   1.5 um keeps the tank load low and carries about 140 uA at tt
* xcc1   60 fF, so the PMOS gate sees 85% of the tank swing
* xmp1   6 um puts mid near 0.45 V DC at tt, below the next trip point
* xrf1   20 kohm, high-pass corner far below 4.8 GHz

* ------------------------------------------------------------------------------
* Restoring chain
* ------------------------------------------------------------------------------

* second stage AC-coupled and self-biased at its own trip point, so the
* clock duty does not follow the DC level of mid
xcc2    mid    gate2  cap_cmim w=6.32u l=6.32u
xmn2    mid2   gate2  vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xmp2    mid2   gate2  vdd    vdd    sg13_lv_pmos w=4u   l=0.13u ng=1
xrf2    mid2   gate2  vss    rppd   w=0.5u l=38u

xmn3    mid3   mid2   vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xmp3    mid3   mid2   vdd    vdd    sg13_lv_pmos w=4u   l=0.13u ng=1

* output stage, fan-out two into about 25 fF of latch clock load
xmn4    out    mid3   vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xmp4    out    mid3   vdd    vdd    sg13_lv_pmos w=8u   l=0.13u ng=2

.ends vco_buffer
