* next-stage cml input, on its own supply
.subckt load ckp ckn vdd_load vss

* input pair
xm1 outn ckp tail vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xm2 outp ckn tail vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xr1 vdd_load outn vss rppd w=2e-6 l=3.2e-6 m=1 b=0
xr2 vdd_load outp vss rppd w=2e-6 l=3.2e-6 m=1 b=0

* 1 mA tail from its own 50 uA reference
xrref vdd_load bias vss rppd w=0.5e-6 l=20e-6 m=1 b=0
xmref bias bias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
xmt tail bias vss vss sg13_lv_nmos w=20u l=0.26u ng=4 m=1

* wire to the next stage, 30 fF a side
xcp ckp vss cap_cmim w=4.47e-6 l=4.47e-6 m=1
xcn ckn vss cap_cmim w=4.47e-6 l=4.47e-6 m=1
.ends load
