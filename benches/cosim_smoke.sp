Sequencer co-simulation smoke test

.param vdd=1.2

* SOURCES
vclk clk 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vrun run 0 pwl(0 0 20n 0 20.05n {vdd} 330n {vdd} 330.05n 0)
vdone done 0 pwl(0 {vdd} 230n {vdd} 230.05n 0)

* SEQUENCER
* ngspice lowercases the path in sim_args, so the compiled design is linked
* into the run folder under a lowercase name before the run.
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=200p
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

abridge_in [clk rst_n run done] [clk_q rst_n_q run_q done_q] sequencer_in
asequencer [clk_q rst_n_q run_q done_q] [phi1_q strobe_q preset_q ramp_q pd_q ready_q late_q] sequencer_vvp
abridge_out [phi1_q strobe_q preset_q ramp_q pd_q ready_q late_q] [phi1_d strobe_d preset_d ramp_d pd_d ready_d late_d] sequencer_out

* LOADS
rphi1 phi1_d 0 100k
cphi1 phi1_d 0 20f
rstrobe strobe_d 0 100k
cstrobe strobe_d 0 20f
rpreset preset_d 0 100k
cpreset preset_d 0 20f
rramp ramp_d 0 100k
cramp ramp_d 0 20f
rpd pd_d 0 100k
cpd pd_d 0 20f
rready ready_d 0 100k
cready ready_d 0 20f
rlate late_d 0 100k
clate late_d 0 20f

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/sequencer_cosim.vvp" sequencer_cosim.vvp
tran 5p 420n
let half = 0.6
meas tran t_wake when v(pd_d)=half fall=1
meas tran t_first when v(phi1_d)=half rise=1
meas tran t_ready when v(ready_d)=half rise=1
meas tran t_phi1 trig v(phi1_d) val=half rise=2 targ v(phi1_d) val=half fall=2
meas tran t_strobe trig v(strobe_d) val=half rise=2 targ v(strobe_d) val=half fall=2
meas tran t_strobe_start trig v(phi1_d) val=half rise=2 targ v(strobe_d) val=half rise=2
meas tran t_preset trig v(preset_d) val=half rise=2 targ v(preset_d) val=half fall=2
meas tran t_ramp trig v(ramp_d) val=half rise=2 targ v(ramp_d) val=half fall=2
meas tran t_conversion trig v(phi1_d) val=half rise=2 targ v(phi1_d) val=half rise=3
meas tran t_late when v(late_d)=half rise=1
meas tran t_sleep when v(pd_d)=half rise=2
let phases = v(phi1_d) + v(strobe_d) + v(preset_d) + v(ramp_d)
meas tran phases_asleep max phases from=380n to=420n
let phi1_high_ns = t_phi1 * 1e9
let strobe_high_ns = t_strobe * 1e9
let strobe_after_phi1_ns = t_strobe_start * 1e9
let preset_high_ns = t_preset * 1e9
let ramp_high_ns = t_ramp * 1e9
let conversion_ns = t_conversion * 1e9
let first_phi1_ticks = (t_first - t_wake) / 2.5e-9
let ready_ticks = (t_ready - t_wake) / 2.5e-9
let late_ns = t_late * 1e9
let sleep_ns = t_sleep * 1e9
print phi1_high_ns strobe_high_ns strobe_after_phi1_ns preset_high_ns ramp_high_ns conversion_ns
print first_phi1_ticks ready_ticks late_ns sleep_ns phases_asleep
.endc

.end
