divider from the bias: div8 with its c2c, the gate's flop loads and the bias cell started by bias_en
.param fin=10e9
.param amp=0.35

vsup vdd 0 {vdd}

* bias_en from a cmos driver through 1 kohm, 50 ps edge
ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
ren en_src bias_en 1k
xbias bias_en sp sn vg vbn pon vbc tails_on vdd 0 bias

* core tails and gate tank in place of the core
xrsp vdd sp 0 rppd w=4e-6 l=3.8e-6 m=1 b=0
xrsn vdd sn 0 rppd w=4e-6 l=3.8e-6 m=1 b=0
xcvg vg 0 cap_cmim w=13e-6 l=13e-6 m=1
* detector and comparator tails on vbn
xcvbn vbn 0 cap_cmim w=8e-6 l=8e-6 m=1

* the gate's load on vbc: its dc tails as gate capacitance, and its two clock gates that charge
* through 1.1 um rhigh behind 150 fF to the drains
xgt 0 vbc 0 0 sg13_lv_nmos w=49u l=0.26u ng=8 m=1
xgrp vbc gacp 0 rhigh w=0.5e-6 l=1.1e-6 m=1 b=0
xgcp vdd gacp cap_cmim w=10e-6 l=10e-6 m=1
xgmp 0 gacp 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 m=1
xgrn vbc gacn 0 rhigh w=0.5e-6 l=1.1e-6 m=1 b=0
xgcn vdd gacn cap_cmim w=10e-6 l=10e-6 m=1
xgmn 0 gacn 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 m=1

* drains: a constant sine a side about vdd through 75 ohm
bsrcp srcp 0 v={vdd} + {amp} * sin(2 * pi * {fin} * time)
bsrcn srcn 0 v={vdd} - {amp} * sin(2 * pi * {fin} * time)
rsp srcp dp 75
rsn srcn dn 75

* divider supply through an ammeter
vmeas vdd vdiv 0
xdiv dp dn divp divn q2p q2n q4p q4n vbc pon vdiv 0 div8
.include spice/div8.spice

* flop inputs of the gate on every phase
xfq2p q2p 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1
xfq2n q2n 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1
xfq4p q4p 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1
xfq4n q4n 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1
xfdp divp 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1
xfdn divn 0 cap_cmim w=3.16e-6 l=3.16e-6 m=1

xc2c divp divn clkdiv vbn pon vdd 0 c2c
* controller clock pin, wire and comparator clock
cload clkdiv 0 35f

.options method=gear reltol=1e-4
.control
save v(dp) v(dn) v(pon) v(clkdiv) v(q2p) v(q2n) v(xdiv.xmaster.ckg) v(xdiv.xmaster.ckng) i(vmeas)
tran 1p 8n 0 2p
let idiv = i(vmeas)
let ckgate = v(xdiv.xmaster.ckg) - v(xdiv.xmaster.ckng)
write div_sens.raw v(dp) v(dn) v(pon) v(clkdiv) v(q2p) v(q2n) ckgate idiv
.endc
.end
