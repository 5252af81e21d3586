* SEQUENCER
vclock clk 0 pulse(0 {vdd} {start + 1.25n} 50p 50p 1.2n 2.5n)
vreset rst_n 0 pwl(0 0 {start + 10n} 0 {start + 10.05n} {vdd})
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=200p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
abridge_in [clk rst_n run done] [clk_q rst_n_q run_q done_q] to_digital
asequencer [clk_q rst_n_q run_q done_q] [phi1_q strobe_q preset_q ramp_q pd_q ready_q late_q] sequencer_vvp
abridge_out [phi1_q strobe_q preset_q ramp_q pd_q ready_q late_q] [phi1_d strobe_d preset_d ramp_d pd_d ready_d late_d] to_analog
rready ready_d 0 100k
rlate late_d 0 100k

