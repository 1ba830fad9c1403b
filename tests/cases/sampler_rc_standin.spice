* Deliberate test stand-in of the sampler for the track, pedestal and hold benches
* Each half is a resistor from its input to its rail that SAMPLE switches,
* with ideal sources for the gates, for charge put on the rails at a fixed
* time and for leakage. It models no device.

.subckt sampler VDD VSS VIP VIM VCP VCM SAMPLE

* Tests rewrite this line: each half's on-resistance, a peak of half p's
* resistance by the bump at a level of VIP, each half's boost, the charge put on
* each rail for each volt of its input from 0.9 V and on VCP for each volt
* squared, the start of that charge (inside the pedestal bench's wait after
* the second SAMPLE), and each rail's leakage resistance to its input, and
* that of VCP to VSS and to VDD
.param standin_ohm=1k standin_bump=0 standin_at=0.9 standin_width=0.02 standin_boost_p=1.5 standin_boost_m=1.5 standin_charge=0 standin_charge_square=0 standin_kick_at=507n standin_leak_ohm=1e18 standin_vss_ohm=1e18 standin_vdd_ohm=1e18

* fraction of the supply on SAMPLE, and the switches fully on above 5 % of it
btrack track VSS v = min(max(v(SAMPLE, VSS) / v(VDD, VSS), 0), 1)
bon on VSS v = min(20 * v(track), 1)

* switches
bswitch_p VIP VCP i = v(on) * v(VIP, VCP) / (standin_ohm * (1 + standin_bump * exp(-((v(VIP, VSS) - standin_at) / standin_width)^2)))
bswitch_m VIM VCM i = v(on) * v(VIM, VCM) / standin_ohm

* gates at the input plus the boost while SAMPLE is high
bgate_p gate_p VSS v = v(track) * (v(VIP, VSS) + standin_boost_p)
bgate_m gate_m VSS v = v(track) * (v(VIM, VSS) + standin_boost_m)

* charge onto each rail over 1 ns
vkick kick VSS pulse(0 1 {standin_kick_at} 1n 1n 1 2)
bkick_p VSS VCP i = (standin_charge * (v(VIP, VSS) - 0.9) + standin_charge_square * (v(VIP, VSS) - 0.9)^2) * ddt(v(kick, VSS))
bkick_m VSS VCM i = standin_charge * (v(VIM, VSS) - 0.9) * ddt(v(kick, VSS))

* leakage
rleak_p VCP VIP {standin_leak_ohm}
rleak_m VCM VIM {standin_leak_ohm}
rvss_p VCP VSS {standin_vss_ohm}
rvdd_p VCP VDD {standin_vdd_ohm}
.ends sampler
