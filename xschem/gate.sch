v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_dp lab=dp}
C {ipin.sym} 120 -200 0 0 {name=p_dn lab=dn}
C {ipin.sym} 240 -200 0 0 {name=p_release lab=release}
C {ipin.sym} 360 -200 0 0 {name=p_pon lab=pon}
C {opin.sym} 480 -200 0 0 {name=p_ckp lab=ckp}
C {opin.sym} 600 -200 0 0 {name=p_ckn lab=ckn}
C {ipin.sym} 720 -200 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} 840 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 960 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pon}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pon_b, drives the headers and holds} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pon}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CC1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=ckac_p}
T {200 fF from the drains, several times the clock gates} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CC2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=ckac_n}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RC1 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 30 0 1 {name=l14 sig_type=std_logic lab=ckac_p}
T {1 kohm: settles in 0.2 ns at enable, corner near 1 GHz} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RC2 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l16 sig_type=std_logic lab=ckac_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MR1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {release buffer, sharp edges into the pair} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l21 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=release}
C {lab_pin.sym} 280 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MR2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=rel}
C {lab_pin.sym} 540 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MR2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l29 sig_type=std_logic lab=rel}
C {lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MR3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=rel_c}
C {lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MR3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 sig_type=std_logic lab=rel_c}
C {lab_pin.sym} 1280 200 0 0 {name=l38 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MRC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=d0b}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=rel}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=rct}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cmos to cml pair} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MRC2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l45 sig_type=std_logic lab=d0}
C {lab_pin.sym} 240 400 0 0 {name=l46 sig_type=std_logic lab=rel_c}
C {lab_pin.sym} 280 430 0 1 {name=l47 sig_type=std_logic lab=rct}
C {lab_pin.sym} 280 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MRCT l=0.26u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l49 sig_type=std_logic lab=rct}
C {lab_pin.sym} 500 400 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {0.6 mA} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RRC1 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 430 0 1 {name=l54 sig_type=std_logic lab=d0b}
T {640 ohm} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RRC2 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 430 0 1 {name=l56 sig_type=std_logic lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MLAD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l57 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1280 400 0 0 {name=l58 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1320 430 0 1 {name=l59 sig_type=std_logic lab=la_tr}
C {lab_pin.sym} 1320 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {master: transparent while ck is low} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MLAD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=la_tr}
C {lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MLAX1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l65 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 240 600 0 0 {name=l66 sig_type=std_logic lab=m1}
C {lab_pin.sym} 280 630 0 1 {name=l67 sig_type=std_logic lab=la_ho}
C {lab_pin.sym} 280 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MLAX2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l69 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 600 0 0 {name=l70 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 540 630 0 1 {name=l71 sig_type=std_logic lab=la_ho}
C {lab_pin.sym} 540 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MLAC1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l73 sig_type=std_logic lab=la_tr}
C {lab_pin.sym} 760 600 0 0 {name=l74 sig_type=std_logic lab=ckac_n}
C {lab_pin.sym} 800 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clock pair to vss, biased from vbn} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MLAC2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l77 sig_type=std_logic lab=la_ho}
C {lab_pin.sym} 1020 600 0 0 {name=l78 sig_type=std_logic lab=ckac_p}
C {lab_pin.sym} 1060 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RLA1 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 630 0 1 {name=l82 sig_type=std_logic lab=m1b}
T {640 ohm: about 15 ps into the next latch} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RLA2 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l84 sig_type=std_logic lab=m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MLBD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l85 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 240 800 0 0 {name=l86 sig_type=std_logic lab=m1}
C {lab_pin.sym} 280 830 0 1 {name=l87 sig_type=std_logic lab=lb_tr}
C {lab_pin.sym} 280 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {slave: q1 moves after the rising edge} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MLBD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l89 sig_type=std_logic lab=q1}
C {lab_pin.sym} 500 800 0 0 {name=l90 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 540 830 0 1 {name=l91 sig_type=std_logic lab=lb_tr}
C {lab_pin.sym} 540 800 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MLBX1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l93 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 760 800 0 0 {name=l94 sig_type=std_logic lab=q1}
C {lab_pin.sym} 800 830 0 1 {name=l95 sig_type=std_logic lab=lb_ho}
C {lab_pin.sym} 800 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MLBX2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l97 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 800 0 0 {name=l98 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1060 830 0 1 {name=l99 sig_type=std_logic lab=lb_ho}
C {lab_pin.sym} 1060 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MLBC1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l101 sig_type=std_logic lab=lb_tr}
C {lab_pin.sym} 1280 800 0 0 {name=l102 sig_type=std_logic lab=ckac_p}
C {lab_pin.sym} 1320 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {clock pair to vss, biased from vbn} 1330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MLBC2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l105 sig_type=std_logic lab=lb_ho}
C {lab_pin.sym} -20 1000 0 0 {name=l106 sig_type=std_logic lab=ckac_n}
C {lab_pin.sym} 20 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RLB1 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1030 0 1 {name=l110 sig_type=std_logic lab=q1b}
T {640 ohm: about 15 ps into the next latch} 290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RLB2 w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1030 0 1 {name=l112 sig_type=std_logic lab=q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MLCD1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l113 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 1000 0 0 {name=l114 sig_type=std_logic lab=q1}
C {lab_pin.sym} 800 1030 0 1 {name=l115 sig_type=std_logic lab=lc_tr}
C {lab_pin.sym} 800 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {gating latch: en moves only while ck is low, and must settle within that half period} 810 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MLCD2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 1000 0 0 {name=l118 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1060 1030 0 1 {name=l119 sig_type=std_logic lab=lc_tr}
C {lab_pin.sym} 1060 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MLCX1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1000 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 1030 0 1 {name=l123 sig_type=std_logic lab=lc_ho}
C {lab_pin.sym} 1320 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MLCX2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 1200 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1230 0 1 {name=l127 sig_type=std_logic lab=lc_ho}
C {lab_pin.sym} 20 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MLCC1 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l129 sig_type=std_logic lab=lc_tr}
C {lab_pin.sym} 240 1200 0 0 {name=l130 sig_type=std_logic lab=ckac_n}
C {lab_pin.sym} 280 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {clock pair to vss, biased from vbn} 290 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MLCC2 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l133 sig_type=std_logic lab=lc_ho}
C {lab_pin.sym} 500 1200 0 0 {name=l134 sig_type=std_logic lab=ckac_p}
C {lab_pin.sym} 540 1230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RLC1 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1170 0 1 {name=l137 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 780 1230 0 1 {name=l138 sig_type=std_logic lab=enb}
T {350 ohm, 1.5 mA: settles in about 40 ps} 810 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RLC2 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l139 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1040 1230 0 1 {name=l140 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MHL l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l142 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1320 1230 0 1 {name=l143 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1320 1200 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {gating latch header, off in power-down} 1330 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MPL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l145 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 1400 0 0 {name=l146 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 20 1430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {en and enb low while off, so ckn and ckp are apart} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MPL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 1400 0 0 {name=l150 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 1430 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1400 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MAT l=0.26u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l153 sig_type=std_logic lab=andt}
C {lab_pin.sym} 500 1400 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1430 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l156 sig_type=std_logic lab=vss}
T {2 mA} 550 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MEN l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l157 sig_type=std_logic lab=ands}
C {lab_pin.sym} 760 1400 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 1430 0 1 {name=l159 sig_type=std_logic lab=andt}
C {lab_pin.sym} 800 1400 0 1 {name=l160 sig_type=std_logic lab=vss}
T {en pair, a switch below the clock pair} 810 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MENB1 l=0.13u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l161 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1020 1400 0 0 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1430 0 1 {name=l163 sig_type=std_logic lab=andt}
C {lab_pin.sym} 1060 1400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {while gated 7/8 of the current goes to ckp, so ckp - ckn rests near the running trough} 1070 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MENB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l165 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1280 1400 0 0 {name=l166 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 1430 0 1 {name=l167 sig_type=std_logic lab=andt}
C {lab_pin.sym} 1320 1400 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MCKP l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l169 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 1600 0 0 {name=l170 sig_type=std_logic lab=ckg_p}
C {lab_pin.sym} 20 1630 0 1 {name=l171 sig_type=std_logic lab=ands}
C {lab_pin.sym} 20 1600 0 1 {name=l172 sig_type=std_logic lab=vss}
T {clock pair on the drains: full swing, biased at pon} 30 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MCKN l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l173 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 240 1600 0 0 {name=l174 sig_type=std_logic lab=ckg_n}
C {lab_pin.sym} 280 1630 0 1 {name=l175 sig_type=std_logic lab=ands}
C {lab_pin.sym} 280 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CCK1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l177 sig_type=std_logic lab=dp}
C {lab_pin.sym} 520 1630 0 1 {name=l178 sig_type=std_logic lab=ckg_p}
T {200 fF} 550 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=CCK2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1570 0 1 {name=l179 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 1630 0 1 {name=l180 sig_type=std_logic lab=ckg_n}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=RCK1 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l181 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1040 1630 0 1 {name=l182 sig_type=std_logic lab=ckg_p}
T {1 kohm from pon: the clock pair is off in power-down, where it would join ckp to ckn} 1070 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=RCK2 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 1 {name=l183 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1300 1630 0 1 {name=l184 sig_type=std_logic lab=ckg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MAD l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l185 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 1800 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1830 0 1 {name=l187 sig_type=std_logic lab=andt}
C {lab_pin.sym} 20 1800 0 1 {name=l188 sig_type=std_logic lab=vss}
T {off dummy: equal drain widths on ckp and ckn} 30 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=RO1 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1770 0 1 {name=l189 sig_type=std_logic lab=vddp}
C {lab_pin.sym} 260 1830 0 1 {name=l190 sig_type=std_logic lab=ckp}
T {200 ohm: 0.4 V swing, 16 ps into the next stage and its wire} 290 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RO2 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l191 sig_type=std_logic lab=vddn}
C {lab_pin.sym} 520 1830 0 1 {name=l192 sig_type=std_logic lab=ckn}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MHP l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1800 0 0 {name=l194 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 800 1830 0 1 {name=l195 sig_type=std_logic lab=vddp}
C {lab_pin.sym} 800 1800 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {ckp load header, off in power-down} 810 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MHN l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1800 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1830 0 1 {name=l199 sig_type=std_logic lab=vddn}
C {lab_pin.sym} 1060 1800 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {always on, matches the header on ckn} 1070 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MPD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l201 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1280 1800 0 0 {name=l202 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1320 1830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {holds ckp low in power-down, faster than the tail fades} 1330 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CWCKP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l205 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 2030 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire estimate} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=CWCKN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1970 0 1 {name=l207 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 260 2030 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=CWCKAC_P model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l209 sig_type=std_logic lab=ckac_p}
C {lab_pin.sym} 520 2030 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2000 0 0 {name=CWCKAC_N model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l211 sig_type=std_logic lab=ckac_n}
C {lab_pin.sym} 780 2030 0 1 {name=l212 sig_type=std_logic lab=vss}
T {clock gate: release is retimed by one flip-flop on ck and a latch open while ck is low, then gates the drain clock in a CML and} 0 -320 0 0 0.3 0.3 {}
T {while gated and in power-down ckp sits below ckn by the full swing} 0 -350 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -380 0 0 0.3 0.3 {}
