v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=m2 l=0.13u w=420u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=m2c l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1048 260 0 0 {name=rb2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 724 260 0 0 {name=c3 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1112 0 0 0 {name=rb3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 524 0 0 0 {name=m3 l=0.13u w=26u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 824 0 0 0 {name=inj l=0.5u w=277.2u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=vbc}
N 120 0 128 0 {lab=vss}
N 128 0 128 -40 {lab=vss}
C {devices/lab_pin.sym} 128 -40 0 1 {name=l2 sig_type=std_logic lab=vss}
N 120 -30 120 -70 {lab=out}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=out}
N 120 30 120 50 {lab=d2}
C {devices/lab_pin.sym} 120 50 0 1 {name=l4 sig_type=std_logic lab=d2}
T {cascode keeps Cgd2 off out, narrow for Cout} 20 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 504 0 0 0 {name=l5 sig_type=std_logic lab=g3}
N 544 0 552 0 {lab=vss}
N 552 0 552 -40 {lab=vss}
C {devices/lab_pin.sym} 552 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
N 544 -30 544 -70 {lab=vdd}
C {devices/lab_pin.sym} 544 -70 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 544 30 544 50 {lab=out}
C {devices/lab_pin.sym} 544 50 0 1 {name=l8 sig_type=std_logic lab=out}
T {gm3 7 mS at 0.8 mA, narrow} 444 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 804 0 0 0 {name=l9 sig_type=std_logic lab=vbinj}
N 844 0 844 -30 {lab=vdd}
N 844 -30 844 -50 {lab=vdd}
C {devices/lab_pin.sym} 844 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 844 30 844 50 {lab=out}
C {devices/lab_pin.sym} 844 50 0 1 {name=l11 sig_type=std_logic lab=out}
T {42 x injector reference, long L} 744 -115 0 0 0.3 0.3 {}
N 1112 -30 1112 -50 {lab=vdd}
C {devices/lab_pin.sym} 1112 -50 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 1112 30 1112 50 {lab=g3}
C {devices/lab_pin.sym} 1112 50 0 1 {name=l13 sig_type=std_logic lab=g3}
T {21 kohm holds g3 at vdd} 1072 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l14 sig_type=std_logic lab=a}
N 120 260 120 290 {lab=vss}
N 120 230 120 210 {lab=d2}
C {devices/lab_pin.sym} 120 210 0 1 {name=l15 sig_type=std_logic lab=d2}
N 120 290 120 310 {lab=vss}
C {devices/lab_pin.sym} 120 310 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gm2 55 mS at 4.2 mA, 42 x replica} 20 145 0 0 0.3 0.3 {}
N 724 230 724 210 {lab=y}
C {devices/lab_pin.sym} 724 210 0 1 {name=l17 sig_type=std_logic lab=y}
N 724 290 724 310 {lab=g3}
C {devices/lab_pin.sym} 724 310 0 1 {name=l18 sig_type=std_logic lab=g3}
T {1.5 pF for k3, bottom plate on g3} 664 145 0 0 0.3 0.3 {}
N 1048 230 1048 210 {lab=vb2}
C {devices/lab_pin.sym} 1048 210 0 1 {name=l19 sig_type=std_logic lab=vb2}
N 1048 290 1048 310 {lab=a}
C {devices/lab_pin.sym} 1048 310 0 1 {name=l20 sig_type=std_logic lab=a}
T {21 kohm bias feed to a} 1008 145 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -50 0 0 {name=p3 lab=g3}
C {devices/opin.sym} -300 -10 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -300 30 0 0 {name=p5 lab=vb2}
C {devices/ipin.sym} -300 70 0 0 {name=p6 lab=vbinj}
C {devices/ipin.sym} -300 110 0 0 {name=p7 lab=vbc}
C {devices/iopin.sym} -300 150 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 190 0 0 {name=p9 lab=vss}
T {typed out by scripts/draw_schematics.py from leaves/cancelling_stage.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
