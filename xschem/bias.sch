v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_bias_en lab=bias_en}
C {iopin.sym} 120 -200 0 0 {name=p_sp lab=sp}
C {iopin.sym} 240 -200 0 0 {name=p_sn lab=sn}
C {opin.sym} 360 -200 0 0 {name=p_vg lab=vg}
C {opin.sym} 480 -200 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 600 -200 0 0 {name=p_pon lab=pon}
C {opin.sym} 720 -200 0 0 {name=p_start1 lab=start1}
C {opin.sym} 840 -200 0 0 {name=p_start2 lab=start2}
C {opin.sym} 960 -200 0 0 {name=p_start3 lab=start3}
C {iopin.sym} 1080 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1200 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {fast discharge on enable} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=hrise}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=RH w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=hrise}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=hold}
T {about 60 kohm} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CH model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {32 fF, pon falls about 2 ns after bias_en} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pon = not hold, drives every block} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pon_b from hold, not through the loaded pon} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l25 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l33 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 760 200 0 0 {name=l34 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 800 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1060 230 0 1 {name=l39 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1060 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {reference enable} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RREF w=2e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l41 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1300 230 0 1 {name=l42 sig_type=std_logic lab=vbn}
T {sets 400 uA, so the diode settles in about 0.1 ns} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MREF1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {eight 1 um units, 50 uA each} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MREF2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 400 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MREF3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MREF4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 400 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MREF5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MREF6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 400 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MREF7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MREF8 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 600 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MCLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 600 0 0 {name=l76 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {vbn clamp while off} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l79 sig_type=std_logic lab=sense}
C {lab_pin.sym} 760 600 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 630 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l82 sig_type=std_logic lab=vss}
T {trips near 0.45 V} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MSP1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 630 0 1 {name=l85 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1060 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l87 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l92 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 830 0 1 {name=l93 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 20 800 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MKE l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l96 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 830 0 1 {name=l97 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 280 800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {start-up leg, off in power-down} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MKS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l99 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 500 800 0 0 {name=l100 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 540 830 0 1 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 800 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {about 1 mA while vbn is low} 550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MKG l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l103 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 760 800 0 0 {name=l104 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 800 830 0 1 {name=l105 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {vg gets its share of the start-up charge} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MKA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l108 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1060 830 0 1 {name=l109 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1060 800 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {start pulses} 1070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MKAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l111 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1280 800 0 0 {name=l112 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1320 830 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RST1 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l115 sig_type=std_logic lab=ka}
C {lab_pin.sym} 0 1030 0 1 {name=l116 sig_type=std_logic lab=kb1}
T {about 26 kohm, rppd for a tighter spread than rhigh} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CST1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l117 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 260 1030 0 1 {name=l118 sig_type=std_logic lab=vss}
T {20 fF, with the taps about 1.5 ns to the first trip point} 290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RST2 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l119 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 520 1030 0 1 {name=l120 sig_type=std_logic lab=kb2}
T {19 kohm: each stage toggles within about 0.7 ns of its release} 550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CST2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l121 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 780 1030 0 1 {name=l122 sig_type=std_logic lab=vss}
T {about 0.5 ns later} 810 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=RST3 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 1 {name=l123 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1040 1030 0 1 {name=l124 sig_type=std_logic lab=kb3}
T {37 kohm} 1070 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CST3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l125 sig_type=std_logic lab=kb3}
C {lab_pin.sym} 1300 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MKB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l128 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 20 1230 0 1 {name=l129 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 20 1200 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MKB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l131 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 240 1200 0 0 {name=l132 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 280 1230 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MKS1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l136 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 1230 0 1 {name=l137 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 540 1200 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {start = nor(pon_b, kc)} 550 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MKS1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l139 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 760 1200 0 0 {name=l140 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 800 1230 0 1 {name=l141 sig_type=std_logic lab=start1}
C {lab_pin.sym} 800 1200 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MKS1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l143 sig_type=std_logic lab=start1}
C {lab_pin.sym} 1020 1200 0 0 {name=l144 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1060 1230 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MKS1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l147 sig_type=std_logic lab=start1}
C {lab_pin.sym} 1280 1200 0 0 {name=l148 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 1320 1230 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MKB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l152 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 20 1430 0 1 {name=l153 sig_type=std_logic lab=kc2}
C {lab_pin.sym} 20 1400 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MKB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l155 sig_type=std_logic lab=kc2}
C {lab_pin.sym} 240 1400 0 0 {name=l156 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 280 1430 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1400 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MKS2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l160 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 1430 0 1 {name=l161 sig_type=std_logic lab=ks2}
C {lab_pin.sym} 540 1400 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MKS2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l163 sig_type=std_logic lab=ks2}
C {lab_pin.sym} 760 1400 0 0 {name=l164 sig_type=std_logic lab=kc2}
C {lab_pin.sym} 800 1430 0 1 {name=l165 sig_type=std_logic lab=start2}
C {lab_pin.sym} 800 1400 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MKS2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l167 sig_type=std_logic lab=start2}
C {lab_pin.sym} 1020 1400 0 0 {name=l168 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1060 1430 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MKS2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l171 sig_type=std_logic lab=start2}
C {lab_pin.sym} 1280 1400 0 0 {name=l172 sig_type=std_logic lab=kc2}
C {lab_pin.sym} 1320 1430 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MKB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l176 sig_type=std_logic lab=kb3}
C {lab_pin.sym} 20 1630 0 1 {name=l177 sig_type=std_logic lab=kc3}
C {lab_pin.sym} 20 1600 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MKB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l179 sig_type=std_logic lab=kc3}
C {lab_pin.sym} 240 1600 0 0 {name=l180 sig_type=std_logic lab=kb3}
C {lab_pin.sym} 280 1630 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1600 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MKS3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l184 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 1630 0 1 {name=l185 sig_type=std_logic lab=ks3}
C {lab_pin.sym} 540 1600 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MKS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l187 sig_type=std_logic lab=ks3}
C {lab_pin.sym} 760 1600 0 0 {name=l188 sig_type=std_logic lab=kc3}
C {lab_pin.sym} 800 1630 0 1 {name=l189 sig_type=std_logic lab=start3}
C {lab_pin.sym} 800 1600 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MKS3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l191 sig_type=std_logic lab=start3}
C {lab_pin.sym} 1020 1600 0 0 {name=l192 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1060 1630 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MKS3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l195 sig_type=std_logic lab=start3}
C {lab_pin.sym} 1280 1600 0 0 {name=l196 sig_type=std_logic lab=kc3}
C {lab_pin.sym} 1320 1630 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT1 l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l199 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1800 0 0 {name=l200 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1830 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l202 sig_type=std_logic lab=vss}
T {1 mA sink, 20 units} 30 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MT2 l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l203 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 1800 0 0 {name=l204 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 1830 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1800 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MVS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1800 0 0 {name=l208 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 1830 0 1 {name=l209 sig_type=std_logic lab=vgtop}
C {lab_pin.sym} 540 1800 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {divider enable} 550 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=RVG1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 1 {name=l211 sig_type=std_logic lab=vgtop}
C {lab_pin.sym} 780 1830 0 1 {name=l212 sig_type=std_logic lab=vg}
T {vg near 1.0 V at 1.2 V} 810 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=RVG2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l213 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1040 1830 0 1 {name=l214 sig_type=std_logic lab=vss}
T {about 200 uA, 0.8 kohm source for a fast start} 1070 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MCLG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l215 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 1800 0 0 {name=l216 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1320 1830 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1800 0 1 {name=l218 sig_type=std_logic lab=vss}
T {vg clamp while off} 1330 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CVG model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l219 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 2030 0 1 {name=l220 sig_type=std_logic lab=vss}
T {200 fF: the core common mode at 2f returns through r_ct} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2000 0 0 {name=CVB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1970 0 1 {name=l221 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 2030 0 1 {name=l222 sig_type=std_logic lab=vss}
T {200 fF against tail drain coupling} 290 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=CWVBN model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l223 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 2030 0 1 {name=l224 sig_type=std_logic lab=vss}
T {wire estimate} 550 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2000 0 0 {name=CWVG model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l225 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 2030 0 1 {name=l226 sig_type=std_logic lab=vss}
T {wire estimate} 810 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2000 0 0 {name=CWPON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l227 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1040 2030 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wire estimate} 1070 2040 0 0 0.2 0.2 {}
T {bias: resistor-referenced mirror with a start-up leg and a power-on hold-off} 0 -320 0 0 0.3 0.3 {}
T {every block follows pon, which stays high about 2 ns after bias_en falls} 0 -350 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -380 0 0 0.3 0.3 {}
