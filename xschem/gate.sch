v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ckp_in}
C {ipin.sym} -200 40 0 0 {name=p1 lab=ckn_in}
C {ipin.sym} -200 80 0 0 {name=p2 lab=release}
C {ipin.sym} -200 120 0 0 {name=p3 lab=pon}
C {opin.sym} -200 160 0 0 {name=p4 lab=ckp}
C {opin.sym} -200 200 0 0 {name=p5 lab=ckn}
C {ipin.sym} -200 240 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vss}
T {release to cml} -200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=release_n}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=release}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}
T {release buffer} 30 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l6 lab=release}
C {lab_pin.sym} 280 630 0 1 {name=l7 lab=release_n}
C {lab_pin.sym} 280 600 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l9 lab=release_p}
C {lab_pin.sym} 500 600 0 0 {name=l10 lab=release_n}
C {lab_pin.sym} 540 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l14 lab=release_n}
C {lab_pin.sym} 800 630 0 1 {name=l15 lab=release_p}
C {lab_pin.sym} 800 600 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=Ms1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l17 lab=s_n}
C {lab_pin.sym} 1020 600 0 0 {name=l18 lab=release_p}
C {lab_pin.sym} 1060 630 0 1 {name=l19 lab=s_tail}
C {lab_pin.sym} 1060 600 0 1 {name=l20 lab=vss}
T {rail-to-rail inputs steer fully} 1070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l21 lab=s_p}
C {lab_pin.sym} 1280 600 0 0 {name=l22 lab=release_n}
C {lab_pin.sym} 1320 630 0 1 {name=l23 lab=s_tail}
C {lab_pin.sym} 1320 600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=Mst l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l25 lab=s_tail}
C {lab_pin.sym} 1540 600 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1580 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l28 lab=vss}
T {0.2 mA tail} 1590 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=Rs1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1820 630 0 1 {name=l30 lab=s_n}
T {same levels as the latches} 1850 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 600 0 0 {name=Rs2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2080 630 0 1 {name=l32 lab=s_p}
T {m1 latch} -200 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mm1d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=m1_n}
C {lab_pin.sym} -20 900 0 0 {name=l34 lab=s_p}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=m1_track}
C {lab_pin.sym} 20 900 0 1 {name=l36 lab=vss}
T {small: only switches, keeps q light} 30 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=Mm1d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l37 lab=m1_p}
C {lab_pin.sym} 240 900 0 0 {name=l38 lab=s_n}
C {lab_pin.sym} 280 930 0 1 {name=l39 lab=m1_track}
C {lab_pin.sym} 280 900 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=Mm1x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l41 lab=m1_n}
C {lab_pin.sym} 500 900 0 0 {name=l42 lab=m1_p}
C {lab_pin.sym} 540 930 0 1 {name=l43 lab=m1_hold}
C {lab_pin.sym} 540 900 0 1 {name=l44 lab=vss}
T {cross pair twice the data pair for loop gain} 550 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=Mm1x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l45 lab=m1_p}
C {lab_pin.sym} 760 900 0 0 {name=l46 lab=m1_n}
C {lab_pin.sym} 800 930 0 1 {name=l47 lab=m1_hold}
C {lab_pin.sym} 800 900 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=Mm1c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l49 lab=m1_track}
C {lab_pin.sym} 1020 900 0 0 {name=l50 lab=ckn_in}
C {lab_pin.sym} 1060 930 0 1 {name=l51 lab=m1_tail}
C {lab_pin.sym} 1060 900 0 1 {name=l52 lab=vss}
T {small clock pair, light load on the clock buffer} 1070 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=Mm1c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l53 lab=m1_hold}
C {lab_pin.sym} 1280 900 0 0 {name=l54 lab=ckp_in}
C {lab_pin.sym} 1320 930 0 1 {name=l55 lab=m1_tail}
C {lab_pin.sym} 1320 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=Mm1t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l57 lab=m1_tail}
C {lab_pin.sym} 1540 900 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1580 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 900 0 1 {name=l60 lab=vss}
T {0.3 mA tail} 1590 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 900 0 0 {name=Rm11 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1820 930 0 1 {name=l62 lab=m1_n}
T {about 2 kohm, 0.5 to 0.6 V swing for loop gain} 1850 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 900 0 0 {name=Rm12 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2080 930 0 1 {name=l64 lab=m1_p}
T {f1 latch} -200 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mf1d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=f1_n}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=m1_p}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=f1_track}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=Mf1d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l69 lab=f1_p}
C {lab_pin.sym} 240 1200 0 0 {name=l70 lab=m1_n}
C {lab_pin.sym} 280 1230 0 1 {name=l71 lab=f1_track}
C {lab_pin.sym} 280 1200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=Mf1x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l73 lab=f1_n}
C {lab_pin.sym} 500 1200 0 0 {name=l74 lab=f1_p}
C {lab_pin.sym} 540 1230 0 1 {name=l75 lab=f1_hold}
C {lab_pin.sym} 540 1200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=Mf1x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l77 lab=f1_p}
C {lab_pin.sym} 760 1200 0 0 {name=l78 lab=f1_n}
C {lab_pin.sym} 800 1230 0 1 {name=l79 lab=f1_hold}
C {lab_pin.sym} 800 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=Mf1c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l81 lab=f1_track}
C {lab_pin.sym} 1020 1200 0 0 {name=l82 lab=ckp_in}
C {lab_pin.sym} 1060 1230 0 1 {name=l83 lab=f1_tail}
C {lab_pin.sym} 1060 1200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=Mf1c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l85 lab=f1_hold}
C {lab_pin.sym} 1280 1200 0 0 {name=l86 lab=ckn_in}
C {lab_pin.sym} 1320 1230 0 1 {name=l87 lab=f1_tail}
C {lab_pin.sym} 1320 1200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=Mf1t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l89 lab=f1_tail}
C {lab_pin.sym} 1540 1200 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1580 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=Rf11 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l94 lab=f1_n}
C {sg13g2_pr/rppd.sym} 2080 1200 0 0 {name=Rf12 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2080 1230 0 1 {name=l96 lab=f1_p}
T {m2 latch} -200 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mm2d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l97 lab=m2_n}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=f1_p}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=m2_track}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1500 0 0 {name=Mm2d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 1 {name=l101 lab=m2_p}
C {lab_pin.sym} 240 1500 0 0 {name=l102 lab=f1_n}
C {lab_pin.sym} 280 1530 0 1 {name=l103 lab=m2_track}
C {lab_pin.sym} 280 1500 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=Mm2x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l105 lab=m2_n}
C {lab_pin.sym} 500 1500 0 0 {name=l106 lab=m2_p}
C {lab_pin.sym} 540 1530 0 1 {name=l107 lab=m2_hold}
C {lab_pin.sym} 540 1500 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=Mm2x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l109 lab=m2_p}
C {lab_pin.sym} 760 1500 0 0 {name=l110 lab=m2_n}
C {lab_pin.sym} 800 1530 0 1 {name=l111 lab=m2_hold}
C {lab_pin.sym} 800 1500 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=Mm2c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l113 lab=m2_track}
C {lab_pin.sym} 1020 1500 0 0 {name=l114 lab=ckn_in}
C {lab_pin.sym} 1060 1530 0 1 {name=l115 lab=m2_tail}
C {lab_pin.sym} 1060 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=Mm2c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l117 lab=m2_hold}
C {lab_pin.sym} 1280 1500 0 0 {name=l118 lab=ckp_in}
C {lab_pin.sym} 1320 1530 0 1 {name=l119 lab=m2_tail}
C {lab_pin.sym} 1320 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=Mm2t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l121 lab=m2_tail}
C {lab_pin.sym} 1540 1500 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1580 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1500 0 0 {name=Rm21 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1470 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 1530 0 1 {name=l126 lab=m2_n}
C {sg13g2_pr/rppd.sym} 2080 1500 0 0 {name=Rm22 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2080 1530 0 1 {name=l128 lab=m2_p}
T {f2 latch} -200 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mf2d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l129 lab=f2_n}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=m2_p}
C {lab_pin.sym} 20 1830 0 1 {name=l131 lab=f2_track}
C {lab_pin.sym} 20 1800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=Mf2d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l133 lab=f2_p}
C {lab_pin.sym} 240 1800 0 0 {name=l134 lab=m2_n}
C {lab_pin.sym} 280 1830 0 1 {name=l135 lab=f2_track}
C {lab_pin.sym} 280 1800 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=Mf2x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l137 lab=f2_n}
C {lab_pin.sym} 500 1800 0 0 {name=l138 lab=f2_p}
C {lab_pin.sym} 540 1830 0 1 {name=l139 lab=f2_hold}
C {lab_pin.sym} 540 1800 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=Mf2x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l141 lab=f2_p}
C {lab_pin.sym} 760 1800 0 0 {name=l142 lab=f2_n}
C {lab_pin.sym} 800 1830 0 1 {name=l143 lab=f2_hold}
C {lab_pin.sym} 800 1800 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=Mf2c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l145 lab=f2_track}
C {lab_pin.sym} 1020 1800 0 0 {name=l146 lab=ckp_in}
C {lab_pin.sym} 1060 1830 0 1 {name=l147 lab=f2_tail}
C {lab_pin.sym} 1060 1800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=Mf2c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l149 lab=f2_hold}
C {lab_pin.sym} 1280 1800 0 0 {name=l150 lab=ckn_in}
C {lab_pin.sym} 1320 1830 0 1 {name=l151 lab=f2_tail}
C {lab_pin.sym} 1320 1800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=Mf2t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l153 lab=f2_tail}
C {lab_pin.sym} 1540 1800 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1580 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 1800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1800 0 0 {name=Rf21 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1820 1830 0 1 {name=l158 lab=f2_n}
C {sg13g2_pr/rppd.sym} 2080 1800 0 0 {name=Rf22 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2080 1830 0 1 {name=l160 lab=f2_p}
T {m3 latch} -200 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mm3d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l161 lab=m3_n}
C {lab_pin.sym} -20 2100 0 0 {name=l162 lab=f2_p}
C {lab_pin.sym} 20 2130 0 1 {name=l163 lab=m3_track}
C {lab_pin.sym} 20 2100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2100 0 0 {name=Mm3d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2070 0 1 {name=l165 lab=m3_p}
C {lab_pin.sym} 240 2100 0 0 {name=l166 lab=f2_n}
C {lab_pin.sym} 280 2130 0 1 {name=l167 lab=m3_track}
C {lab_pin.sym} 280 2100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=Mm3x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l169 lab=m3_n}
C {lab_pin.sym} 500 2100 0 0 {name=l170 lab=m3_p}
C {lab_pin.sym} 540 2130 0 1 {name=l171 lab=m3_hold}
C {lab_pin.sym} 540 2100 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2100 0 0 {name=Mm3x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l173 lab=m3_p}
C {lab_pin.sym} 760 2100 0 0 {name=l174 lab=m3_n}
C {lab_pin.sym} 800 2130 0 1 {name=l175 lab=m3_hold}
C {lab_pin.sym} 800 2100 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=Mm3c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 1 {name=l177 lab=m3_track}
C {lab_pin.sym} 1020 2100 0 0 {name=l178 lab=ckn_in}
C {lab_pin.sym} 1060 2130 0 1 {name=l179 lab=m3_tail}
C {lab_pin.sym} 1060 2100 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2100 0 0 {name=Mm3c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 1 {name=l181 lab=m3_hold}
C {lab_pin.sym} 1280 2100 0 0 {name=l182 lab=ckp_in}
C {lab_pin.sym} 1320 2130 0 1 {name=l183 lab=m3_tail}
C {lab_pin.sym} 1320 2100 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=Mm3t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 1 {name=l185 lab=m3_tail}
C {lab_pin.sym} 1540 2100 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 1580 2130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1580 2100 0 1 {name=l188 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 2100 0 0 {name=Rm31 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2070 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1820 2130 0 1 {name=l190 lab=m3_n}
C {sg13g2_pr/rppd.sym} 2080 2100 0 0 {name=Rm32 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2070 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2080 2130 0 1 {name=l192 lab=m3_p}
T {f3 latch} -200 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mf3d1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=f3_n}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=m3_p}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=f3_track}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=Mf3d2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l197 lab=f3_p}
C {lab_pin.sym} 240 2400 0 0 {name=l198 lab=m3_n}
C {lab_pin.sym} 280 2430 0 1 {name=l199 lab=f3_track}
C {lab_pin.sym} 280 2400 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=Mf3x1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l201 lab=f3_n}
C {lab_pin.sym} 500 2400 0 0 {name=l202 lab=f3_p}
C {lab_pin.sym} 540 2430 0 1 {name=l203 lab=f3_hold}
C {lab_pin.sym} 540 2400 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=Mf3x2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l205 lab=f3_p}
C {lab_pin.sym} 760 2400 0 0 {name=l206 lab=f3_n}
C {lab_pin.sym} 800 2430 0 1 {name=l207 lab=f3_hold}
C {lab_pin.sym} 800 2400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=Mf3c1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l209 lab=f3_track}
C {lab_pin.sym} 1020 2400 0 0 {name=l210 lab=ckp_in}
C {lab_pin.sym} 1060 2430 0 1 {name=l211 lab=f3_tail}
C {lab_pin.sym} 1060 2400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=Mf3c2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l213 lab=f3_hold}
C {lab_pin.sym} 1280 2400 0 0 {name=l214 lab=ckn_in}
C {lab_pin.sym} 1320 2430 0 1 {name=l215 lab=f3_tail}
C {lab_pin.sym} 1320 2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=Mf3t l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l217 lab=f3_tail}
C {lab_pin.sym} 1540 2400 0 0 {name=l218 lab=vbn}
C {lab_pin.sym} 1580 2430 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 2400 0 0 {name=Rf31 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2370 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1820 2430 0 1 {name=l222 lab=f3_n}
C {sg13g2_pr/rppd.sym} 2080 2400 0 0 {name=Rf32 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2370 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2080 2430 0 1 {name=l224 lab=f3_p}
T {g latch} -200 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mgd1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l225 lab=en_n}
C {lab_pin.sym} -20 2700 0 0 {name=l226 lab=f3_p}
C {lab_pin.sym} 20 2730 0 1 {name=l227 lab=g_track}
C {lab_pin.sym} 20 2700 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=Mgd2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2670 0 1 {name=l229 lab=en_p}
C {lab_pin.sym} 240 2700 0 0 {name=l230 lab=f3_n}
C {lab_pin.sym} 280 2730 0 1 {name=l231 lab=g_track}
C {lab_pin.sym} 280 2700 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=Mgx1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l233 lab=en_n}
C {lab_pin.sym} 500 2700 0 0 {name=l234 lab=en_p}
C {lab_pin.sym} 540 2730 0 1 {name=l235 lab=g_hold}
C {lab_pin.sym} 540 2700 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2700 0 0 {name=Mgx2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l237 lab=en_p}
C {lab_pin.sym} 760 2700 0 0 {name=l238 lab=en_n}
C {lab_pin.sym} 800 2730 0 1 {name=l239 lab=g_hold}
C {lab_pin.sym} 800 2700 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=Mgc1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l241 lab=g_track}
C {lab_pin.sym} 1020 2700 0 0 {name=l242 lab=ckn_in}
C {lab_pin.sym} 1060 2730 0 1 {name=l243 lab=g_tail}
C {lab_pin.sym} 1060 2700 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=Mgc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 1 {name=l245 lab=g_hold}
C {lab_pin.sym} 1280 2700 0 0 {name=l246 lab=ckp_in}
C {lab_pin.sym} 1320 2730 0 1 {name=l247 lab=g_tail}
C {lab_pin.sym} 1320 2700 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2700 0 0 {name=Mgt l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 1 {name=l249 lab=g_tail}
C {lab_pin.sym} 1540 2700 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 1580 2730 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1580 2700 0 1 {name=l252 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 2700 0 0 {name=Rg1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2670 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1820 2730 0 1 {name=l254 lab=en_n}
C {sg13g2_pr/rppd.sym} 2080 2700 0 0 {name=Rg2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2670 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2080 2730 0 1 {name=l256 lab=en_p}
T {and} -200 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Ma1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l257 lab=a_up}
C {lab_pin.sym} -20 3000 0 0 {name=l258 lab=en_p}
C {lab_pin.sym} 20 3030 0 1 {name=l259 lab=a_tail}
C {lab_pin.sym} 20 3000 0 1 {name=l260 lab=vss}
T {wide: runs as a switch under the clock pair} 30 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3000 0 0 {name=Ma2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 1 {name=l261 lab=ckp}
C {lab_pin.sym} 240 3000 0 0 {name=l262 lab=en_n}
C {lab_pin.sym} 280 3030 0 1 {name=l263 lab=a_tail}
C {lab_pin.sym} 280 3000 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=Mu1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l265 lab=ckn}
C {lab_pin.sym} 500 3000 0 0 {name=l266 lab=ckp_in}
C {lab_pin.sym} 540 3030 0 1 {name=l267 lab=a_up}
C {lab_pin.sym} 540 3000 0 1 {name=l268 lab=vss}
T {clock pair, 1.2 mA into 60 fF a side} 550 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3000 0 0 {name=Mu2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l269 lab=ckp}
C {lab_pin.sym} 760 3000 0 0 {name=l270 lab=ckn_in}
C {lab_pin.sym} 800 3030 0 1 {name=l271 lab=a_up}
C {lab_pin.sym} 800 3000 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=Mat l=0.26u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l273 lab=a_tail}
C {lab_pin.sym} 1020 3000 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 1060 3030 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1060 3000 0 1 {name=l276 lab=vss}
T {1.2 mA tail} 1070 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 3000 0 0 {name=Rap w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2970 0 1 {name=l277 lab=ckp_top}
C {lab_pin.sym} 1300 3030 0 1 {name=l278 lab=ckp}
T {about 290 ohm, wide band into the load} 1330 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 3000 0 0 {name=Ran w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2970 0 1 {name=l279 lab=ckn_top}
C {lab_pin.sym} 1560 3030 0 1 {name=l280 lab=ckn}
T {output hold} -200 3220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=Mhp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l282 lab=load_n}
C {lab_pin.sym} 20 3330 0 1 {name=l283 lab=ckp_top}
C {lab_pin.sym} 20 3300 0 1 {name=l284 lab=vdd}
T {opens ckp's load, so ckp sits a threshold below ckn with the tails off} 30 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3300 0 0 {name=Mhn l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3270 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 240 3300 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 280 3330 0 1 {name=l287 lab=ckn_top}
C {lab_pin.sym} 280 3300 0 1 {name=l288 lab=vdd}
T {dummy, matches ckn's load} 290 3350 0 0 0.2 0.2 {}
T {load_n = !(release | pon & load): set by release, cleared when pon falls, so the hold covers the tails' turn-on and turn-off} -200 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Mo1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l289 lab=load_n}
C {lab_pin.sym} -20 3600 0 0 {name=l290 lab=release_p}
C {lab_pin.sym} 20 3630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3600 0 0 {name=Mo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3570 0 1 {name=l293 lab=load_n}
C {lab_pin.sym} 240 3600 0 0 {name=l294 lab=pon}
C {lab_pin.sym} 280 3630 0 1 {name=l295 lab=o_mid}
C {lab_pin.sym} 280 3600 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=Mo3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3570 0 1 {name=l297 lab=o_mid}
C {lab_pin.sym} 500 3600 0 0 {name=l298 lab=load}
C {lab_pin.sym} 540 3630 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 540 3600 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3600 0 0 {name=Mo4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3570 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 760 3600 0 0 {name=l302 lab=release_p}
C {lab_pin.sym} 800 3630 0 1 {name=l303 lab=o_top}
C {lab_pin.sym} 800 3600 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=Mo5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3570 0 1 {name=l305 lab=o_top}
C {lab_pin.sym} 1020 3600 0 0 {name=l306 lab=pon}
C {lab_pin.sym} 1060 3630 0 1 {name=l307 lab=load_n}
C {lab_pin.sym} 1060 3600 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3600 0 0 {name=Mo6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3570 0 1 {name=l309 lab=o_top}
C {lab_pin.sym} 1280 3600 0 0 {name=l310 lab=load}
C {lab_pin.sym} 1320 3630 0 1 {name=l311 lab=load_n}
C {lab_pin.sym} 1320 3600 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3600 0 0 {name=Mo7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3570 0 1 {name=l313 lab=load}
C {lab_pin.sym} 1540 3600 0 0 {name=l314 lab=load_n}
C {lab_pin.sym} 1580 3630 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1580 3600 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3600 0 0 {name=Mo8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3570 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1800 3600 0 0 {name=l318 lab=load_n}
C {lab_pin.sym} 1840 3630 0 1 {name=l319 lab=load}
C {lab_pin.sym} 1840 3600 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 1 {name=l321 lab=ckp_in}
C {lab_pin.sym} 0 3930 0 1 {name=l322 lab=vss}
T {wire estimate, clock to every latch} 30 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 3900 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 3870 0 1 {name=l323 lab=ckn_in}
C {lab_pin.sym} 260 3930 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 3900 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 3870 0 1 {name=l325 lab=ckp}
C {lab_pin.sym} 520 3930 0 1 {name=l326 lab=vss}
T {wire estimate} 550 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 3900 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 3870 0 1 {name=l327 lab=ckn}
C {lab_pin.sym} 780 3930 0 1 {name=l328 lab=vss}
T {junction areas and perimeters left 0, computed by the kit from w and ng} -200 -200 0 0 0.3 0.3 {}
T {retiming count
tau of one latch, from the growth of q - qn in hold (ac of the held latch at its balance point):
34 ps at ss_cold, 45 ps at ss_hot, 36 ps at tt.
each latch in hold gives about half a period less a 15 ps hand-off, so one flip-flop gives t_r = 70 ps.
one enable and one disable per us, 2e6 events a second: once in ten years needs P < 1.6e-15 per event.
P = (T_window / T_ck) exp(-t_r / tau) with T_window / T_ck = 0.2 needs t_r > 32.5 tau,
1.1 ns at ss_cold and 1.5 ns at ss_hot, that is 16 and 21 flip-flops.
three flip-flops are drawn: P = 0.2 exp(-210 / 45) = 1.9e-3 per event at ss_hot, about one failure
every 0.3 ms. the target is not met by retiming on ck with this latch.} 1200 -300 0 0 0.25 0.25 {}
