jelwake supply ramp with en held low
.include spice/jelwake.spice
.include spice/load.spice

* supply from 0 to vdd in 200 ns, then held
vdd vdd 0 pwl(0 0 200n {vdd} 400n {vdd})
vload vdd_load 0 {vdd}
ren en 0 1k
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k

xdut en trim0 trim1 trim2 trim3 ckp ckn ready vdd 0 jelwake
xload ckp ckn vdd_load 0 load

.options method=gear reltol=1e-4
.control
tran 20p 400n 0 100p

* the cells' outputs are only defined once the supply passes about 0.7 V, near 125 ns
meas tran ramp_bias_en_v max v(xdut.bias_en) from=125n to=400n
meas tran ramp_ready_v max v(ready) from=125n to=400n
meas tran ramp_release_v max v(xdut.release) from=125n to=400n
let idd = -i(vdd)
meas tran ramp_idd avg idd from=380n to=400n
let ramp_idd_ua = ramp_idd * 1e6
print ramp_idd_ua
.endc
.end
