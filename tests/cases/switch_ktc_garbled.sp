Switch kT/C deck with damaged lines
.param chold=100f vin=0.9 ts=100p sigma=0 period=20n thold=1n tedge=20p cycles=4000 density_scale=1
.csparam density_scale={density_scale}
.csparam chold={chold}
.csparam cycles={cycles}
.csparam thold={thold}

vsupply vdd 0 {vdd}
vin source 0 {vin}
vnoise source drive dc 0 trrandom(2 {ts 0 {sigma} 0
xswitch drive hold clk clkb vdd tgate
chold hold 0 {chold}
iprobe 0 hold dc 0 ac 1
bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1

* The gate is closed at the operating point and opens for thold around
* every multiple of the period, where the samples are read
vclk clk 0 pulse({vdd} 0 {period-thold/2} {tedge} {tedge} {thold-tedge} {period})
vclkb clkb 0 pulse(0 {vdd} {period-thold/2} {tedge} {tedge} {thold-tedge} {period})

.control
set num_threads=1

op
let absolute = v(kelvin)
set absolute = "$&absolute"
ac lin 1 1k 1k
let resistance = real(v(hold))
set resistance = "$&resistance"

let tau = $resistance * chold
let step = tau / 10
let noise = sqrt(density_scale * 4 * boltz * $absolute * $resistance / (2 * step))
let cycle = thold + 5 * tau
let tstop = (cycles + 0.5) * cycle
alterparam ts = $&step
alterparam sigma = $&noise
alterparam period = $&cycle
set step = "$&step"
set noise = "$&noise"
reset

tran $&cycle $&tstop 0 $&step
linearize v(hold)
let samples = v(hold)[1, cycles]
let deviation = samples - mean(samples)
let variance = mean(deviation * deviation) * cycles / (cycles - 1)
let ktc = boltz * $absolute / chold
let r_kohm = $resistance / 1e3
let rc_ps = $resistance * chold * 1e12
let ts_ps = $step * 1e12
let sigma_mv = $noise * 1e3
let vrms_mv = sqrt(variance) * 1e3
let ktc_mv = sqrt(ktc) * 1e3
let ratio = variance / ktc
let temp_k = $absolute
let count = length(samples)
print r_kohm rc_ps ts_ps sigma_mv vrms_mv ktc_mv ratio temp_k count
.endc
