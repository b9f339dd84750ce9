jelwake wake-up at the default trim code
.include spice/jelwake.spice
.include spice/load.spice

* supplies: the next stage has its own
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* en from a driver with 30 ps edges through 200 ohm; it falls late enough that a slow corner's ready
* is measured too, and the run goes on through the hold-off and the power-down that follows
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd} 15n {vdd} 15.03n 0)
ren en_src en 200

* static trim pins through 1 kohm, code 8 unless a review run sets it
.param code=8
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * floor(code / 8)}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k

xdut en trim0 trim1 trim2 trim3 ckp ckn ready vdd 0 jelwake
xload ckp ckn vdd_load 0 load

* the imbalance: a current pulse into gp that ends at the enable edge and leaves about 100 uV
* between the gates (calibrated at tt)
iseed 0 xdut.xanalog.gp pwl(0 0 0.2n 0 0.25n {imbalance} 0.5n {imbalance} 0.51n 0)
.param imbalance=1u

* mismatch sensor: two equal devices that differ only in a mismatch sample, where the kick is
* switched off so that the sample starts from its own imbalance
vsense1 sense1 0 0.6
vsense2 sense2 0 0.6
xsense1 sense1 sense1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsense2 sense2 sense2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.options method=gear reltol=1e-4
.control
op
let mismatch = abs(i(vsense1) - i(vsense2))
if mismatch > 1e-12
  alterparam imbalance = 0
  reset
end
echo "mismatch sensor: $&mismatch A"
tran 2p 25n
let idd = -i(vdd)
let dp = v(xdut.xanalog.dp)
let dn = v(xdut.xanalog.dn)
let release = v(xdut.release)
let clkdiv = v(xdut.clkdiv)
let amp_ok = v(xdut.amp_ok)
let vbn = v(xdut.xanalog.vbn)
let pon = v(xdut.pon)
let gp = v(xdut.xanalog.gp)
let gn = v(xdut.xanalog.gn)
let sp = v(xdut.xanalog.sp)
let sn = v(xdut.xanalog.sn)
let kick_plate = v(xdut.xanalog.xkick.plate)
* the gating latch's state, and the last retiming flop's data and clock
let gate_open = v(xdut.xanalog.xgate.gp) - v(xdut.xanalog.xgate.gn)
let rt_data = v(xdut.xanalog.xgate.a2p) - v(xdut.xanalog.xgate.a2n)
let rt_clock = v(xdut.xanalog.xgate.ckac_p) - v(xdut.xanalog.xgate.ckac_n)
write wake.raw en ready release dp dn gp gn sp sn kick_plate ckp ckn clkdiv amp_ok vbn pon vdd idd gate_open rt_data rt_clock
.endc
.end
