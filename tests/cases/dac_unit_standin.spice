* Behavioural stand-in of the DAC unit

.subckt dac_unit VDD VSS VCP VCM INA INB NA NB PA PB LD SAD SAC RS

* Tests rewrite this line: the unit capacitor, capacitance of each plate,
* rail and neighbour pin to VSS, capacitance that a closed RS adds to each
* plate, each switch's on-resistance and the common off-resistance, a peak
* of the on-resistance at a level (bump) or at an input difference (skew),
* leakage of each plate to VSS and VDD, and each control pin's capacitance
.param standin_cunit=65f standin_cplate=1a standin_cvcp=1a standin_cvcm=1a standin_cneighbour=1a standin_cclosed=1a standin_r_ld=50k standin_r_sad=50k standin_r_sac=50k standin_r_rs=50k standin_roff=1e15 standin_bump=0 standin_at=0.9 standin_width=0.02 standin_skew=0 standin_skew_at=0 standin_rvss_a=1e18 standin_rvdd_a=1e18 standin_rvss_b=1e18 standin_rvdd_b=1e18 standin_cg_ld=1a standin_cg_sad=1a standin_cg_sac=1a standin_cg_rs=1a

* unit capacitor as two halves in anti-parallel
chalfa PA PB {standin_cunit/2}
chalfb PB PA {standin_cunit/2}

* capacitance and leakage to the supplies
cplatea PA VSS {standin_cplate}
cplateb PB VSS {standin_cplate}
cvcp VCP VSS {standin_cvcp}
cvcm VCM VSS {standin_cvcm}
cneighboura NA VSS {standin_cneighbour}
cneighbourb NB VSS {standin_cneighbour}
rvssa PA VSS {standin_rvss_a}
rvdda PA VDD {standin_rvdd_a}
rvssb PB VSS {standin_rvss_b}
rvddb PB VDD {standin_rvdd_b}

* capacitance on each plate that a closed RS grounds
ccloseda PA closeda {standin_cclosed}
cclosedb PB closedb {standin_cclosed}
bgrounda closeda VSS i = v(closeda, VSS) * (min(max(v(RS, VSS) / v(VDD, VSS), 0), 1) / 1k + 1e-12)
bgroundb closedb VSS i = v(closedb, VSS) * (min(max(v(RS, VSS) / v(VDD, VSS), 0), 1) / 1k + 1e-12)

* Switches whose conductance follows the control linearly over its edge.
* The resistance peaks by the bump at the level of INA (plate A's side) or
* INB (plate B's side), and by the skew at the input difference INA - INB.
blda INA PA i = v(INA, PA) * (min(max(v(LD, VSS) / v(VDD, VSS), 0), 1) / (standin_r_ld * (1 + standin_bump * exp(-((v(INA, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
bsada PA VCP i = v(PA, VCP) * (min(max(v(SAD, VSS) / v(VDD, VSS), 0), 1) / (standin_r_sad * (1 + standin_bump * exp(-((v(INA, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
bsaca PA VCM i = v(PA, VCM) * (min(max(v(SAC, VSS) / v(VDD, VSS), 0), 1) / (standin_r_sac * (1 + standin_bump * exp(-((v(INA, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
brsa PA NA i = v(PA, NA) * (min(max(v(RS, VSS) / v(VDD, VSS), 0), 1) / (standin_r_rs * (1 + standin_bump * exp(-((v(INA, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
bldb INB PB i = v(INB, PB) * (min(max(v(LD, VSS) / v(VDD, VSS), 0), 1) / (standin_r_ld * (1 + standin_bump * exp(-((v(INB, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
bsadb PB VCM i = v(PB, VCM) * (min(max(v(SAD, VSS) / v(VDD, VSS), 0), 1) / (standin_r_sad * (1 + standin_bump * exp(-((v(INB, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
bsacb PB VCP i = v(PB, VCP) * (min(max(v(SAC, VSS) / v(VDD, VSS), 0), 1) / (standin_r_sac * (1 + standin_bump * exp(-((v(INB, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)
brsb PB NB i = v(PB, NB) * (min(max(v(RS, VSS) / v(VDD, VSS), 0), 1) / (standin_r_rs * (1 + standin_bump * exp(-((v(INB, VSS) - standin_at) / standin_width)^2)) * (1 + standin_skew * exp(-((v(INA, INB) - standin_skew_at) / standin_width)^2))) + 1 / standin_roff)

* gate capacitance of each control
cgateld LD VSS {standin_cg_ld}
cgatesad SAD VSS {standin_cg_sad}
cgatesac SAC VSS {standin_cg_sac}
cgaters RS VSS {standin_cg_rs}
.ends dac_unit
