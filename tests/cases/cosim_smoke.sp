* lo_search cosimulation smoke test
* ==============================================================================
* cosim_smoke.sp    lo_search in d_cosim, one code bit cleared
* ==============================================================================

* ------------------------------------------------------------------------------
* Logic and bridges
* ------------------------------------------------------------------------------

* The model path is relative to the project root, where ngspice is started
.model lo_search_model d_cosim simulation="ivlng" delay=50p
+ sim_args=["build/rtl/lo_search_cosim.vvp"]

* Equal thresholds give no unknown state between 0 and 1
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+ input_load=1e-15 t_rise=50p t_fall=50p

alogic [div16_d ref_clk_d en_d] [fail_d done_d count_en_d code2_d code1_d code0_d]
+ lo_search_model

ain  [div16 ref_clk en] [div16_d ref_clk_d en_d] to_logic
aout [fail_d done_d count_en_d code2_d code1_d code0_d]
+    [fail done count_en code2 code1 code0] to_analog

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 40 MHz reference. div16 runs at 5.0 GHz / 16 (31 counts, kept) through the
* windows of the first two steps, and at 4.64 GHz / 16 (29 counts, cleared)
* from 600 ns, so the last window clears bit 0 and the code is 110. A code
* read in reversed bit order gives 011.
ven    en      0  pulse(0 1.2 10n   50p 50p 1      2)
vref   ref_clk 0  pulse(0 1.2 3n    50p 50p 12.45n 25n)
vfast  fast    0  pulse(0 1.2 0.7n  50p 50p 1.55n  3.2n)
vslow  slow    0  pulse(0 1.2 0.7n  50p 50p 1.674n 3.448n)
bdiv16 div16   0  v = time < 600n ? v(fast) : v(slow)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save en done fail count_en code2 code1 code0
tran 20p 900n

meas tran reset2_v find v(code2)    at=5n
meas tran reset1_v find v(code1)    at=5n
meas tran reset0_v find v(code0)    at=5n
meas tran code2_v  find v(code2)    at=890n
meas tran code1_v  find v(code1)    at=890n
meas tran code0_v  find v(code0)    at=890n
meas tran done_v   find v(done)     at=890n
meas tran fail_v   find v(fail)     at=890n
meas tran enable_v find v(count_en) at=890n
meas tran done_at  when v(done)=0.6 rise=1

* Note that > is a redirection in .control, so comparisons use gt
let reset_code = 4 * (reset2_v gt 0.6) + 2 * (reset1_v gt 0.6) + (reset0_v gt 0.6)
let final_code = 4 * (code2_v gt 0.6) + 2 * (code1_v gt 0.6) + (code0_v gt 0.6)
let done_flag  = done_v gt 0.6
let fail_flag  = fail_v gt 0.6
let count_flag = enable_v gt 0.6
let done_ns    = (done_at - 10n) * 1e9
echo "reset_code = $&reset_code"
echo "code = $&final_code"
echo "count_en = $&count_flag"
echo "done = $&done_flag"
echo "fail = $&fail_flag"
echo "done_ns = $&done_ns"
.endc

.end
