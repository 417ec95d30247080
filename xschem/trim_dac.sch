v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=inv0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=inv0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=inv1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=inv1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=inv2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=inv2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=inv3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=inv3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=u0_1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=u1_1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=u1_2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=u2_1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=u2_2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=u2_3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=u2_4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=u3_1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=u3_2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=u3_3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=u3_4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=u3_5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=u3_6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=u3_7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=u3_8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=on0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=off0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=on1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=off1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=on2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=off2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=on3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=off3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=trim0}
N 120 0 120 -30 {lab=vdd}
N 120 -30 120 -50 {lab=vdd}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 30 120 50 {lab=trimb0}
C {devices/lab_pin.sym} 120 50 0 1 {name=l3 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=trim0}
N 320 0 320 30 {lab=vss}
N 320 -30 320 -50 {lab=trimb0}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=trimb0}
N 320 30 320 50 {lab=vss}
C {devices/lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=trim1}
N 520 0 520 -30 {lab=vdd}
N 520 -30 520 -50 {lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 520 30 520 50 {lab=trimb1}
C {devices/lab_pin.sym} 520 50 0 1 {name=l9 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=trim1}
N 720 0 720 30 {lab=vss}
N 720 -30 720 -50 {lab=trimb1}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l11 sig_type=std_logic lab=trimb1}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=trim2}
N 920 0 920 -30 {lab=vdd}
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=trimb2}
C {devices/lab_pin.sym} 920 50 0 1 {name=l15 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=trim2}
N 1120 0 1120 30 {lab=vss}
N 1120 -30 1120 -50 {lab=trimb2}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l17 sig_type=std_logic lab=trimb2}
N 1120 30 1120 50 {lab=vss}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l19 sig_type=std_logic lab=trim3}
N 1320 0 1320 -30 {lab=vdd}
N 1320 -30 1320 -50 {lab=vdd}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1320 30 1320 50 {lab=trimb3}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l21 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=trim3}
N 1520 0 1520 30 {lab=vss}
N 1520 -30 1520 -50 {lab=trimb3}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l23 sig_type=std_logic lab=trimb3}
N 1520 30 1520 50 {lab=vss}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum inverters, static pins} 20 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l25 sig_type=std_logic lab=vpd}
N 120 260 120 230 {lab=vdd}
N 120 230 120 210 {lab=vdd}
C {devices/lab_pin.sym} 120 210 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 120 290 120 310 {lab=p0}
C {devices/lab_pin.sym} 120 310 0 1 {name=l27 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=vpd}
N 320 260 320 230 {lab=vdd}
N 320 230 320 210 {lab=vdd}
C {devices/lab_pin.sym} 320 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 320 290 320 310 {lab=p1}
C {devices/lab_pin.sym} 320 310 0 1 {name=l30 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 480 260 0 0 {name=l31 sig_type=std_logic lab=vpd}
N 520 260 520 230 {lab=vdd}
N 520 230 520 210 {lab=vdd}
C {devices/lab_pin.sym} 520 210 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 520 290 520 310 {lab=p1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l33 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 680 260 0 0 {name=l34 sig_type=std_logic lab=vpd}
N 720 260 720 230 {lab=vdd}
N 720 230 720 210 {lab=vdd}
C {devices/lab_pin.sym} 720 210 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 720 290 720 310 {lab=p2}
C {devices/lab_pin.sym} 720 310 0 1 {name=l36 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 sig_type=std_logic lab=vpd}
N 920 260 920 230 {lab=vdd}
N 920 230 920 210 {lab=vdd}
C {devices/lab_pin.sym} 920 210 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 920 290 920 310 {lab=p2}
C {devices/lab_pin.sym} 920 310 0 1 {name=l39 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l40 sig_type=std_logic lab=vpd}
N 1120 260 1120 230 {lab=vdd}
N 1120 230 1120 210 {lab=vdd}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1120 290 1120 310 {lab=p2}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l43 sig_type=std_logic lab=vpd}
N 1320 260 1320 230 {lab=vdd}
N 1320 230 1320 210 {lab=vdd}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1320 290 1320 310 {lab=p2}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l45 sig_type=std_logic lab=p2}
T {4 uA units, L 2u for matching} 20 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 520 0 0 {name=l46 sig_type=std_logic lab=vpd}
N 120 520 120 490 {lab=vdd}
N 120 490 120 470 {lab=vdd}
C {devices/lab_pin.sym} 120 470 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 120 550 120 570 {lab=p3}
C {devices/lab_pin.sym} 120 570 0 1 {name=l48 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 280 520 0 0 {name=l49 sig_type=std_logic lab=vpd}
N 320 520 320 490 {lab=vdd}
N 320 490 320 470 {lab=vdd}
C {devices/lab_pin.sym} 320 470 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 320 550 320 570 {lab=p3}
C {devices/lab_pin.sym} 320 570 0 1 {name=l51 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 480 520 0 0 {name=l52 sig_type=std_logic lab=vpd}
N 520 520 520 490 {lab=vdd}
N 520 490 520 470 {lab=vdd}
C {devices/lab_pin.sym} 520 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 520 550 520 570 {lab=p3}
C {devices/lab_pin.sym} 520 570 0 1 {name=l54 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 680 520 0 0 {name=l55 sig_type=std_logic lab=vpd}
N 720 520 720 490 {lab=vdd}
N 720 490 720 470 {lab=vdd}
C {devices/lab_pin.sym} 720 470 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 720 550 720 570 {lab=p3}
C {devices/lab_pin.sym} 720 570 0 1 {name=l57 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 880 520 0 0 {name=l58 sig_type=std_logic lab=vpd}
N 920 520 920 490 {lab=vdd}
N 920 490 920 470 {lab=vdd}
C {devices/lab_pin.sym} 920 470 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 920 550 920 570 {lab=p3}
C {devices/lab_pin.sym} 920 570 0 1 {name=l60 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l61 sig_type=std_logic lab=vpd}
N 1120 520 1120 490 {lab=vdd}
N 1120 490 1120 470 {lab=vdd}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 1120 550 1120 570 {lab=p3}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l63 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 sig_type=std_logic lab=vpd}
N 1320 520 1320 490 {lab=vdd}
N 1320 490 1320 470 {lab=vdd}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1320 550 1320 570 {lab=p3}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l66 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l67 sig_type=std_logic lab=vpd}
N 1520 520 1520 490 {lab=vdd}
N 1520 490 1520 470 {lab=vdd}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1520 550 1520 570 {lab=p3}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l69 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 80 780 0 0 {name=l70 sig_type=std_logic lab=trimb0}
N 120 780 128 780 {lab=vdd}
N 128 780 128 740 {lab=vdd}
C {devices/lab_pin.sym} 128 740 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 120 750 120 710 {lab=p0}
C {devices/lab_pin.sym} 120 710 0 1 {name=l72 sig_type=std_logic lab=p0}
N 120 810 120 830 {lab=iout}
C {devices/lab_pin.sym} 120 830 0 1 {name=l73 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 280 780 0 0 {name=l74 sig_type=std_logic lab=trim0}
N 320 780 328 780 {lab=vdd}
N 328 780 328 740 {lab=vdd}
C {devices/lab_pin.sym} 328 740 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 320 750 320 710 {lab=p0}
C {devices/lab_pin.sym} 320 710 0 1 {name=l76 sig_type=std_logic lab=p0}
N 320 810 320 830 {lab=ioff}
C {devices/lab_pin.sym} 320 830 0 1 {name=l77 sig_type=std_logic lab=ioff}
C {devices/lab_pin.sym} 480 780 0 0 {name=l78 sig_type=std_logic lab=trimb1}
N 520 780 528 780 {lab=vdd}
N 528 780 528 740 {lab=vdd}
C {devices/lab_pin.sym} 528 740 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 520 750 520 710 {lab=p1}
C {devices/lab_pin.sym} 520 710 0 1 {name=l80 sig_type=std_logic lab=p1}
N 520 810 520 830 {lab=iout}
C {devices/lab_pin.sym} 520 830 0 1 {name=l81 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 680 780 0 0 {name=l82 sig_type=std_logic lab=trim1}
N 720 780 728 780 {lab=vdd}
N 728 780 728 740 {lab=vdd}
C {devices/lab_pin.sym} 728 740 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 720 750 720 710 {lab=p1}
C {devices/lab_pin.sym} 720 710 0 1 {name=l84 sig_type=std_logic lab=p1}
N 720 810 720 830 {lab=ioff}
C {devices/lab_pin.sym} 720 830 0 1 {name=l85 sig_type=std_logic lab=ioff}
C {devices/lab_pin.sym} 880 780 0 0 {name=l86 sig_type=std_logic lab=trimb2}
N 920 780 928 780 {lab=vdd}
N 928 780 928 740 {lab=vdd}
C {devices/lab_pin.sym} 928 740 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 920 750 920 710 {lab=p2}
C {devices/lab_pin.sym} 920 710 0 1 {name=l88 sig_type=std_logic lab=p2}
N 920 810 920 830 {lab=iout}
C {devices/lab_pin.sym} 920 830 0 1 {name=l89 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l90 sig_type=std_logic lab=trim2}
N 1120 780 1128 780 {lab=vdd}
N 1128 780 1128 740 {lab=vdd}
C {devices/lab_pin.sym} 1128 740 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 1120 750 1120 710 {lab=p2}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l92 sig_type=std_logic lab=p2}
N 1120 810 1120 830 {lab=ioff}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l93 sig_type=std_logic lab=ioff}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l94 sig_type=std_logic lab=trimb3}
N 1320 780 1328 780 {lab=vdd}
N 1328 780 1328 740 {lab=vdd}
C {devices/lab_pin.sym} 1328 740 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1320 750 1320 710 {lab=p3}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l96 sig_type=std_logic lab=p3}
N 1320 810 1320 830 {lab=iout}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l97 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l98 sig_type=std_logic lab=trim3}
N 1520 780 1528 780 {lab=vdd}
N 1528 780 1528 740 {lab=vdd}
C {devices/lab_pin.sym} 1528 740 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1520 750 1520 710 {lab=p3}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l100 sig_type=std_logic lab=p3}
N 1520 810 1520 830 {lab=ioff}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l101 sig_type=std_logic lab=ioff}
T {steering, an off bit feeds ioff} 20 665 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=trim3}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=trim2}
C {devices/ipin.sym} -300 -50 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -300 30 0 0 {name=p5 lab=vpd}
C {devices/opin.sym} -300 70 0 0 {name=p6 lab=iout}
C {devices/opin.sym} -300 110 0 0 {name=p7 lab=ioff}
C {devices/iopin.sym} -300 150 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 190 0 0 {name=p9 lab=vss}
T {typed out by scripts/draw_schematics.py from leaves/trim_dac.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
