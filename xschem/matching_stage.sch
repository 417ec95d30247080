v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=cin_1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=cin_2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=cin_3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=cin_4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=mi l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 444 260 0 0 {name=mp l=0.3u w=144u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=rf w=2u l=3.34u model=rppd body=vss spiceprefix=X b=0 m=1}
N 80 -30 80 -60 {lab=x}
N 80 30 80 60 {lab=rf_in}
N 220 -30 220 -60 {lab=x}
N 220 30 220 60 {lab=rf_in}
N 360 -30 360 -60 {lab=x}
N 360 30 360 60 {lab=rf_in}
N 500 -30 500 -60 {lab=x}
N 500 30 500 60 {lab=rf_in}
N 80 -60 220 -60 {lab=x}
N 80 60 220 60 {lab=rf_in}
N 220 -60 360 -60 {lab=x}
N 220 60 360 60 {lab=rf_in}
N 360 -60 500 -60 {lab=x}
N 360 60 500 60 {lab=rf_in}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 60 0 0 {name=l2 sig_type=std_logic lab=rf_in}
T {DC block 4 x 7.4 pF, bottom plate on rf_in} 20 -115 0 0 0.3 0.3 {}
N 660 -30 660 -50 {lab=x}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l3 sig_type=std_logic lab=x}
N 660 30 660 50 {lab=y}
C {devices/lab_pin.sym} 660 50 0 1 {name=l4 sig_type=std_logic lab=y}
T {480 ohm feedback sets A and Zin} 620 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l5 sig_type=std_logic lab=x}
N 120 260 120 290 {lab=vss}
N 120 230 120 210 {lab=y}
C {devices/lab_pin.sym} 120 210 0 1 {name=l6 sig_type=std_logic lab=y}
N 120 290 120 310 {lab=vss}
C {devices/lab_pin.sym} 120 310 0 1 {name=l7 sig_type=std_logic lab=vss}
T {gm 27 mS at 2.3 mA, short for Cgs} 20 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 424 260 0 0 {name=l8 sig_type=std_logic lab=vbp}
N 464 260 464 230 {lab=vdd}
N 464 230 464 210 {lab=vdd}
C {devices/lab_pin.sym} 464 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 464 290 464 310 {lab=y}
C {devices/lab_pin.sym} 464 310 0 1 {name=l10 sig_type=std_logic lab=y}
T {48 reference units, 2.3 mA} 364 145 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=x}
C {devices/opin.sym} -300 -50 0 0 {name=p3 lab=y}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 30 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 70 0 0 {name=p6 lab=vss}
T {typed out by scripts/draw_schematics.py from leaves/matching_stage.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
