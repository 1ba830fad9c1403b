* Bootstrapped switch and transmission gate leakage when open
vsupply vdd 0 {vdd}
ven en 0 0
xboot vdd 0 boot_a boot_b en bootstrap_switch
vboot_a boot_a 0 {vdd}
vboot_b boot_b 0 0
xtgate vdd 0 tgate_a tgate_b en tgate
vtgate_a tgate_a 0 {vdd}
vtgate_b tgate_b 0 0

**** begin user architecture code
* gmin lowered as in valdra characterise, to keep its 1.8 pA a junction out
.option gmin=1e-15
.csparam supply={vdd}

.control
set num_threads=1

* high side at A
op
let boot_low_b_pa = 1e12*i(vboot_b)
let boot_high_a_pa = -1e12*i(vboot_a)
let tgate_low_b_pa = 1e12*i(vtgate_b)
let tgate_high_a_pa = -1e12*i(vtgate_a)

* high side at B
alter vboot_a dc = 0
alter vboot_b dc = $&supply
alter vtgate_a dc = 0
alter vtgate_b dc = $&supply
op
let boot_low_a_pa = 1e12*i(vboot_a)
let boot_high_b_pa = -1e12*i(vboot_b)
let tgate_low_a_pa = 1e12*i(vtgate_a)
let tgate_high_b_pa = -1e12*i(vtgate_b)


* gather both directions in the second plot
let boot_low_b_pa = op1.boot_low_b_pa
let boot_high_a_pa = op1.boot_high_a_pa
let tgate_low_b_pa = op1.tgate_low_b_pa
let tgate_high_a_pa = op1.tgate_high_a_pa
print boot_low_b_pa boot_low_a_pa boot_high_a_pa boot_high_b_pa
print tgate_low_b_pa tgate_low_a_pa tgate_high_a_pa tgate_high_b_pa

* take the worst current at any terminal of either direction
let boot_leak_pa = boot_low_b_pa
let tgate_leak_pa = tgate_low_b_pa
foreach side low_a_pa high_a_pa high_b_pa
  if boot_$side gt boot_leak_pa
    let boot_leak_pa = boot_$side
  end
  if tgate_$side gt tgate_leak_pa
    let tgate_leak_pa = tgate_$side
  end
end
print boot_leak_pa tgate_leak_pa
.endc
