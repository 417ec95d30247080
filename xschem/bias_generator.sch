v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=n0_1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=n0_2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=n0_3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=n0_4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=n1_1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=n1_2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=n1_3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=n1_4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=n2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=p0 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 412 260 0 0 {name=pb2 l=0.3u w=3.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 260 0 0 {name=pc l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 260 0 0 {name=pd_1 l=1.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=pd_2 l=1.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=pd_3 l=1.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=m2r l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=m2cr l=0.13u w=4.286u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=nc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=nt l=2.6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 780 0 0 {name=cbp model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 780 0 0 {name=cbinj model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=cbc model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 780 0 0 {name=cpd model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1040 0 0 {name=pdp l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 532 1040 0 0 {name=pdn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 732 1040 0 0 {name=pdj l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 932 1040 0 0 {name=pdi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1232 1040 0 0 {name=pds l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1432 1040 0 0 {name=pdv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=iref}
N 120 0 120 30 {lab=vss}
N 120 -30 120 -50 {lab=iref}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l2 sig_type=std_logic lab=iref}
N 120 30 120 50 {lab=vss}
C {devices/lab_pin.sym} 120 50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=iref}
N 320 0 320 30 {lab=vss}
N 320 -30 320 -50 {lab=iref}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=iref}
N 320 30 320 50 {lab=vss}
C {devices/lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=iref}
N 520 0 520 30 {lab=vss}
N 520 -30 520 -50 {lab=iref}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l8 sig_type=std_logic lab=iref}
N 520 30 520 50 {lab=vss}
C {devices/lab_pin.sym} 520 50 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=iref}
N 720 0 720 30 {lab=vss}
N 720 -30 720 -50 {lab=iref}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l11 sig_type=std_logic lab=iref}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {iref diode, 4 x 12.5 uA} 20 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l13 sig_type=std_logic lab=iref}
N 1020 0 1020 30 {lab=vss}
N 1020 -30 1020 -50 {lab=vbp}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l14 sig_type=std_logic lab=vbp}
N 1020 30 1020 50 {lab=vss}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=iref}
N 1220 0 1220 30 {lab=vss}
N 1220 -30 1220 -50 {lab=vbp}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l17 sig_type=std_logic lab=vbp}
N 1220 30 1220 50 {lab=vss}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 sig_type=std_logic lab=iref}
N 1420 0 1420 30 {lab=vss}
N 1420 -30 1420 -50 {lab=vbp}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l20 sig_type=std_logic lab=vbp}
N 1420 30 1420 50 {lab=vss}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=iref}
N 1620 0 1620 30 {lab=vss}
N 1620 -30 1620 -50 {lab=vbp}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l23 sig_type=std_logic lab=vbp}
N 1620 30 1620 50 {lab=vss}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {50 uA into PMOS reference} 920 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l25 sig_type=std_logic lab=iref}
N 1920 0 1920 30 {lab=vss}
N 1920 -30 1920 -50 {lab=vpd}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l26 sig_type=std_logic lab=vpd}
N 1920 30 1920 50 {lab=vss}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l27 sig_type=std_logic lab=vss}
T {12.5 uA into DAC reference} 1820 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l28 sig_type=std_logic lab=vbp}
N 120 260 120 230 {lab=vdd}
N 120 230 120 210 {lab=vdd}
C {devices/lab_pin.sym} 120 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 120 290 120 310 {lab=vbp}
C {devices/lab_pin.sym} 120 310 0 1 {name=l30 sig_type=std_logic lab=vbp}
T {PMOS reference, 3u unit of Mp} 20 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 392 260 0 0 {name=l31 sig_type=std_logic lab=vbp}
N 432 260 432 230 {lab=vdd}
N 432 230 432 210 {lab=vdd}
C {devices/lab_pin.sym} 432 210 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 432 290 432 310 {lab=vb2}
C {devices/lab_pin.sym} 432 310 0 1 {name=l33 sig_type=std_logic lab=vb2}
T {code-0 M2 reference, 64 uA, set by S21 at 2.5 GHz at code 0 with trim_span kept at 1.5} 332 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l34 sig_type=std_logic lab=vbp}
N 1200 260 1200 230 {lab=vdd}
N 1200 230 1200 210 {lab=vdd}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1200 290 1200 310 {lab=vbc}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l36 sig_type=std_logic lab=vbc}
T {25 uA cascode bias} 1100 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l37 sig_type=std_logic lab=vpd}
N 1500 260 1500 230 {lab=vdd}
N 1500 230 1500 210 {lab=vdd}
C {devices/lab_pin.sym} 1500 210 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1500 290 1500 310 {lab=vpd}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l39 sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l40 sig_type=std_logic lab=vpd}
N 1700 260 1700 230 {lab=vdd}
N 1700 230 1700 210 {lab=vdd}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1700 290 1700 310 {lab=vpd}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l42 sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l43 sig_type=std_logic lab=vpd}
N 1900 260 1900 230 {lab=vdd}
N 1900 230 1900 210 {lab=vdd}
C {devices/lab_pin.sym} 1900 210 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1900 290 1900 310 {lab=vpd}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l45 sig_type=std_logic lab=vpd}
T {DAC reference, 3 units; the units at l=2u carry 0.93 of it, about 3.9 uA, so code 15 stays at 5.04 mA} 1400 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 520 0 0 {name=l46 sig_type=std_logic lab=vb2}
N 120 520 120 550 {lab=vss}
N 120 490 120 470 {lab=d2r}
C {devices/lab_pin.sym} 120 470 0 1 {name=l47 sig_type=std_logic lab=d2r}
N 120 550 120 570 {lab=vss}
C {devices/lab_pin.sym} 120 570 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l49 sig_type=std_logic lab=vbc}
N 320 520 328 520 {lab=vss}
N 328 520 328 480 {lab=vss}
C {devices/lab_pin.sym} 328 480 0 1 {name=l50 sig_type=std_logic lab=vss}
N 320 490 320 450 {lab=vb2}
C {devices/lab_pin.sym} 320 450 0 1 {name=l51 sig_type=std_logic lab=vb2}
N 320 550 320 570 {lab=d2r}
C {devices/lab_pin.sym} 320 570 0 1 {name=l52 sig_type=std_logic lab=d2r}
T {cascoded M2 replica, 1/42} 20 405 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 580 520 0 0 {name=l53 sig_type=std_logic lab=vbc}
N 620 520 628 520 {lab=vss}
N 628 520 628 480 {lab=vss}
C {devices/lab_pin.sym} 628 480 0 1 {name=l54 sig_type=std_logic lab=vss}
N 620 490 620 450 {lab=vbc}
C {devices/lab_pin.sym} 620 450 0 1 {name=l55 sig_type=std_logic lab=vbc}
N 620 550 620 570 {lab=nc}
C {devices/lab_pin.sym} 620 570 0 1 {name=l56 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 780 520 0 0 {name=l57 sig_type=std_logic lab=vbc}
N 820 520 820 550 {lab=vss}
N 820 490 820 470 {lab=nc}
C {devices/lab_pin.sym} 820 470 0 1 {name=l58 sig_type=std_logic lab=nc}
N 820 550 820 570 {lab=vss}
C {devices/lab_pin.sym} 820 570 0 1 {name=l59 sig_type=std_logic lab=vss}
T {cascode bias, diode over triode NMOS} 520 405 0 0 0.3 0.3 {}
N 380 750 380 730 {lab=vbp}
C {devices/lab_pin.sym} 380 730 0 1 {name=l60 sig_type=std_logic lab=vbp}
N 380 810 380 830 {lab=vdd}
C {devices/lab_pin.sym} 380 830 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 820 750 820 730 {lab=vbinj}
C {devices/lab_pin.sym} 820 730 0 1 {name=l62 sig_type=std_logic lab=vbinj}
N 820 810 820 830 {lab=vdd}
C {devices/lab_pin.sym} 820 830 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1260 750 1260 730 {lab=vbc}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l64 sig_type=std_logic lab=vbc}
N 1260 810 1260 830 {lab=vss}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l65 sig_type=std_logic lab=vss}
N 1700 750 1700 730 {lab=vpd}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l66 sig_type=std_logic lab=vpd}
N 1700 810 1700 830 {lab=vdd}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {bypass against diode noise} 320 665 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l68 sig_type=std_logic lab=iref}
N 120 1040 120 1010 {lab=vdd}
N 120 1010 120 990 {lab=vdd}
C {devices/lab_pin.sym} 120 990 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 120 1070 120 1090 {lab=pdn}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l70 sig_type=std_logic lab=pdn}
T {power-down sense, weak pull-up of about 1 uA} 20 925 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 512 1040 0 0 {name=l71 sig_type=std_logic lab=iref}
N 552 1040 552 1070 {lab=vss}
N 552 1010 552 990 {lab=pdn}
C {devices/lab_pin.sym} 552 990 0 1 {name=l72 sig_type=std_logic lab=pdn}
N 552 1070 552 1090 {lab=vss}
C {devices/lab_pin.sym} 552 1090 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 712 1040 0 0 {name=l74 sig_type=std_logic lab=pdn}
N 752 1040 752 1010 {lab=vdd}
N 752 1010 752 990 {lab=vdd}
C {devices/lab_pin.sym} 752 990 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 752 1070 752 1090 {lab=pdb}
C {devices/lab_pin.sym} 752 1090 0 1 {name=l76 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 912 1040 0 0 {name=l77 sig_type=std_logic lab=pdn}
N 952 1040 952 1070 {lab=vss}
N 952 1010 952 990 {lab=pdb}
C {devices/lab_pin.sym} 952 990 0 1 {name=l78 sig_type=std_logic lab=pdb}
N 952 1070 952 1090 {lab=vss}
C {devices/lab_pin.sym} 952 1090 0 1 {name=l79 sig_type=std_logic lab=vss}
T {iref copy of 25 uA, then second inverter} 452 925 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1212 1040 0 0 {name=l80 sig_type=std_logic lab=pdn}
N 1252 1040 1252 1070 {lab=vss}
N 1252 1010 1252 990 {lab=vb2}
C {devices/lab_pin.sym} 1252 990 0 1 {name=l81 sig_type=std_logic lab=vb2}
N 1252 1070 1252 1090 {lab=vss}
C {devices/lab_pin.sym} 1252 1090 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1412 1040 0 0 {name=l83 sig_type=std_logic lab=pdb}
N 1452 1040 1452 1010 {lab=vdd}
N 1452 1010 1452 990 {lab=vdd}
C {devices/lab_pin.sym} 1452 990 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 1452 1070 1452 1090 {lab=vbp}
C {devices/lab_pin.sym} 1452 1090 0 1 {name=l85 sig_type=std_logic lab=vbp}
T {power-down clamps, vb2 low and vbp high} 1152 925 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 -50 0 0 {name=p3 lab=vb2}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=vbinj}
C {devices/opin.sym} -300 30 0 0 {name=p5 lab=vbc}
C {devices/opin.sym} -300 70 0 0 {name=p6 lab=vpd}
C {devices/opin.sym} -300 110 0 0 {name=p7 lab=pdb}
C {devices/iopin.sym} -300 150 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 190 0 0 {name=p9 lab=vss}
T {typed out by scripts/draw_schematics.py from leaves/bias_generator.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
