* kick: tank noise current behind the start-up source of the benches
* ==============================================================================
* kick.sp    Short-circuit noise of the tank at the start-up bias
* ==============================================================================

* The tank is shorted through a 0 V sense source and read by a noiseless
* transresistance, so the Norton noise of pair, inductor, varactors and bank
* comes out alone. A seeded random current with step dt and deviation
* sigma has a one-sided density of 2 sigma^2 dt below 1/dt.

xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 0
+       vco_core
vsense  tank_p tank_n 0
hsense  sense 0 vsense 1
rsense  sense 0 1meg

* start-up point: gates at vreg, code 100, vtune at vsearch
.include $ROOT/benches/design.param
vreg    vreg   0 0.8
vbias   vbias  0 0.8
vtune   vtune  0 {vsearch}
vbank2  bank2  0 {vdd}
vbank1  bank1  0 0
vbank0  bank0  0 0
vbankb2 bankb2 0 0
vbankb1 bankb1 0 {vdd}
vbankb0 bankb0 0 {vdd}
vdummy  dummy  0 dc 0 ac 1
rdummy  dummy  0 1k

.control
noise v(sense) vdummy lin 3 4.8e9 5e9
setplot noise1
let density = onoise_spectrum[1]^2
let sigma_ua = sqrt(density/(2*40e-12))*1e6
let density_a2hz = density
echo "density_a2hz = $&density_a2hz"
echo "sigma_ua = $&sigma_ua"
.endc
.end
