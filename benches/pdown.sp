jelwake power-down current after a wake and a disable
.include spice/jelwake.spice
.include spice/load.spice

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* wake at 0.5 ns, disable at 13 ns, after ready has risen at the slow corners too, then 1 us idle
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd} 13n {vdd} 13.03n 0)
ren en_src en 200

vt3 t3 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 t3 trim3 1k

xdut en trim0 trim1 trim2 trim3 ckp ckn ready vdd 0 jelwake
xload ckp ckn vdd_load 0 load

* the wake bench's imbalance, so that the core starts at the slow corners as it does there
iseed 0 xdut.xanalog.gp pwl(0 0 0.2n 0 0.25n 1u 0.5n 1u 0.51n 0)

* a 10 GHz tick on a spare capacitor holds the time step near the core's until the burst has ended:
* with the idle's 2 ns limit alone the steps grew to 0.7 ns while the swing was still small, and the
* integration damped the slow corners' start away
btick tick 0 v = (time < 15n) * sin(2 * pi * 10e9 * time)
ctick tick 0 1p

.options method=gear reltol=1e-4
.control
* steps of up to 2 ns in the idle; while the core runs the error control keeps them near 3 ps
tran 2p 1.01u 0 2n
let idd = -i(vdd)
let cmos_clkdiv = v(xdut.clkdiv)
let cmos_ready = v(ready)
let cmos_release = v(xdut.release)
let cmos_bias_en = v(xdut.bias_en)
let cmos_amp_ok = v(xdut.amp_ok)
let cmos_pon = v(xdut.pon)
write pdown.raw en idd cmos_clkdiv cmos_ready cmos_release cmos_bias_en cmos_amp_ok cmos_pon
.endc
.end
