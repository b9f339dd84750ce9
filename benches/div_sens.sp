divider on a growing drain swing: div8 with the gate's flop loads and c2c
.param fin=10e9
.param amax=0.35
.param drive=1
.param start=0.1m
.param tau=0.2n
.param tgrow=3n

vsup vdd 0 {vdd}

* vbc stand-in: 200 uA into four 1x0.26 um diodes, and an 800 uA boost from a diode at the same
* density through a switch for its first 3 ns, as in the bias
ibc vdd vbc pwl(0 0 0.1n 0 0.3n 200u)
xbc vbc vbc 0 0 sg13_lv_nmos w=4u l=0.26u ng=4 m=1
cbc vbc 0 140f
ibb vdd cbtap pwl(0 0 0.1n 0 0.3n 800u)
xbb cbtap cbtap 0 0 sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xbs cbtap boost vbc 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
vboost boost 0 pwl(0 0 0.1n 0 0.12n {vdd} 3n {vdd} 3.1n 0)

* vbn stand-in for c2c: 400 uA into eight 1 um diodes
ibias vdd vbn pwl(0 0 0.1n 0 0.3n 400u)
xref vbn vbn 0 0 sg13_lv_nmos w=8u l=0.26u ng=8 m=1
vpon pon 0 pwl(0 0 0.1n 0 0.12n {vdd})

* drains: logistic envelope, exponential from start with tau, saturating at amax a side
bsrcp srcp 0 v={vdd} + {drive} * {amax} / (1 + ({amax} / {start} - 1) * exp(-(time - {tgrow}) / {tau})) * sin(2 * pi * {fin} * time)
bsrcn srcn 0 v={vdd} - {drive} * {amax} / (1 + ({amax} / {start} - 1) * exp(-(time - {tgrow}) / {tau})) * sin(2 * pi * {fin} * time)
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
save v(dp) v(dn) v(clkdiv) i(vmeas)
tran 1p 12n 0 2p
let idiv = i(vmeas)
write div_sens.raw v(dp) v(dn) v(clkdiv) idiv
.endc
.end
