gate driven by the divider's phases, release launched after a rising edge of the /8 output
.param fosc=10g
.param amp=0.3
.param amp_div=0.45
.param t_on=0.3n
.param t_rel_on=3n
.param t_rel_off=5.4n
.param t_en_off={t_rel_off - 0.6n}
.param t_pon_off={t_rel_off + 2n}
.param t_stop={t_pon_off + 0.8n}
.options method=gear reltol=1e-4
.tran 0.5p {t_stop}
.include spice/div8.spice
.include spice/load.spice

* supplies: the divider, the next stage and the bench's drivers have their own
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vload vdd_load 0 {vdd}
vbench vdd_bench 0 {vdd}

* en through 200 ohm from its driver, pon from an inverter pair with the bias's timing
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + 30p} {vdd} {t_en_off} {vdd} {t_en_off + 30p} 0)
ren en_src en 200
vpon pon_src 0 pwl(0 0 {t_on} 0 {t_on + 30p} {vdd} {t_pon_off} {vdd} {t_pon_off + 30p} 0)
xpi1n pon_mid pon_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpi1p pon_mid pon_src vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xpi2n pon pon_mid 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xpi2p pon pon_mid vdd_bench vdd_bench sg13_lv_pmos w=20u l=0.13u ng=1 m=1

* vbn: 0.4 mA from pon into a diode, decoupled as in the bias
xrbias pon vbn 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
xdiode vbn vbn 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 m=1
xcbias vbn 0 cap_cmim w=8e-6 l=8e-6 m=1

* the divider's own reference, on from the start so that the divider runs before release
xrdiv vdd_div vbn_div 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
xddiv vbn_div vbn_div 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 m=1

* 10 GHz drains through 50 ohm a side; the gate's share grows after pon and decays after it falls,
* the divider's runs throughout so that its phase is defined, a little stronger so that the divider
* still divides under the gate's load at ss_hot
vdrive_p dvp_src 0 sin({vdd} {amp_div} {fosc} 0 0 0)
vdrive_n dvn_src 0 sin({vdd} {amp_div} {fosc} 0 0 180)
rdrive_p dvp_src dvp 50
rdrive_n dvn_src dvn 50
venv env 0 pwl(0 0 {t_on + 0.2n} 0 {t_on + 1.2n} 1 {t_pon_off} 1 {t_pon_off + 0.5n} 0)
bdrain_p dp_src 0 v={vdd} + {amp} * v(env) * sin(2 * pi * {fosc} * time)
bdrain_n dn_src 0 v={vdd} - {amp} * v(env) * sin(2 * pi * {fosc} * time)
rdrain_p dp_src dp 50
rdrain_n dn_src dn 50

* divider phases from the product's divider on its own reference; it leaves balance by itself
xdiv dvp dvn q8p q8n q2p q2n q4p q4n vbn_div vdd_div vdd_div 0 div8

* release through a cmos inverter pair, 60 ps source edges
vrel release_src 0 pwl(0 0 {t_rel_on} 0 {t_rel_on + 60p} {vdd} {t_rel_off} {vdd} {t_rel_off + 60p} 0)
xri1n release_b release_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xri1p release_b release_src vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xri2n release release_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xri2p release release_b vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* device under test, the next stage and a gate on ready
xgate dp dn release en q8p q8n q4p q4n q2p q2n pon ckp ckn ready vbn vdd 0 gate
xload ckp ckn vdd_load 0 load
xyn ready_b ready 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xyp ready_b ready vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
save v(ckp) v(ckn) v(release) v(ready) i(vdd) v(q8p) v(q8n)
+ v(xgate.a2p) v(xgate.a2n) v(xgate.ckac_p) v(xgate.ckac_n)
run
write gate_sweep.raw
.endc
.end
