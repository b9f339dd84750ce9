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
C {ipin.sym} -200 240 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=track}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {wide, low vgs over the clock pair} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l13 lab=q}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 480 130 0 1 {name=l15 lab=track}
C {lab_pin.sym} 480 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 700 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 740 130 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 740 100 0 1 {name=l20 lab=vss}
T {cross-coupled pair} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l21 lab=q}
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 1000 130 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 1000 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l25 lab=track}
C {lab_pin.sym} 1220 100 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1260 130 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1260 100 0 1 {name=l28 lab=vss}
T {narrow: its vgs exceeds the data pair's, keeping it out of triode} 1270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 1520 130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M7 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 180 320 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l36 lab=vss}
T {runs near 0.1 V vds: the clock pair sets about 0.36 mA} 230 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 320 0 0 {name=R1 w=0.5e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 350 0 1 {name=l38 lab=qn}
T {about 1.8 kohm} 490 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=R2 w=0.5e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 350 0 1 {name=l40 lab=q}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -100 0 0 0.3 0.3 {}
