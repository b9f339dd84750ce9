jelwake detector threshold on a slowly growing drain swing
.param fin=10e9
.param vstart=0.6
.param rate=0.015e9
.param tgrow=4n
.param tramp=2n

* detector and comparator supply through an ammeter
vdd vdd 0 {vdd}
vsense vdd vdet 0

* bias: the real cell, its tail sinks into a stand-in load
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren en_src bias_en 200
xbias bias_en sp sn vg vbn pon vbc tails_on vdd 0 bias
rsp sp vdd 600
rsn sn vdd 600

* clkdiv: 1.25 GHz with 50 ps edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 0.35n 0.8n)
rclk clk_src clkdiv 100

* drains: the swing (dp - dn peak to peak) reaches vstart over tramp from tgrow, then grows by
* rate in V/s, about 1.3% a clkdiv period at 0.9 V
.func swing(t) {max(0, min(vstart * (t - tgrow) / tramp, vstart + rate * (t - tgrow - tramp)))}
bsrcp srcp 0 v={vdd} + swing(time) / 4 * sin(2 * pi * fin * time)
bsrcn srcn 0 v={vdd} - swing(time) / 4 * sin(2 * pi * fin * time)
rdp srcp dp 100
rdn srcn dn 100

xdet dp dn vrect vref vbn pon vdet 0 det
xcmp vrect vref clkdiv pon amp_ok vdet 0 cmp

* amp_ok into the controller's two gates
xload_a21 load_a21 0 amp_ok 0 vdd 0 sg13g2_a21oi_1
xload_and load_and amp_ok vdd vdd 0 sg13g2_and2_1

.options method=gear reltol=1e-4
.control
save v(dp) v(dn) v(clkdiv) v(amp_ok) i(vsense)
tran 1p 40n 0 2p
let idet = i(vsense)
write det_threshold.raw v(dp) v(dn) v(clkdiv) v(amp_ok) idet
.endc
.end
