* Stand-in bootstrapped switch with a resistance linear in the voltage at A
.param standin_ohm=2k standin_ohm_per_volt=1k
.subckt bootstrap_switch VDD VSS A B EN
bswitch A B i = (v(A) - v(B))/(standin_ohm + standin_ohm_per_volt*v(A))
vboost gate A 1
.ends
