v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=m2 l=0.13u w=420u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=m2c l=0.13u w=420u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1032 260 0 0 {name=rb2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 708 260 0 0 {name=c3 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 988 0 0 0 {name=rb3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=m3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=inj l=0.5u w=252u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=vbc}
N 120 0 128 0 {lab=vss}
N 128 0 128 -40 {lab=vss}
C {devices/lab_pin.sym} 128 -40 0 1 {name=l2 sig_type=std_logic lab=vss}
N 120 -30 120 -70 {lab=out}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=out}
N 120 30 120 50 {lab=d2}
C {devices/lab_pin.sym} 120 50 0 1 {name=l4 sig_type=std_logic lab=d2}
T {cascode keeps Cgd2 off out} 20 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=g3}
N 420 0 428 0 {lab=vss}
N 428 0 428 -40 {lab=vss}
C {devices/lab_pin.sym} 428 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
N 420 -30 420 -70 {lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=out}
C {devices/lab_pin.sym} 420 50 0 1 {name=l8 sig_type=std_logic lab=out}
T {gm3 7.5 mS at 1 mA, narrow} 320 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=vbinj}
N 720 0 720 -30 {lab=vdd}
N 720 -30 720 -50 {lab=vdd}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 720 30 720 50 {lab=out}
C {devices/lab_pin.sym} 720 50 0 1 {name=l11 sig_type=std_logic lab=out}
T {42 x injector reference, long L} 620 -115 0 0 0.3 0.3 {}
N 988 -30 988 -50 {lab=vdd}
C {devices/lab_pin.sym} 988 -50 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 988 30 988 50 {lab=g3}
C {devices/lab_pin.sym} 988 50 0 1 {name=l13 sig_type=std_logic lab=g3}
T {21 kohm holds g3 at vdd} 948 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l14 sig_type=std_logic lab=a}
N 120 260 120 290 {lab=vss}
N 120 230 120 210 {lab=d2}
C {devices/lab_pin.sym} 120 210 0 1 {name=l15 sig_type=std_logic lab=d2}
N 120 290 120 310 {lab=vss}
C {devices/lab_pin.sym} 120 310 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gm2 55 mS at 4 mA, 42 x replica} 20 145 0 0 0.3 0.3 {}
N 708 230 708 210 {lab=y}
C {devices/lab_pin.sym} 708 210 0 1 {name=l17 sig_type=std_logic lab=y}
N 708 290 708 310 {lab=g3}
C {devices/lab_pin.sym} 708 310 0 1 {name=l18 sig_type=std_logic lab=g3}
T {1.5 pF for k3, bottom plate on g3} 648 145 0 0 0.3 0.3 {}
N 1032 230 1032 210 {lab=vb2}
C {devices/lab_pin.sym} 1032 210 0 1 {name=l19 sig_type=std_logic lab=vb2}
N 1032 290 1032 310 {lab=a}
C {devices/lab_pin.sym} 1032 310 0 1 {name=l20 sig_type=std_logic lab=a}
T {21 kohm bias feed to a} 992 145 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -70 0 0 {name=p9 lab=g3}
C {devices/opin.sym} -300 -50 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=vb2}
C {devices/ipin.sym} -300 30 0 0 {name=p5 lab=vbinj}
C {devices/ipin.sym} -300 70 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} -300 110 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 150 0 0 {name=p8 lab=vss}
