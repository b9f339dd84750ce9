v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_vrect lab=vrect}
C {ipin.sym} 120 -200 0 0 {name=p_vref lab=vref}
C {ipin.sym} 240 -200 0 0 {name=p_clkdiv lab=clkdiv}
C {ipin.sym} 360 -200 0 0 {name=p_pon lab=pon}
C {opin.sym} 480 -200 0 0 {name=p_amp_ok lab=amp_ok}
C {iopin.sym} 600 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 720 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT1 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clkdiv}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ten}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {evaluates while clkdiv is high} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MT2 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ten}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pon}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {no evaluation while off} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MI1 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MI2 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MX1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cross-coupled pair} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MX2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MY1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MY2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=clkdiv}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {precharge} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=clkdiv}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=clkdiv}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=clkdiv}
C {lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {equal loads on both sides} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=set}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=reset}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {nor sr latch} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cleared while off} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 800 630 0 1 {name=l87 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l89 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 630 0 1 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=set}
C {lab_pin.sym} 1320 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l102 sig_type=std_logic lab=pon}
C {lab_pin.sym} 280 830 0 1 {name=l103 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l105 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 500 800 0 0 {name=l106 sig_type=std_logic lab=pon}
C {lab_pin.sym} 540 830 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 830 0 1 {name=l111 sig_type=std_logic lab=amp_okb}
C {lab_pin.sym} 800 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {output buffer} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l113 sig_type=std_logic lab=amp_okb}
C {lab_pin.sym} 1020 800 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l118 sig_type=std_logic lab=amp_okb}
C {lab_pin.sym} 1320 830 0 1 {name=l119 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 1320 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=amp_okb}
C {lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1000 0 0 {name=CWAMP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l125 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 260 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 290 1040 0 0 0.2 0.2 {}
T {strongarm comparator: set_b falls when vrect is above vref at the rising clkdiv edge} 0 -320 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -350 0 0 0.3 0.3 {}
