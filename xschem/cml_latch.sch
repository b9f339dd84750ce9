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
C {ipin.sym} -200 340 0 0 {name=p12 lab=pon}
C {iopin.sym} -200 360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=track}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {data pair} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l13 lab=q}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 480 130 0 1 {name=l15 lab=track}
C {lab_pin.sym} 480 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 700 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 740 130 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 740 100 0 1 {name=l20 lab=vss}
T {cross pair as wide as the data pair: gm*R well above one at a balanced clock, so the ring free-runs} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M4 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l21 lab=q}
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 1000 130 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 1000 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M5 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l25 lab=track}
C {lab_pin.sym} 1220 100 0 0 {name=l26 lab=ckg}
C {lab_pin.sym} 1260 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l28 lab=vss}
T {no tail: the track side more than twice the hold side, so the data pair flips the cross pair near 5 GHz} 1270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=ckng}
C {lab_pin.sym} 1520 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 1740 100 0 0 {name=l46 lab=hb}
C {lab_pin.sym} 1780 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 100 0 1 {name=l48 lab=vss}
T {hold helper: on vbn it gives the slower stages the hysteresis that keeps their preset} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 1 {name=l33 lab=ck}
C {lab_pin.sym} 200 350 0 1 {name=l34 lab=ckg}
T {9 fF} 230 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 320 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l35 lab=ckn}
C {lab_pin.sym} 460 350 0 1 {name=l36 lab=ckng}
C {sg13g2_pr/rhigh.sym} 720 320 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 720 350 0 1 {name=l38 lab=ckg}
T {about 6 kohm, bypassed until vbn has settled} 750 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 320 0 0 {name=R4 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 980 350 0 1 {name=l40 lab=ckng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 320 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l60 lab=vbn}
C {lab_pin.sym} 1220 320 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 1260 350 0 1 {name=l62 lab=ckg}
C {lab_pin.sym} 1260 320 0 1 {name=l63 lab=vss}
T {bias bypass: the clock gates follow vbn directly while bp is high} 1270 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l64 lab=vbn}
C {lab_pin.sym} 1480 320 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 1520 350 0 1 {name=l66 lab=ckng}
C {lab_pin.sym} 1520 320 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 320 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 1 {name=l68 lab=bp}
C {lab_pin.sym} 1740 320 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1780 350 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l71 lab=vss}
T {vbn sense, a clock device's length: bp falls once vbn is near its level at every corner} 1790 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 320 0 0 {name=MS2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2000 320 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2040 350 0 1 {name=l74 lab=bp}
C {lab_pin.sym} 2040 320 0 1 {name=l75 lab=vdd}
T {about 2 uA: no current in power-down, where vbn sits at vss} 2050 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l76 lab=q}
C {lab_pin.sym} 180 540 0 0 {name=l77 lab=bp}
C {lab_pin.sym} 220 570 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l79 lab=vss}
T {preset: q held low until vbn has settled, so the latch starts far from balance} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l80 lab=lq}
C {lab_pin.sym} 440 540 0 0 {name=l81 lab=pon_b}
C {lab_pin.sym} 480 570 0 1 {name=l82 lab=topq}
C {lab_pin.sym} 480 540 0 1 {name=l83 lab=vdd}
T {load header: off in power-down, so the preset draws nothing} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l84 lab=lqn}
C {lab_pin.sym} 700 540 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 740 570 0 1 {name=l86 lab=topqn}
C {lab_pin.sym} 740 540 0 1 {name=l87 lab=vdd}
T {matching header, always on} 750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 540 0 0 {name=R1 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 510 0 1 {name=l41 lab=topqn}
C {lab_pin.sym} 980 570 0 1 {name=l42 lab=qn}
T {about 7.4 kohm} 1010 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 540 0 0 {name=R2 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 510 0 1 {name=l43 lab=topq}
C {lab_pin.sym} 1240 570 0 1 {name=l44 lab=q}
C {sg13g2_pr/rppd.sym} 1500 540 0 0 {name=R5 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 510 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1500 570 0 1 {name=l50 lab=lqn}
T {upper load segments, shorted by lq and lqn on vdd. about 13.7 kohm in all when open, so the last stage free-runs below 1.35 GHz at ff_hot} 1530 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 540 0 0 {name=R6 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1760 570 0 1 {name=l52 lab=lq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 540 0 0 {name=MI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 510 0 1 {name=l88 lab=pon_b}
C {lab_pin.sym} 2000 540 0 0 {name=l89 lab=pon}
C {lab_pin.sym} 2040 570 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2040 540 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 540 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 510 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2260 540 0 0 {name=l93 lab=pon}
C {lab_pin.sym} 2300 570 0 1 {name=l94 lab=pon_b}
C {lab_pin.sym} 2300 540 0 1 {name=l95 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1760 760 0 0 {name=CWQ model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1760 730 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1760 790 0 1 {name=l54 lab=vss}
T {wire estimate} 1790 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 760 0 0 {name=CWQN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l55 lab=qn}
C {lab_pin.sym} 2020 790 0 1 {name=l56 lab=vss}
T {wire estimate} 2050 810 0 0 0.2 0.2 {}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -100 0 0 0.3 0.3 {}
T {one unit of about 0.12 mA, taken with m = 2 and 3 by the latches of stage 2 and m = 2 by stage 3. clock gates ac-coupled and biased from vbn} -200 -130 0 0 0.3 0.3 {}
