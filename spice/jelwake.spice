* jelwake top level: 10 GHz burst-mode clock source
.include spice/ind.spice
.include spice/div8.spice
.include build/ctrl/ctrl.spice

.subckt jelwake en trim0 trim1 trim2 trim3 ckp ckn ready vdd vss
xctrl clkdiv en pon amp_ok bias_en release vdd vss ctrl
xanalog bias_en en release trim0 trim1 trim2 trim3 ckp ckn ready clkdiv amp_ok pon vdd vss jelwake_analog
.ends jelwake

* every analog block, without the controller
.subckt jelwake_analog bias_en en release trim0 trim1 trim2 trim3 ckp ckn ready clkdiv amp_ok pon vdd vss
xbias bias_en sp sn vg vbn pon vbc tails_on vdd vss bias

* oscillator: core, drain inductor centre-tapped at vdd, gate inductor fed from vg through r_ct
xcore gp gn dp dn sp sn trim0 trim1 trim2 trim3 vdd vss core
xld dp dn vdd ind l=2n
xlg gp gn gc ind l=1.95n
* r_ct about 100 ohm: no differential current, damps the common mode
xrct vg gc vss rppd w=4e-6 l=1.5e-6 m=1 b=0
* start-up kick on the gates as the tails come on
xkick tails_on gp gn vdd vss kick

* gated clock from the drains, retimed through the divider's phases
xgate dp dn release en q8p q8n q4p q4n q2p q2n pon ckp ckn ready vbc vdd vss gate

* divided clock: the divider's latches take the drains through capacitors, with no buffer between
xdiv dp dn q8p q8n q2p q2n q4p q4n vbc pon vdd vss div8
xc2c q8p q8n clkdiv vbn pon vdd vss c2c

* amplitude qualification
xdet dp dn vrect vref vbn pon vdd vss det
xcmp vrect vref clkdiv pon amp_ok vdd vss cmp
.ends jelwake_analog
