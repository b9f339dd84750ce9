v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=start}
C {iopin.sym} -200 40 0 0 {name=p1 lab=gp}
C {iopin.sym} -200 80 0 0 {name=p2 lab=gn}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=start_b}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=start}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=start}
C {lab_pin.sym} 480 130 0 1 {name=l7 lab=start_b}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {small input: start is the bias's own vbn sense} 490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=plate}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=start_b}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=start_b}
C {lab_pin.sym} 1000 130 0 1 {name=l15 lab=plate}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vdd}
T {plate rises in about 20 ps, well inside a quarter period} 1010 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C1 model=cap_cmim w=2.16e-6 l=2.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 200 350 0 1 {name=l18 lab=plate}
T {7 fF: a 20 mV step on the loaded gate tank, 15 mV with 5 fF at tt} 230 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 320 0 0 {name=C2 model=cap_cmim w=2.16e-6 l=2.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l19 lab=gn}
C {lab_pin.sym} 460 350 0 1 {name=l20 lab=vss}
T {match: its plate stays at vss, so both gates carry the same capacitance} 490 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 520 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 720 550 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 520 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 980 550 0 1 {name=l24 lab=vss}
T {wire estimate, equal on both gates} 1010 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 520 0 0 {name=CWPL model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1240 490 0 1 {name=l25 lab=plate}
C {lab_pin.sym} 1240 550 0 1 {name=l26 lab=vss}
T {wire estimate} 1270 570 0 0 0.2 0.2 {}
T {start-up kick: when the tails come on, the plate under one gate's capacitor steps from vss to vdd. start is low in power-down, so the cell draws nothing there} -200 -130 0 0 0.3 0.3 {}
T {as, ad, ps and pd are left at 0 so that the kit derives them from w and ng} -200 -100 0 0 0.3 0.3 {}
