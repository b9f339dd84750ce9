v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {opin.sym} -200 80 0 0 {name=p2 lab=clkdiv}
C {ipin.sym} -200 120 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 160 0 0 {name=p4 lab=pon}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 180 100 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
T {input pair} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l11 lab=sb}
C {lab_pin.sym} 440 100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 480 130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 480 100 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 700 100 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 740 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l18 lab=vss}
T {0.3 mA tail} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l20 lab=sa}
C {lab_pin.sym} 1000 130 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 1000 100 0 1 {name=l22 lab=vdd}
T {wide diodes keep the pair out of triode} 1010 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=sb}
C {lab_pin.sym} 1260 130 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 1260 100 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l28 lab=sa}
C {lab_pin.sym} 1520 130 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 1520 100 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 180 320 0 0 {name=l32 lab=mid}
C {lab_pin.sym} 220 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 1 {name=l35 lab=swing}
C {lab_pin.sym} 440 320 0 0 {name=l36 lab=mid}
C {lab_pin.sym} 480 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 480 320 0 1 {name=l38 lab=vss}
T {pulls down when inp is high} 490 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 700 320 0 0 {name=l40 lab=sb}
C {lab_pin.sym} 740 350 0 1 {name=l41 lab=swing}
C {lab_pin.sym} 740 320 0 1 {name=l42 lab=vdd}
T {pulls up when inn is high} 750 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 960 320 0 0 {name=l44 lab=swing}
C {lab_pin.sym} 1000 350 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1000 320 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=swing}
C {lab_pin.sym} 1260 350 0 1 {name=l49 lab=x1}
C {lab_pin.sym} 1260 320 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l51 lab=x2}
C {lab_pin.sym} 1480 320 0 0 {name=l52 lab=x1}
C {lab_pin.sym} 1520 350 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 180 540 0 0 {name=l56 lab=x1}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 220 540 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l59 lab=clkdiv}
C {lab_pin.sym} 440 540 0 0 {name=l60 lab=x2}
C {lab_pin.sym} 480 570 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 480 540 0 1 {name=l62 lab=vss}
T {drives about 35 fF} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 700 540 0 0 {name=l64 lab=x2}
C {lab_pin.sym} 740 570 0 1 {name=l65 lab=clkdiv}
C {lab_pin.sym} 740 540 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 960 540 0 0 {name=l68 lab=pon}
C {lab_pin.sym} 1000 570 0 1 {name=l69 lab=sa}
C {lab_pin.sym} 1000 540 0 1 {name=l70 lab=vdd}
T {power-down: mirrors off} 1010 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 540 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 540 0 0 {name=l72 lab=pon}
C {lab_pin.sym} 1260 570 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 1260 540 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1480 540 0 0 {name=l76 lab=pon}
C {lab_pin.sym} 1520 570 0 1 {name=l77 lab=swing}
C {lab_pin.sym} 1520 540 0 1 {name=l78 lab=vdd}
T {power-down: parks clkdiv at vss} 1530 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l79 lab=mid}
C {lab_pin.sym} 180 760 0 0 {name=l80 lab=ponn}
C {lab_pin.sym} 220 790 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l82 lab=vss}
T {power-down: lower mirror off} 230 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 1 {name=l83 lab=ponn}
C {lab_pin.sym} 440 760 0 0 {name=l84 lab=pon}
C {lab_pin.sym} 480 790 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 480 760 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 700 760 0 0 {name=l88 lab=pon}
C {lab_pin.sym} 740 790 0 1 {name=l89 lab=ponn}
C {lab_pin.sym} 740 760 0 1 {name=l90 lab=vdd}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -100 0 0 0.3 0.3 {}
