jelwake detector and comparator with no swing and a running divided clock
* the drains sit at vdd as in power-down, clkdiv runs from 0.6 ns, and amp_ok must stay low

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren en_src bias_en 200
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 0.35n 0.8n)
rclk clk_src clkdiv 100

xbias bias_en sp sn vg vbn pon vbc tails_on vdd 0 bias
rsp sp vdd 600
rsn sn vdd 600
rdp vdd dp 5
rdn vdd dn 5
xdet dp dn vrect vref vbn pon vdd 0 det
xcmp vrect vref clkdiv pon amp_ok vdd 0 cmp

.options method=gear reltol=1e-4
.control
tran 2p 12n
meas tran amp_ok_max_v max v(amp_ok) from=0.5n to=12n
.endc
.end
