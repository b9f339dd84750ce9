jelwake enable sequences: a short pulse, a disable near the decision, a disable in RUN, a re-enable in the hold-off
.include spice/jelwake.spice
.include spice/load.spice

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* en from a driver with 30 ps edges through 200 ohm
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd} 2.5n {vdd} 2.53n 0
+ 12n 0 12.03n {vdd} 16.2n {vdd} 16.23n 0
+ 26n 0 26.03n {vdd} 36n {vdd} 36.03n 0
+ 38n 0 38.03n {vdd} 48n {vdd} 48.03n 0)
ren en_src en 200

vt3 t3 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 t3 trim3 1k

xdut en trim0 trim1 trim2 trim3 ckp ckn ready vdd 0 jelwake
xload ckp ckn vdd_load 0 load

* the same imbalance before each wake as in the wake bench
iseed 0 xdut.xanalog.gp pwl(0 0 0.2n 0 0.25n 1u 0.5n 1u 0.51n 0
+ 11.7n 0 11.75n 1u 12n 1u 12.01n 0
+ 25.7n 0 25.75n 1u 26n 1u 26.01n 0)

.options method=gear reltol=1e-4
.control
tran 2p 58n
let release = v(xdut.release)
let clkdiv = v(xdut.clkdiv)
let gate_open = v(xdut.xanalog.xgate.gp) - v(xdut.xanalog.xgate.gn)
write enable_seq.raw en ready release clkdiv ckp ckn gate_open
.endc
.end
