* core: small-signal tank of the VCO core at code 100
* ==============================================================================
* core.sp    Resonance and tuning span of the core with its inductor
* ==============================================================================

.include $ROOT/circuits/tank_inductor.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* The pair is held off, so the AC run sees the passive tank
vtune_src vtune_s 0 0.1
rtune     vtune_s vtune 1k
vbias_src vbias_s 0 0
rbias     vbias_s vbias 1k
vreg      ct 0 {vref}
vhigh     high 0 {vdd}
vlow      low 0 0
rc2       high code2 1k
rc1       low  code1 1k
rc0       low  code0 1k
rcb2      low  codeb2 1k
rcb1      high codeb1 1k
rcb0      high codeb0 1k

* 1 A into tank_n, so v(tank_n) - v(tank_p) is the tank impedance
iac       tank_p tank_n dc 0 ac 1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xind  tank_p tank_n ct tank_inductor
xcore tank_p tank_n vbias vtune code2 code1 code0 codeb2 codeb1 codeb0 0 vco_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
foreach tune 0.1 1.0
  alter vtune_src dc = $tune
  ac lin 401 3g 7g
  let z = v(tank_n) - v(tank_p)
  let phase = cph(z)
  let zmag = mag(z)
  meas ac f_res when phase=0 fall=1
  meas ac rp find zmag at=$&f_res
  if $tune = 0.1
    set f_high = $&f_res
  else
    set f_low = $&f_res
    set rp_low = $&rp
  end
end

* the plots change with each run, so the results cross them as variables
let f_high_ghz = $f_high / 1e9
let f_low_ghz = $f_low / 1e9
let span_mhz = ($f_high - $f_low) / 1e6
echo "f_high_ghz = $&f_high_ghz"
echo "f_low_ghz = $&f_low_ghz"
echo "span_mhz = $&span_mhz"
echo "rp_ohm = $rp_low"
.endc

.end
