divider input sensitivity: div8 and c2c from a sine at the oscillator drains' common mode
.param fin=10e9
.param amp=0.2

vsup vdd 0 {vdd}

* input frequency as a node, for the measurements
vfin fnode 0 {fin}
rfin fnode 0 1meg

* bias reference: 50 uA into a 1 um diode
ibias vdd vbn 50u
xref vbn vbn 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 m=1

* power-on, rising with a 20 ps edge
vpon pon 0 pwl(0 0 0.1n 0 0.12n {vdd})

* differential drive, 50 ohm per side, common mode at vdd
vinp srcp 0 sin({vdd} {amp} {fin} 0 0 0)
vinn srcn 0 sin({vdd} {amp} {fin} 0 0 180)
rsp srcp ckp 50
rsn srcn ckn 50

* divider supply through an ammeter
vmeas vdd vdiv 0
xdiv ckp ckn divp divn 0 0 0 vbn vdiv 0 div8
* the start pulses of the bias are replaced here by the initial condition below
.include spice/div8.spice

* the symmetric divider needs a push out of its balanced state
.ic v(xdiv.xstage1.midp)=1.2 v(xdiv.xstage1.midn)=0.9 v(xdiv.xstage2.midp)=1.2 v(xdiv.xstage2.midn)=0.9 v(xdiv.xstage3.midp)=1.2 v(xdiv.xstage3.midn)=0.9

xc2c divp divn clkdiv vbn pon vdd 0 c2c
* controller clock pin, wire and comparator clock
cload clkdiv 0 35f

.options method=gear reltol=1e-4
.control
save v(vdd) v(fnode) v(clkdiv) v(ckp) v(ckn) i(vsup) i(vmeas) v(xdiv.xstage1.xmaster.track) v(xdiv.xstage1.xmaster.hold) v(xdiv.xstage1.xslave.track) v(xdiv.xstage1.xslave.hold) @n.xdiv.xstage1.xmaster.xm5.nsg13_lv_nmos[vdss] @n.xdiv.xstage1.xmaster.xm6.nsg13_lv_nmos[vdss] @n.xdiv.xstage1.xslave.xm5.nsg13_lv_nmos[vdss] @n.xdiv.xstage1.xslave.xm6.nsg13_lv_nmos[vdss]
tran 0.5p 16n 0 2p
let vth = v(vdd)[0] / 2
meas tran tr1 when v(clkdiv)=vth rise=4
meas tran tr2 when v(clkdiv)=vth rise=14
let period = (tr2 - tr1) / 10
let fdiv_ratio = period * v(fnode)[0]
echo "fdiv_ratio = $&fdiv_ratio"
let high = v(clkdiv) gt vth
meas tran highavg avg high from=$&tr1 to=$&tr2
let duty_pct = 100 * highavg
echo "duty_pct = $&duty_pct"
meas tran idd avg i(vsup) from=$&tr1 to=$&tr2
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
meas tran idiv avg i(vmeas) from=$&tr1 to=$&tr2
let idd_div_ma = 1000 * idiv
echo "idd_div_ma = $&idd_div_ma"

* first-stage clock pairs at the clock crossings, where both halves conduct
let margin_mv = 1e6
let m5 = v(xdiv.xstage1.xmaster.track) - @n.xdiv.xstage1.xmaster.xm5.nsg13_lv_nmos[vdss]
let m6 = v(xdiv.xstage1.xmaster.hold) - @n.xdiv.xstage1.xmaster.xm6.nsg13_lv_nmos[vdss]
foreach edge 20 21 22 23
  meas tran tcross when v(ckp)=v(ckn) cross=$edge
  meas tran a5 find m5 at=$&tcross
  meas tran a6 find m6 at=$&tcross
  if 1000 * a5 < margin_mv
    let margin_mv = 1000 * a5
  end
  if 1000 * a6 < margin_mv
    let margin_mv = 1000 * a6
  end
end
let m5 = v(xdiv.xstage1.xslave.track) - @n.xdiv.xstage1.xslave.xm5.nsg13_lv_nmos[vdss]
let m6 = v(xdiv.xstage1.xslave.hold) - @n.xdiv.xstage1.xslave.xm6.nsg13_lv_nmos[vdss]
foreach edge 20 21 22 23
  meas tran tcross when v(ckp)=v(ckn) cross=$edge
  meas tran a5 find m5 at=$&tcross
  meas tran a6 find m6 at=$&tcross
  if 1000 * a5 < margin_mv
    let margin_mv = 1000 * a5
  end
  if 1000 * a6 < margin_mv
    let margin_mv = 1000 * a6
  end
end
echo "clock_vds_margin_mv = $&margin_mv"
.endc
.end
