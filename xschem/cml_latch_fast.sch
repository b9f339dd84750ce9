v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=d}
C {ipin.sym} -200 40 0 0 {name=p1 lab=dn}
C {ipin.sym} -200 80 0 0 {name=p2 lab=ck}
C {ipin.sym} -200 120 0 0 {name=p3 lab=ckn}
C {opin.sym} -200 160 0 0 {name=p4 lab=q}
C {opin.sym} -200 200 0 0 {name=p5 lab=qn}
C {ipin.sym} -200 240 0 0 {name=p9 lab=hb}
C {iopin.sym} -200 280 0 0 {name=p10 lab=lq}
C {iopin.sym} -200 300 0 0 {name=p11 lab=lqn}
C {ipin.sym} -200 320 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=track}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {data pair, narrow for speed} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l13 lab=q}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 480 130 0 1 {name=l15 lab=track}
C {lab_pin.sym} 480 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 700 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 740 130 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 740 100 0 1 {name=l20 lab=vss}
T {cross pair} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l21 lab=q}
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 1000 130 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 1000 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M5 l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l25 lab=track}
C {lab_pin.sym} 1220 100 0 0 {name=l26 lab=ckg}
C {lab_pin.sym} 1260 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l28 lab=vss}
T {no tail: track side twice the hold side, so the data pair flips the cross pair} 1270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6 l=0.13u w=1.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=ckng}
C {lab_pin.sym} 1520 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 1 {name=l33 lab=ck}
C {lab_pin.sym} 200 350 0 1 {name=l34 lab=ckg}
T {9 fF, about twice the clock gate} 230 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 320 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l35 lab=ckn}
C {lab_pin.sym} 460 350 0 1 {name=l36 lab=ckng}
C {sg13g2_pr/rhigh.sym} 720 320 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 720 350 0 1 {name=l38 lab=ckg}
T {about 6 kohm: the clock gates follow vbn as it comes up, and the 2.5 GHz stage keeps most of its clock} 750 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 320 0 0 {name=R4 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 980 350 0 1 {name=l40 lab=ckng}
C {sg13g2_pr/rppd.sym} 1240 320 0 0 {name=R1 w=0.5e-6 l=14.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=lqn}
C {lab_pin.sym} 1240 350 0 1 {name=l42 lab=qn}
T {about 7.4 kohm with lq on vdd. qn 5% higher, so that a start with no mismatch leaves the balanced state} 1270 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 320 0 0 {name=R2 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 290 0 1 {name=l43 lab=lq}
C {lab_pin.sym} 1500 350 0 1 {name=l44 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=M7 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 1740 100 0 0 {name=l46 lab=hb}
C {lab_pin.sym} 1780 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 100 0 1 {name=l48 lab=vss}
T {hold helper: on vbn it evens the hold side with the track side at a balanced clock, so the stage starts by itself} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 320 0 0 {name=R5 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 350 0 1 {name=l50 lab=lqn}
T {upper load segments, shorted by lq and lqn on vdd. about 10.4 kohm in all when open} 2050 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 320 0 0 {name=R6 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2280 350 0 1 {name=l52 lab=lq}
C {sg13g2_pr/cap_cpara.sym} 1760 520 0 0 {name=CWQ model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1760 490 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1760 550 0 1 {name=l54 lab=vss}
T {wire estimate} 1790 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 520 0 0 {name=CWQN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l55 lab=qn}
C {lab_pin.sym} 2020 550 0 1 {name=l56 lab=vss}
T {wire estimate} 2050 570 0 0 0.2 0.2 {}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -100 0 0 0.3 0.3 {}
T {one unit of about 0.1 mA, taken with m = 8, 2 and 1 by the three stages. clock gates ac-coupled and biased from vbn. the first stage runs with hb on vss and lq on vdd, the last with hb on vbn and lq open} -200 -130 0 0 0.3 0.3 {}
