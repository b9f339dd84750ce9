v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {opin.sym} -200 80 0 0 {name=p2 lab=outp}
C {opin.sym} -200 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 180 100 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
T {steers 1 mA from 0.15 V per side} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 440 100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 480 130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 480 100 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 700 100 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 740 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l18 lab=vss}
T {1.0 mA tail} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 100 0 0 {name=R1 w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 980 130 0 1 {name=l20 lab=outn}
T {about 450 ohm, 0.45 V swing} 1010 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R2 w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1240 130 0 1 {name=l22 lab=outp}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -100 0 0 0.3 0.3 {}
