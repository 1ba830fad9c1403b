* Deliberate test stand-in of the sampler for the stress bench
* Ideal sources hold chosen voltages on VCP, VCM and every inner net that
* the bench probes, as two levels that follow SAMPLE. It models no device.

.subckt sampler VDD VSS VIP VIM VCP VCM SAMPLE

* Tests rewrite this line: the boost of each half and its fall for each
* volt of input above 0.9 V, the drop of VCP below VIP, each cascode
* source's level while SAMPLE is high, the sag of top_p below the gate of
* half p and the dip of release_late below VSS, both while SAMPLE is high,
* the resistance that pulls each rail to its input, and whether the rails
* float at their preset while SAMPLE is low, as an open switch leaves them
.param standin_boost_p=1.5 standin_boost_m=1.5 standin_droop=0 standin_vcp_drop=0 standin_middle_p=1.3 standin_middle_m=1.3 standin_sag_p=0 standin_dip=0 standin_rail_ohm=0.01 standin_rail_float=0

* fraction of the supply on SAMPLE
btrack track VSS v = min(max(v(SAMPLE, VSS) / v(VDD, VSS), 0), 1)

* rails pulled to the inputs, and with standin_rail_float only while SAMPLE is high
bpull pull VSS v = 1 - standin_rail_float * (1 - min(20 * v(track), 1))
bvcp VCP VSS i = v(pull) * (v(VCP, VSS) - v(VIP, VSS) + standin_vcp_drop) / standin_rail_ohm
bvcm VCM VSS i = v(pull) * (v(VCM, VSS) - v(VIM, VSS)) / standin_rail_ohm

* half p: the gate at the input plus the boost while SAMPLE is high, the top
* plate at VDD and the bottom plate at VSS while it is low
bboost_p boost_p VSS v = standin_boost_p - standin_droop * (v(VIP, VSS) - 0.9)
bgate_p gate_p VSS v = v(track) * (v(VIP, VSS) + v(boost_p))
btop_p top_p VSS v = v(track) * (v(VIP, VSS) + v(boost_p) - standin_sag_p) + (1 - v(track)) * v(VDD, VSS)
bbottom_p bottom_p VSS v = v(track) * v(VIP, VSS)
bdrive_p drive_p VSS v = v(track) * v(VIP, VSS) + (1 - v(track)) * v(VDD, VSS)
bmiddle_p middle_p VSS v = v(track) * standin_middle_p

* half m, the same from VIM
bboost_m boost_m VSS v = standin_boost_m - standin_droop * (v(VIM, VSS) - 0.9)
bgate_m gate_m VSS v = v(track) * (v(VIM, VSS) + v(boost_m))
btop_m top_m VSS v = v(track) * (v(VIM, VSS) + v(boost_m)) + (1 - v(track)) * v(VDD, VSS)
bbottom_m bottom_m VSS v = v(track) * v(VIM, VSS)
bdrive_m drive_m VSS v = v(track) * v(VIM, VSS) + (1 - v(track)) * v(VDD, VSS)
bmiddle_m middle_m VSS v = v(track) * standin_middle_m

* delay chain, NAND and NOR, release and the clock doubler
bdelay_1 delay_1 VSS v = (1 - v(track)) * v(VDD, VSS)
bdelay_2 delay_2 VSS v = v(track) * v(VDD, VSS)
bdelay_3 delay_3 VSS v = (1 - v(track)) * v(VDD, VSS)
bdelay_4 delay_4 VSS v = v(track) * v(VDD, VSS)
bdelay_5 delay_5 VSS v = (1 - v(track)) * v(VDD, VSS)
bdelay_6 delay_6 VSS v = v(track) * v(VDD, VSS)
bdelay_7 delay_7 VSS v = (1 - v(track)) * v(VDD, VSS)
bsample_delayed sample_delayed VSS v = v(track) * v(VDD, VSS)
bsample_late sample_late VSS v = v(track) * v(VDD, VSS)
bsample_bar sample_bar VSS v = (1 - v(track)) * v(VDD, VSS)
bnand_middle nand_middle VSS v = 0
bnor_middle nor_middle VSS v = v(VDD, VSS)
brelease release VSS v = (1 - v(track)) * v(VDD, VSS)
brelease_bar release_bar VSS v = v(track) * v(VDD, VSS)
brelease_late release_late VSS v = (1 - v(track)) * v(VDD, VSS) - v(track) * standin_dip
bboosted boosted VSS v = (2 - v(track)) * v(VDD, VSS)
bboosted_bar boosted_bar VSS v = (1 + v(track)) * v(VDD, VSS)
.ends sampler
