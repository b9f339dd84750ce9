jelwake bias start-up from the all-off state, with every block as its load
.include spice/jelwake.spice
.include spice/load.spice

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren en_src en 200

vt3 t3 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 t3 trim3 1k

xdut en trim0 trim1 trim2 trim3 ckp ckn ready vdd 0 jelwake
xload ckp ckn vdd_load 0 load

.options method=gear reltol=1e-4
.control
tran 2p 7n
let out_vbn = v(xdut.xanalog.vbn)
let out_vg = v(xdut.xanalog.vg)
let out_pon = v(xdut.pon)
let out_vbc = v(xdut.xanalog.vbc)
write bias.raw en out_vbn out_vg out_pon out_vbc
.endc
.end
