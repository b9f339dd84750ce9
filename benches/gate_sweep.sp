gate with release swept against the clock
.param release_delay=0p
.param release_rise=1
* falls start from a clock that has run 2 ns, so that the slow corners have settled
.param t_release={1.5n + release_delay + 1n * (1 - release_rise)}
.param t_off={t_release + 2n + 10n * release_rise}
.options method=gear reltol=1e-4
.include spice/load.spice

* supplies and bias reference
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vpon pon 0 pwl(0 0 100p 0 120p {vdd} {t_off} {vdd} {t_off + 20p} 0)
vpon_n pon_n 0 pwl(0 {vdd} 100p {vdd} 120p 0 {t_off} 0 {t_off + 20p} {vdd})
iref vdd vbn_feed pwl(0 0 100p 0 120p 400u {t_off} 400u {t_off + 20p} 0)
rfeed vbn_feed vbn 1
xref vbn vbn 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 m=1
xclamp vbn pon_n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* 10 GHz oscillator drains through 50 ohm a side
vosc_p osc_src_p 0 sin({vdd} 0.3 10g 0 0 0)
vosc_n osc_src_n 0 sin({vdd} 0.3 10g 0 0 180)
rosc_p osc_src_p dp 50
rosc_n osc_src_n dn 50

* release through a cmos inverter pair, 60 ps source edges
vrel release_src 0 pwl(0 0 300p 0 360p {vdd * (1 - release_rise)} {t_release} {vdd * (1 - release_rise)}
+ {t_release + 60p} {vdd * release_rise})
xi1n release_b release_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xi1p release_b release_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xi2n release release_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xi2p release release_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* device under test
xgate dp dn release pon ckp ckn vbn vdd 0 gate
xload ckp ckn vdd_load 0 load

.tran 0.5p 5.4n
.control
run
write gate_sweep.raw v(ckp) v(ckn) v(release) v(pon) i(vdd)
.endc
.end
