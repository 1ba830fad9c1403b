* Written by tclsh bin/valdra bench. Do not edit.

.subckt prs_fsm CLK OUTP OUTM SAMPLE SCMP SAD[6] SAD[5] SAD[4] SAD[3] SAD[2] SAD[1] SAD[0] SAC[6] SAC[5] SAC[4] SAC[3] SAC[2] SAC[1] SAC[0] RS[5] RS[4] RS[3] RS[2] RS[1] RS[0] CLKC B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0]

* bridge the master clock and the comparator outputs
ainputs [CLK OUTP OUTM] [clock plus minus] input_bridge

* clock the decisions when the comparator outputs part
adecided [plus minus] decided xor_gate

* derive the comparator clock and the low-phase clock
aclkc clock evaluate clkc_buffer
alow clock low low_inverter

* count the states
astate0 next0 decided null null state0 state0_n state_flop
astate1 next1 decided null null state1 state1_n state_flop
astate2 next2 decided null null state2 state2_n state_flop
anext0 state0 next0 inverter
anext1 [state1 state0] next1 xor_gate
acarry [state1 state0] carry and_gate
anext2 [state2 carry] next2 xor_gate

* store each decision, 1 when OUTP stays high
adecision plus decided null null decision decision_n state_flop

* decode the states
ais0 [state2_n state1_n state0_n] is0 and_gate
ais1 [state2_n state1_n state0] is1 and_gate
ais2 [state2_n state1 state0_n] is2 and_gate
ais3 [state2_n state1 state0] is3 and_gate
ais4 [state2 state1_n state0_n] is4 and_gate
ais5 [state2 state1_n state0] is5 and_gate
ais6 [state2 state1 state0_n] is6 and_gate
ais7 [state2 state1 state0] is7 and_gate

* track in the low phase of S0
asample [is0 low] track sample_gate

* share C(i+2) with C(i+3) in the low phase of S(i+1)
ashare0 [is1 low] share0 share_gate
ashare1 [is2 low] share1 share_gate
ashare2 [is3 low] share2 share_gate
ashare3 [is4 low] share3 share_gate
ashare4 [is5 low] share4 share_gate
ashare5 [is6 low] share5 share_gate

