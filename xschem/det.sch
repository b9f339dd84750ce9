v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_dp lab=dp}
C {ipin.sym} 120 -200 0 0 {name=p_dn lab=dn}
C {opin.sym} 240 -200 0 0 {name=p_vrect lab=vrect}
C {opin.sym} 360 -200 0 0 {name=p_vref lab=vref}
C {ipin.sym} 480 -200 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} 600 -200 0 0 {name=p_pon lab=pon}
C {iopin.sym} 720 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 840 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=fsup}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=peak}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower pair, full-wave peak} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MF2 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=fsup}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=peak}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RTH w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=peak}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=vrect}
T {2 kohm: the bleed drop is the part of the threshold that rises with the bias current} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CH model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {100 fF hold, 0.2 ns through RTH} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB1 l=0.26u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {13 uA bleed through RTH} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MB3 l=0.26u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l67 sig_type=std_logic lab=peak}
C {lab_pin.sym} 500 600 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {26 uA bleed at the followers, no drop} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MR1 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=fsup}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=rpeak}
C {lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica of the pair at the drains dc level} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR2 l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=fsup}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=rpeak}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RRP w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l25 sig_type=std_logic lab=rpeak}
C {lab_pin.sym} 260 230 0 1 {name=l26 sig_type=std_logic lab=vref}
T {equal to RTH, so both comparator inputs see one impedance} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CR model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 230 0 1 {name=l28 sig_type=std_logic lab=vss}
T {same c as the hold node; the replica follower carries the pair's current} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MB2 l=0.26u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l29 sig_type=std_logic lab=rpeak}
C {lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=vss}
T {39 uA and the divider's 45 uA} 810 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MHD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=fsup}
C {lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {header: the followers would feed the clamps while off} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l38 sig_type=std_logic lab=pon}
C {lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 1320 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=pon}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l45 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 240 400 0 0 {name=l46 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {both held at vss while off} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 400 0 0 {name=l50 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 540 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l53 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 760 400 0 0 {name=l54 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 800 430 0 1 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {and to each other} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CWVRECT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l57 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 1040 430 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CWVREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1300 430 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RTOP w=1e-6 l=31.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l61 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 0 630 0 1 {name=l62 sig_type=std_logic lab=vref}
T {vref a fifth of the replica's vgs above rpeak: this part falls at the fast corners} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l64 sig_type=std_logic lab=pon_b}
C {lab_pin.sym} 280 630 0 1 {name=l65 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 280 600 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {divider off while pon is low} 290 640 0 0 0.2 0.2 {}
T {amplitude detector: vrect - vref is the rectified drain swing less the bleed drop in RTH and the divider's share of vgs} 0 -320 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} 0 -350 0 0 0.3 0.3 {}
