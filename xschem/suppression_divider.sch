v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=cf1_1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 260 0 0 {name=cf2_1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 260 0 0 {name=cf2_2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=cf2_3 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 260 0 0 {name=cf2_4 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=cf2_5 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 260 0 0 {name=cf2_6 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 260 0 0 {name=cf2_7 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 260 0 0 {name=cf2_8 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=cf2_9 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 260 0 0 {name=cf2_10 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 260 0 0 {name=cf2_11 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 260 0 0 {name=cf2_12 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 260 0 0 {name=cf2_13 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 260 0 0 {name=cf2_14 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 260 0 0 {name=cf2_15 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 260 0 0 {name=cf2_16 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2320 260 0 0 {name=cf2_17 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 260 0 0 {name=cf2_18 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 260 0 0 {name=cf2_19 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2740 260 0 0 {name=cf2_20 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 260 0 0 {name=cf2_21 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3020 260 0 0 {name=cf2_22 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3160 260 0 0 {name=cf2_23 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3300 260 0 0 {name=cf2_24 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3440 260 0 0 {name=cf2_25 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3580 260 0 0 {name=cf2_26 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3720 260 0 0 {name=cf2_27 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3860 260 0 0 {name=cf2_28 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 260 0 0 {name=cf2_29 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4140 260 0 0 {name=cf2_30 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
N 380 -30 380 -50 {lab=y}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l1 sig_type=std_logic lab=y}
N 380 30 380 50 {lab=a}
C {devices/lab_pin.sym} 380 50 0 1 {name=l2 sig_type=std_logic lab=a}
T {Cf1 120 fF, top plate on y, bottom plate on a} 320 -115 0 0 0.3 0.3 {}
N 80 230 80 200 {lab=x}
N 80 290 80 320 {lab=a}
N 220 230 220 200 {lab=x}
N 220 290 220 320 {lab=a}
N 360 230 360 200 {lab=x}
N 360 290 360 320 {lab=a}
N 500 230 500 200 {lab=x}
N 500 290 500 320 {lab=a}
N 640 230 640 200 {lab=x}
N 640 290 640 320 {lab=a}
N 780 230 780 200 {lab=x}
N 780 290 780 320 {lab=a}
N 920 230 920 200 {lab=x}
N 920 290 920 320 {lab=a}
N 1060 230 1060 200 {lab=x}
N 1060 290 1060 320 {lab=a}
N 1200 230 1200 200 {lab=x}
N 1200 290 1200 320 {lab=a}
N 1340 230 1340 200 {lab=x}
N 1340 290 1340 320 {lab=a}
N 1480 230 1480 200 {lab=x}
N 1480 290 1480 320 {lab=a}
N 1620 230 1620 200 {lab=x}
N 1620 290 1620 320 {lab=a}
N 1760 230 1760 200 {lab=x}
N 1760 290 1760 320 {lab=a}
N 1900 230 1900 200 {lab=x}
N 1900 290 1900 320 {lab=a}
N 2040 230 2040 200 {lab=x}
N 2040 290 2040 320 {lab=a}
N 2180 230 2180 200 {lab=x}
N 2180 290 2180 320 {lab=a}
N 2320 230 2320 200 {lab=x}
N 2320 290 2320 320 {lab=a}
N 2460 230 2460 200 {lab=x}
N 2460 290 2460 320 {lab=a}
N 2600 230 2600 200 {lab=x}
N 2600 290 2600 320 {lab=a}
N 2740 230 2740 200 {lab=x}
N 2740 290 2740 320 {lab=a}
N 2880 230 2880 200 {lab=x}
N 2880 290 2880 320 {lab=a}
N 3020 230 3020 200 {lab=x}
N 3020 290 3020 320 {lab=a}
N 3160 230 3160 200 {lab=x}
N 3160 290 3160 320 {lab=a}
N 3300 230 3300 200 {lab=x}
N 3300 290 3300 320 {lab=a}
N 3440 230 3440 200 {lab=x}
N 3440 290 3440 320 {lab=a}
N 3580 230 3580 200 {lab=x}
N 3580 290 3580 320 {lab=a}
N 3720 230 3720 200 {lab=x}
N 3720 290 3720 320 {lab=a}
N 3860 230 3860 200 {lab=x}
N 3860 290 3860 320 {lab=a}
N 4000 230 4000 200 {lab=x}
N 4000 290 4000 320 {lab=a}
N 4140 230 4140 200 {lab=x}
N 4140 290 4140 320 {lab=a}
N 80 200 220 200 {lab=x}
N 80 320 220 320 {lab=a}
N 220 200 360 200 {lab=x}
N 220 320 360 320 {lab=a}
N 360 200 500 200 {lab=x}
N 360 320 500 320 {lab=a}
N 500 200 640 200 {lab=x}
N 500 320 640 320 {lab=a}
N 640 200 780 200 {lab=x}
N 640 320 780 320 {lab=a}
N 780 200 920 200 {lab=x}
N 780 320 920 320 {lab=a}
N 920 200 1060 200 {lab=x}
N 920 320 1060 320 {lab=a}
N 1060 200 1200 200 {lab=x}
N 1060 320 1200 320 {lab=a}
N 1200 200 1340 200 {lab=x}
N 1200 320 1340 320 {lab=a}
N 1340 200 1480 200 {lab=x}
N 1340 320 1480 320 {lab=a}
N 1480 200 1620 200 {lab=x}
N 1480 320 1620 320 {lab=a}
N 1620 200 1760 200 {lab=x}
N 1620 320 1760 320 {lab=a}
N 1760 200 1900 200 {lab=x}
N 1760 320 1900 320 {lab=a}
N 1900 200 2040 200 {lab=x}
N 1900 320 2040 320 {lab=a}
N 2040 200 2180 200 {lab=x}
N 2040 320 2180 320 {lab=a}
N 2180 200 2320 200 {lab=x}
N 2180 320 2320 320 {lab=a}
N 2320 200 2460 200 {lab=x}
N 2320 320 2460 320 {lab=a}
N 2460 200 2600 200 {lab=x}
N 2460 320 2600 320 {lab=a}
N 2600 200 2740 200 {lab=x}
N 2600 320 2740 320 {lab=a}
N 2740 200 2880 200 {lab=x}
N 2740 320 2880 320 {lab=a}
N 2880 200 3020 200 {lab=x}
N 2880 320 3020 320 {lab=a}
N 3020 200 3160 200 {lab=x}
N 3020 320 3160 320 {lab=a}
N 3160 200 3300 200 {lab=x}
N 3160 320 3300 320 {lab=a}
N 3300 200 3440 200 {lab=x}
N 3300 320 3440 320 {lab=a}
N 3440 200 3580 200 {lab=x}
N 3440 320 3580 320 {lab=a}
N 3580 200 3720 200 {lab=x}
N 3580 320 3720 320 {lab=a}
N 3720 200 3860 200 {lab=x}
N 3720 320 3860 320 {lab=a}
N 3860 200 4000 200 {lab=x}
N 3860 320 4000 320 {lab=a}
N 4000 200 4140 200 {lab=x}
N 4000 320 4140 320 {lab=a}
C {devices/lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 320 0 0 {name=l4 sig_type=std_logic lab=a}
T {Cf2 3.6 pF, 30 units, bottom plates on a, off x} 20 145 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -130 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -300 -50 0 0 {name=p3 lab=y}
T {typed out by scripts/draw_schematics.py from leaves/suppression_divider.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