* connect C(i+1) in S(i+1), direct after a high decision, and open it in S0
adirect_set0 [is1 decision] direct_set0 and_gate
adirect_keep0 [is1 is0 direct0_n] direct_keep0 nor_gate
adirect_next0 [direct_set0 direct_keep0] direct_next0 or_gate
adirect0 direct_next0 low null null direct0 direct0_n low_flop
acrossed_set0 [is1 decision_n] crossed_set0 and_gate
acrossed_keep0 [is1 is0 crossed0_n] crossed_keep0 nor_gate
acrossed_next0 [crossed_set0 crossed_keep0] crossed_next0 or_gate
acrossed0 crossed_next0 low null null crossed0 crossed0_n low_flop
adirect_set1 [is2 decision] direct_set1 and_gate
adirect_keep1 [is2 is0 direct1_n] direct_keep1 nor_gate
adirect_next1 [direct_set1 direct_keep1] direct_next1 or_gate
adirect1 direct_next1 low null null direct1 direct1_n low_flop
acrossed_set1 [is2 decision_n] crossed_set1 and_gate
acrossed_keep1 [is2 is0 crossed1_n] crossed_keep1 nor_gate
acrossed_next1 [crossed_set1 crossed_keep1] crossed_next1 or_gate
acrossed1 crossed_next1 low null null crossed1 crossed1_n low_flop
adirect_set2 [is3 decision] direct_set2 and_gate
adirect_keep2 [is3 is0 direct2_n] direct_keep2 nor_gate
adirect_next2 [direct_set2 direct_keep2] direct_next2 or_gate
adirect2 direct_next2 low null null direct2 direct2_n low_flop
acrossed_set2 [is3 decision_n] crossed_set2 and_gate
acrossed_keep2 [is3 is0 crossed2_n] crossed_keep2 nor_gate
acrossed_next2 [crossed_set2 crossed_keep2] crossed_next2 or_gate
acrossed2 crossed_next2 low null null crossed2 crossed2_n low_flop
adirect_set3 [is4 decision] direct_set3 and_gate
adirect_keep3 [is4 is0 direct3_n] direct_keep3 nor_gate
adirect_next3 [direct_set3 direct_keep3] direct_next3 or_gate
adirect3 direct_next3 low null null direct3 direct3_n low_flop
acrossed_set3 [is4 decision_n] crossed_set3 and_gate
acrossed_keep3 [is4 is0 crossed3_n] crossed_keep3 nor_gate
acrossed_next3 [crossed_set3 crossed_keep3] crossed_next3 or_gate
acrossed3 crossed_next3 low null null crossed3 crossed3_n low_flop
adirect_set4 [is5 decision] direct_set4 and_gate
adirect_keep4 [is5 is0 direct4_n] direct_keep4 nor_gate
adirect_next4 [direct_set4 direct_keep4] direct_next4 or_gate
adirect4 direct_next4 low null null direct4 direct4_n low_flop
acrossed_set4 [is5 decision_n] crossed_set4 and_gate
acrossed_keep4 [is5 is0 crossed4_n] crossed_keep4 nor_gate
acrossed_next4 [crossed_set4 crossed_keep4] crossed_next4 or_gate
acrossed4 crossed_next4 low null null crossed4 crossed4_n low_flop
adirect_set5 [is6 decision] direct_set5 and_gate
adirect_keep5 [is6 is0 direct5_n] direct_keep5 nor_gate
adirect_next5 [direct_set5 direct_keep5] direct_next5 or_gate
adirect5 direct_next5 low null null direct5 direct5_n low_flop
acrossed_set5 [is6 decision_n] crossed_set5 and_gate
acrossed_keep5 [is6 is0 crossed5_n] crossed_keep5 nor_gate
acrossed_next5 [crossed_set5 crossed_keep5] crossed_next5 or_gate
acrossed5 crossed_next5 low null null crossed5 crossed5_n low_flop
adirect_set6 [is7 decision] direct_set6 and_gate
adirect_keep6 [is7 is0 direct6_n] direct_keep6 nor_gate
adirect_next6 [direct_set6 direct_keep6] direct_next6 or_gate
adirect6 direct_next6 low null null direct6 direct6_n low_flop
acrossed_set6 [is7 decision_n] crossed_set6 and_gate
acrossed_keep6 [is7 is0 crossed6_n] crossed_keep6 nor_gate
acrossed_next6 [crossed_set6 crossed_keep6] crossed_next6 or_gate
acrossed6 crossed_next6 low null null crossed6 crossed6_n low_flop

* keep C0 on the rails
aconnect0 connect0 high_tie

* store bit j in the low phase after its decision, bit 0 in S0
abit_set7 [is1 decision] bit_set7 and_gate
abit_keep7 [is1 bit7_n] bit_keep7 nor_gate
abit_next7 [bit_set7 bit_keep7] bit_next7 or_gate
abit7 bit_next7 low null null bit7 bit7_n low_flop
abit_set6 [is2 decision] bit_set6 and_gate
abit_keep6 [is2 bit6_n] bit_keep6 nor_gate
abit_next6 [bit_set6 bit_keep6] bit_next6 or_gate
abit6 bit_next6 low null null bit6 bit6_n low_flop
abit_set5 [is3 decision] bit_set5 and_gate
abit_keep5 [is3 bit5_n] bit_keep5 nor_gate
abit_next5 [bit_set5 bit_keep5] bit_next5 or_gate
abit5 bit_next5 low null null bit5 bit5_n low_flop
abit_set4 [is4 decision] bit_set4 and_gate
abit_keep4 [is4 bit4_n] bit_keep4 nor_gate
abit_next4 [bit_set4 bit_keep4] bit_next4 or_gate
abit4 bit_next4 low null null bit4 bit4_n low_flop
abit_set3 [is5 decision] bit_set3 and_gate
abit_keep3 [is5 bit3_n] bit_keep3 nor_gate
abit_next3 [bit_set3 bit_keep3] bit_next3 or_gate
abit3 bit_next3 low null null bit3 bit3_n low_flop
abit_set2 [is6 decision] bit_set2 and_gate
abit_keep2 [is6 bit2_n] bit_keep2 nor_gate
abit_next2 [bit_set2 bit_keep2] bit_next2 or_gate
abit2 bit_next2 low null null bit2 bit2_n low_flop
abit_set1 [is7 decision] bit_set1 and_gate
abit_keep1 [is7 bit1_n] bit_keep1 nor_gate
abit_next1 [bit_set1 bit_keep1] bit_next1 or_gate
abit1 bit_next1 low null null bit1 bit1_n low_flop
abit_set0 [is0 decision] bit_set0 and_gate
abit_keep0 [is0 bit0_n] bit_keep0 nor_gate
abit_next0 [bit_set0 bit_keep0] bit_next0 or_gate
abit0 bit_next0 low null null bit0 bit0_n low_flop

