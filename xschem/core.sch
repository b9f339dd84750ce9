v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p_gp lab=gp}
C {iopin.sym} 120 -200 0 0 {name=p_gn lab=gn}
C {iopin.sym} 240 -200 0 0 {name=p_dp lab=dp}
C {iopin.sym} 360 -200 0 0 {name=p_dn lab=dn}
C {iopin.sym} 480 -200 0 0 {name=p_sp lab=sp}
C {iopin.sym} 600 -200 0 0 {name=p_sn lab=sn}
C {ipin.sym} 720 -200 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} 840 -200 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} 960 -200 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} 1080 -200 0 0 {name=p_trim3 lab=trim3}
C {iopin.sym} 1200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1320 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {widest pair that keeps the source above 0.3 V for the tail sink} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 um fingers for low gate resistance} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {400 fF source capacitor, peak of negative conductance} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C2 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB0P model=cap_cmim w=2.28e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 30 0 1 {name=l14 sig_type=std_logic lab=bank0p}
T {binary bank sized on the extracted core: 2% beyond 10 GHz both ways at every corner} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CB0N model=cap_cmim w=2.28e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 30 0 1 {name=l16 sig_type=std_logic lab=bank0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS0 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=bank0p}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=bank0n}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {switch q about 20 against its caps} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MD0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l21 sig_type=std_logic lab=bank0p}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 280 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {an on bit is pulled to vss at once: the gates step from 0 to vg at enable} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MD0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l25 sig_type=std_logic lab=bank0n}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=RB0P w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 1 {name=l29 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 780 230 0 1 {name=l30 sig_type=std_logic lab=bank0p}
T {off junctions held at vdd} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=RB0N w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l31 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1040 230 0 1 {name=l32 sig_type=std_logic lab=bank0n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l34 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1320 230 0 1 {name=l35 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1320 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static inverter} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} -20 400 0 0 {name=l38 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CB1P model=cap_cmim w=2.28e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 430 0 1 {name=l42 sig_type=std_logic lab=bank1p}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CB1N model=cap_cmim w=2.28e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 430 0 1 {name=l44 sig_type=std_logic lab=bank1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MS1 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l45 sig_type=std_logic lab=bank1p}
C {lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 800 430 0 1 {name=l47 sig_type=std_logic lab=bank1n}
C {lab_pin.sym} 800 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l49 sig_type=std_logic lab=bank1p}
C {lab_pin.sym} 1020 400 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1060 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l53 sig_type=std_logic lab=bank1n}
C {lab_pin.sym} 1280 400 0 0 {name=l54 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1320 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RB1P w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l57 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 0 630 0 1 {name=l58 sig_type=std_logic lab=bank1p}
C {sg13g2_pr/rhigh.sym} 260 600 0 0 {name=RB1N w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 1 {name=l59 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 260 630 0 1 {name=l60 sig_type=std_logic lab=bank1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l62 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 540 630 0 1 {name=l63 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 540 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 760 600 0 0 {name=l66 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 800 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CB2P model=cap_cmim w=2.28e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l69 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 630 0 1 {name=l70 sig_type=std_logic lab=bank2p}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CB2N model=cap_cmim w=2.28e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l71 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 630 0 1 {name=l72 sig_type=std_logic lab=bank2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 sig_type=std_logic lab=bank2p}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 830 0 1 {name=l75 sig_type=std_logic lab=bank2n}
C {lab_pin.sym} 20 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MD2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l77 sig_type=std_logic lab=bank2p}
C {lab_pin.sym} 240 800 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 280 830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l81 sig_type=std_logic lab=bank2n}
C {lab_pin.sym} 500 800 0 0 {name=l82 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 540 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 780 800 0 0 {name=RB2P w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 1 {name=l85 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 780 830 0 1 {name=l86 sig_type=std_logic lab=bank2p}
C {sg13g2_pr/rhigh.sym} 1040 800 0 0 {name=RB2N w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 1 {name=l87 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1040 830 0 1 {name=l88 sig_type=std_logic lab=bank2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l90 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1320 830 0 1 {name=l91 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1320 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l93 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CB3P model=cap_cmim w=2.28e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 1030 0 1 {name=l98 sig_type=std_logic lab=bank3p}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=CB3N model=cap_cmim w=2.28e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l99 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 1030 0 1 {name=l100 sig_type=std_logic lab=bank3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MS3 l=0.13u w=28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l101 sig_type=std_logic lab=bank3p}
C {lab_pin.sym} 760 1000 0 0 {name=l102 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 800 1030 0 1 {name=l103 sig_type=std_logic lab=bank3n}
C {lab_pin.sym} 800 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l105 sig_type=std_logic lab=bank3p}
C {lab_pin.sym} 1020 1000 0 0 {name=l106 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1060 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l109 sig_type=std_logic lab=bank3n}
C {lab_pin.sym} 1280 1000 0 0 {name=l110 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1320 1030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RB3P w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l113 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 0 1230 0 1 {name=l114 sig_type=std_logic lab=bank3p}
C {sg13g2_pr/rhigh.sym} 260 1200 0 0 {name=RB3N w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 1 {name=l115 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 260 1230 0 1 {name=l116 sig_type=std_logic lab=bank3n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l118 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 540 1230 0 1 {name=l119 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 540 1200 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l121 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 760 1200 0 0 {name=l122 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 800 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {fundamental differential oscillator core: drain and gate inductors are outside the cell} 0 -320 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -350 0 0 0.3 0.3 {}
T {code 0 has every bank capacitor off (highest frequency), code 8 is the default} 0 -380 0 0 0.3 0.3 {}
