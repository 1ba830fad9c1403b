* FSM netlist with damaged lines

.subckt prs_fsm CLK OUTP OUTM SAMPLE SCMP SAD[6] SAD[5] SAD[4] SAD[3] SAD[2] SAD[1] SAD[0] SAC[6] SAC[5] SAC[4] SAC[3] SAC[2] SAC[1] SAC[0] RS[5] RS[4] RS[3] RS[2] RS[1] RS[0] CLKC B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0]
ainputs [CLK OUTP OUTM [clock plus minus] input_bridge
adecided [plus minus] decided
astate0 next0 decided null null state0 state0_n state_fl
aclkc clock evaluate clkc_buffer
aoutputs [evaluate] [CLKC] output_bridge
.model input_bridge adc_bridge (in_low=0.9 in_high=
.model output_bridge dac_bridge (out_low=0 out_high=1.8 t_rise=0.2n
.model clkc_buffer d_buffer (rise_delay=2.5n fall_delay=2.5n)
.ends prs_fsm