* drive the pins
aoutputs [track connect0 direct6 direct5 direct4 direct3 direct2 direct1 direct0 crossed6 crossed5 crossed4 crossed3 crossed2 crossed1 crossed0 share5 share4 share3 share2 share1 share0 evaluate bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] [SAMPLE SCMP SAD_6 SAD_5 SAD_4 SAD_3 SAD_2 SAD_1 SAD_0 SAC_6 SAC_5 SAC_4 SAC_3 SAC_2 SAC_1 SAC_0 RS_5 RS_4 RS_3 RS_2 RS_1 RS_0 CLKC B_7 B_6 B_5 B_4 B_3 B_2 B_1 B_0] output_bridge

* bring the state out for testbenches
aprobes [state2 state1 state0] [probe_state2 probe_state1 probe_state0] output_bridge

* join the bracketed pins to their bridges
vsad6 SAD[6] SAD_6 0
vsad5 SAD[5] SAD_5 0
vsad4 SAD[4] SAD_4 0
vsad3 SAD[3] SAD_3 0
vsad2 SAD[2] SAD_2 0
vsad1 SAD[1] SAD_1 0
vsad0 SAD[0] SAD_0 0
vsac6 SAC[6] SAC_6 0
vsac5 SAC[5] SAC_5 0
vsac4 SAC[4] SAC_4 0
vsac3 SAC[3] SAC_3 0
vsac2 SAC[2] SAC_2 0
vsac1 SAC[1] SAC_1 0
vsac0 SAC[0] SAC_0 0
vrs5 RS[5] RS_5 0
vrs4 RS[4] RS_4 0
vrs3 RS[3] RS_3 0
vrs2 RS[2] RS_2 0
vrs1 RS[1] RS_1 0
vrs0 RS[0] RS_0 0
vb7 B[7] B_7 0
vb6 B[6] B_6 0
vb5 B[5] B_5 0
vb4 B[4] B_4 0
vb3 B[3] B_3 0
vb2 B[2] B_2 0
vb1 B[1] B_1 0
vb0 B[0] B_0 0

* models, every register starting at 0, which is S0 with every switch open
.model input_bridge adc_bridge (in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n)
.model output_bridge dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n)
.model clkc_buffer d_buffer (rise_delay=2.5n fall_delay=2.5n)
.model low_inverter d_inverter (rise_delay=4.5n fall_delay=0.2n)
.model sample_gate d_and (rise_delay=1.5n fall_delay=0.2n)
.model share_gate d_and (rise_delay=0.2n fall_delay=0.2n)
.model inverter d_inverter (rise_delay=0.2n fall_delay=0.2n)
.model and_gate d_and (rise_delay=0.2n fall_delay=0.2n)
.model or_gate d_or (rise_delay=0.2n fall_delay=0.2n)
.model nor_gate d_nor (rise_delay=0.2n fall_delay=0.2n)
.model xor_gate d_xor (rise_delay=0.2n fall_delay=0.2n)
.model high_tie d_pullup (load=1e-12)
.model state_flop d_dff (clk_delay=0.2n rise_delay=0.1n fall_delay=0.1n ic=0)
.model low_flop d_dff (clk_delay=0.2n rise_delay=0.1n fall_delay=0.1n ic=0)
.ends prs_fsm
