* DAC unit netlist with damaged lines

.subckt dac_unit VDD VSS VCP VCM INA INB NA NB PA PB LD SAD SAC RS
XCPA PA PB sky130_fd_pr__cap_mim_m3_1 W=3.88 L=
XLDA VDD VSS INA PA LD tgate
XSADA VDD VSS PA VCP SAD
blda INA PA i = v(INA, PA) * (v(LD, VSS) / 
.ends dac_unit
