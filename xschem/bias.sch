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
C {opin.sym} 720 -200 0 0 {name=p_vbc lab=vbc}
C {opin.sym} 840 -200 0 0 {name=p_tails_on lab=tails_on}
C {iopin.sym} 1080 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1200 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RH w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=hrise}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=hold}
T {about 52 kohm of rppd: a hold-off that spreads less over the corners than rhigh} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CH model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {110 fF: the hold-off outlasts the disable path, four clkdiv periods and the retiming} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pon = not hold, drives every block} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pon_b from hold, not through the loaded pon} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 1320 570 0 1 {name=l87 sig_type=std_logic lab=tails_on}
C {lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l92 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 830 0 1 {name=l93 sig_type=std_logic lab=tails_on}
C {lab_pin.sym} 20 800 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MKE l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l96 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 830 0 1 {name=l97 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 280 800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {start-up leg, off in power-down} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MKS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l99 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 500 800 0 0 {name=l100 sig_type=std_logic lab=tails_on}
C {lab_pin.sym} 540 830 0 1 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 800 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {about 1 mA while vbn is low} 550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MKG l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l103 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 760 800 0 0 {name=l104 sig_type=std_logic lab=tails_on}
C {lab_pin.sym} 800 830 0 1 {name=l105 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {vg gets its share of the start-up charge} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT1 l=0.26u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l199 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1800 0 0 {name=l200 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1830 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l202 sig_type=std_logic lab=vss}
T {1.75 mA sink, 35 units: an excess ratio above 3 at ss_hot with the re-centred tank and every load} 30 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MT2 l=0.26u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=RVG1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 1 {name=l211 sig_type=std_logic lab=vgtop}
C {lab_pin.sym} 780 1830 0 1 {name=l212 sig_type=std_logic lab=vg}
T {vg at about 0.97 vdd: the gates sit near the drains' dc level, so |Vgd| of the pair stays under 1.32 V at the fast corners} 810 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=RVG2 w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l213 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1040 1830 0 1 {name=l214 sig_type=std_logic lab=vss}
T {long low side: little current, and the tap's source is RVG1 alone for a fast start} 1070 1840 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MCS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l900 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l901 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 20 2230 0 1 {name=l902 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 20 2200 0 1 {name=l903 sig_type=std_logic lab=vdd}
T {clock bias branch enable} 30 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 2200 0 0 {name=RCB w=2e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2170 0 1 {name=l904 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 260 2230 0 1 {name=l905 sig_type=std_logic lab=vbc}
T {400 uA, the reference's current density: stiff enough that the clock gates still settling behind their resistors move vbc less than 5%} 290 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MCB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l906 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 500 2200 0 0 {name=l907 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 540 2230 0 1 {name=l908 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2200 0 1 {name=l909 sig_type=std_logic lab=vss}
T {vbc: its own diodes, at the clock devices' length so that their current tracks it; the coupled clock gates never pull the mirror} 550 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MCB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l910 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 760 2200 0 0 {name=l911 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 800 2230 0 1 {name=l912 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2200 0 1 {name=l913 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MCB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l914 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1020 2200 0 0 {name=l915 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 2230 0 1 {name=l916 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2200 0 1 {name=l917 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MCB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l918 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1280 2200 0 0 {name=l919 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1320 2230 0 1 {name=l920 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2200 0 1 {name=l921 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MCLC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l922 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -20 2400 0 0 {name=l923 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 20 2430 0 1 {name=l924 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l925 sig_type=std_logic lab=vss}
T {vbc clamp while off} 30 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MKC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l926 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 240 2400 0 0 {name=l927 sig_type=std_logic lab=tails_on}
C {lab_pin.sym} 280 2430 0 1 {name=l928 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 2400 0 1 {name=l929 sig_type=std_logic lab=vdd}
T {vbc shares the start-up charge} 290 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=CVC model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l930 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 520 2430 0 1 {name=l931 sig_type=std_logic lab=vss}
T {400 fF holds vbc while the clock gates behind their resistors settle} 550 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2400 0 0 {name=CWVBC model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 780 2370 0 1 {name=l932 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 780 2430 0 1 {name=l933 sig_type=std_logic lab=vss}
T {wire estimate} 810 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RBD w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l1001 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 0 2630 0 1 {name=l1002 sig_type=std_logic lab=pdly}
T {about 20 kohm} 30 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2600 0 0 {name=CBD model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2570 0 1 {name=l1003 sig_type=std_logic lab=pdly}
C {lab_pin.sym} 260 2630 0 1 {name=l1004 sig_type=std_logic lab=vss}
T {200 fF: the boost lasts about 3 ns after pon rises, through the core's growth} 290 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MBI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l1005 sig_type=std_logic lab=pdly_b}
C {lab_pin.sym} 500 2600 0 0 {name=l1006 sig_type=std_logic lab=pdly}
C {lab_pin.sym} 540 2630 0 1 {name=l1007 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2600 0 1 {name=l1008 sig_type=std_logic lab=vdd}
T {boost timer} 550 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MBI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l1009 sig_type=std_logic lab=pdly_b}
C {lab_pin.sym} 760 2600 0 0 {name=l1010 sig_type=std_logic lab=pdly}
C {lab_pin.sym} 800 2630 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2600 0 1 {name=l1012 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MBNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l1013 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1020 2600 0 0 {name=l1014 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1060 2630 0 1 {name=l1015 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2600 0 1 {name=l1016 sig_type=std_logic lab=vdd}
T {boost_b = nand(hold_b, pdly_b), ahead of the loaded pon} 1070 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MBNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l1017 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1280 2600 0 0 {name=l1018 sig_type=std_logic lab=pdly_b}
C {lab_pin.sym} 1320 2630 0 1 {name=l1019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2600 0 1 {name=l1020 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MBNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l1021 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} -20 2800 0 0 {name=l1022 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 2830 0 1 {name=l1023 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 20 2800 0 1 {name=l1024 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=MBNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 1 {name=l1025 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 240 2800 0 0 {name=l1026 sig_type=std_logic lab=pdly_b}
C {lab_pin.sym} 280 2830 0 1 {name=l1027 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2800 0 1 {name=l1028 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=MBI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l1029 sig_type=std_logic lab=boost}
C {lab_pin.sym} 500 2800 0 0 {name=l1030 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 540 2830 0 1 {name=l1031 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2800 0 1 {name=l1032 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=MBI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l1033 sig_type=std_logic lab=boost}
C {lab_pin.sym} 760 2800 0 0 {name=l1034 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 800 2830 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2800 0 1 {name=l1036 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MVB l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l1301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4200 0 0 {name=l1302 sig_type=std_logic lab=soft_b}
C {lab_pin.sym} 20 4230 0 1 {name=l1303 sig_type=std_logic lab=vgtb}
C {lab_pin.sym} 20 4200 0 1 {name=l1304 sig_type=std_logic lab=vdd}
T {vg boost divider} 30 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 4200 0 0 {name=RVB1 w=8e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 4170 0 1 {name=l1305 sig_type=std_logic lab=vgtb}
C {lab_pin.sym} 260 4230 0 1 {name=l1306 sig_type=std_logic lab=vgtap}
T {the vg divider at an eighth of its resistance, switches eight times wider, so the same level} 290 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4200 0 0 {name=RVB2 w=8e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4170 0 1 {name=l1307 sig_type=std_logic lab=vgtap}
C {lab_pin.sym} 520 4230 0 1 {name=l1308 sig_type=std_logic lab=vgbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4200 0 0 {name=MVBN l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4170 0 1 {name=l1309 sig_type=std_logic lab=vgbb}
C {lab_pin.sym} 760 4200 0 0 {name=l1310 sig_type=std_logic lab=soft}
C {lab_pin.sym} 800 4230 0 1 {name=l1311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4200 0 1 {name=l1312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4200 0 0 {name=MVM l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4170 0 1 {name=l1313 sig_type=std_logic lab=vgtap}
C {lab_pin.sym} 1020 4200 0 0 {name=l1314 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1060 4230 0 1 {name=l1315 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1060 4200 0 1 {name=l1316 sig_type=std_logic lab=vdd}
T {the tap leaves vg first, at its own level, so the end of the boost moves nothing} 1070 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4200 0 0 {name=MCBB l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4170 0 1 {name=l1317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4200 0 0 {name=l1318 sig_type=std_logic lab=soft_b}
C {lab_pin.sym} 1320 4230 0 1 {name=l1319 sig_type=std_logic lab=cbtop}
C {lab_pin.sym} 1320 4200 0 1 {name=l1320 sig_type=std_logic lab=vdd}
T {vbc boost branch} 1330 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4400 0 0 {name=RCBB w=8e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4370 0 1 {name=l1321 sig_type=std_logic lab=cbtop}
C {lab_pin.sym} 0 4430 0 1 {name=l1322 sig_type=std_logic lab=cbtap}
T {1.6 mA while the boost lasts} 30 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4400 0 0 {name=MCBD l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4370 0 1 {name=l1323 sig_type=std_logic lab=cbtap}
C {lab_pin.sym} 240 4400 0 0 {name=l1324 sig_type=std_logic lab=cbtap}
C {lab_pin.sym} 280 4430 0 1 {name=l1325 sig_type=std_logic lab=cbs}
C {lab_pin.sym} 280 4400 0 1 {name=l1326 sig_type=std_logic lab=vss}
T {boost diode at the reference current density, so the tap sits at vbc} 290 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4400 0 0 {name=MCBS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4370 0 1 {name=l1327 sig_type=std_logic lab=cbs}
C {lab_pin.sym} 500 4400 0 0 {name=l1328 sig_type=std_logic lab=soft}
C {lab_pin.sym} 540 4430 0 1 {name=l1329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4400 0 1 {name=l1330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4400 0 0 {name=MCBM l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4370 0 1 {name=l1331 sig_type=std_logic lab=cbtap}
C {lab_pin.sym} 760 4400 0 0 {name=l1332 sig_type=std_logic lab=boost}
C {lab_pin.sym} 800 4430 0 1 {name=l1333 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 800 4400 0 1 {name=l1334 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 4400 0 0 {name=RSB w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 4370 0 1 {name=l1335 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1040 4430 0 1 {name=l1336 sig_type=std_logic lab=soft_b}
T {about 20 kohm: the branches switch off after their taps have left} 1070 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 4400 0 0 {name=RSN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 4370 0 1 {name=l1337 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1300 4430 0 1 {name=l1338 sig_type=std_logic lab=soft}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MSBF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l1339 sig_type=std_logic lab=soft_b}
C {lab_pin.sym} -20 4600 0 0 {name=l1340 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 4630 0 1 {name=l1341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4600 0 1 {name=l1342 sig_type=std_logic lab=vss}
T {fast turn-on} 30 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4600 0 0 {name=MSNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4570 0 1 {name=l1343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 4600 0 0 {name=l1344 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 280 4630 0 1 {name=l1345 sig_type=std_logic lab=soft}
C {lab_pin.sym} 280 4600 0 1 {name=l1346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MVSE l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l1348 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4800 0 0 {name=l1349 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 20 4830 0 1 {name=l1350 sig_type=std_logic lab=vse}
C {lab_pin.sym} 20 4800 0 1 {name=l1351 sig_type=std_logic lab=vdd}
T {vbc start, off in power-down} 30 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4800 0 0 {name=MVSS l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4770 0 1 {name=l1352 sig_type=std_logic lab=vse}
C {lab_pin.sym} 240 4800 0 0 {name=l1353 sig_type=std_logic lab=vst_b}
C {lab_pin.sym} 280 4830 0 1 {name=l1354 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 4800 0 1 {name=l1355 sig_type=std_logic lab=vdd}
T {about 3 mA until vbc is near its level} 290 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4800 0 0 {name=MVSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4770 0 1 {name=l1356 sig_type=std_logic lab=vst_s}
C {lab_pin.sym} 500 4800 0 0 {name=l1357 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 540 4830 0 1 {name=l1358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4800 0 1 {name=l1359 sig_type=std_logic lab=vss}
T {vbc sense at the diodes' length, so the start ends at the same share of vbc at every corner} 550 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4800 0 0 {name=MVSP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4770 0 1 {name=l1360 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 4800 0 0 {name=l1361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4830 0 1 {name=l1362 sig_type=std_logic lab=vst_s}
C {lab_pin.sym} 800 4800 0 1 {name=l1363 sig_type=std_logic lab=vdd}
T {weak load, no current while vbc is at vss} 810 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4800 0 0 {name=MVIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4770 0 1 {name=l1364 sig_type=std_logic lab=vst_b}
C {lab_pin.sym} 1020 4800 0 0 {name=l1365 sig_type=std_logic lab=vst_s}
C {lab_pin.sym} 1060 4830 0 1 {name=l1366 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 4800 0 1 {name=l1367 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4800 0 0 {name=MVIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4770 0 1 {name=l1368 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4800 0 0 {name=l1369 sig_type=std_logic lab=vst_s}
C {lab_pin.sym} 1320 4830 0 1 {name=l1370 sig_type=std_logic lab=vst_b}
C {lab_pin.sym} 1320 4800 0 1 {name=l1371 sig_type=std_logic lab=vdd}
T {bias: resistor-referenced mirror with a start-up leg and a power-on hold-off} 0 -320 0 0 0.3 0.3 {}
T {every block follows pon, which stays high 5.8 to 8.3 ns after bias_en falls} 0 -350 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -380 0 0 0.3 0.3 {}
