v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=m2 l=0.13u w=420u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=m2c l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1048 260 0 0 {name=rb2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 724 260 0 0 {name=c3 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1956 0 0 0 {name=rb3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 524 0 0 0 {name=m3 l=0.13u w=57.5u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 724 0 0 0 {name=iso3 model=isolbox l=7.59u w=15.53u spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=m3r l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 300 520 0 0 {name=iso3r model=isolbox l=6.54u w=5.4u spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=n3 l=1u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=at l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 520 0 0 {name=a1 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=a2 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=al1 l=3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 520 0 0 {name=al2 l=3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 780 0 0 {name=rs w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 456 780 0 0 {name=cc_1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 596 780 0 0 {name=cc_2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 756 780 0 0 {name=rg w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 956 780 0 0 {name=g2p l=1u w=38.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1516 780 0 0 {name=g2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1716 780 0 0 {name=g2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 1040 0 0 {name=cg model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 856 1040 0 0 {name=sw l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1312 1040 0 0 {name=pu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=injr l=0.3u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=inj l=0.3u w=171.6u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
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
N 544 0 544 30 {lab=out}
N 544 -30 544 -50 {lab=vdd}
C {devices/lab_pin.sym} 544 -50 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 544 30 544 50 {lab=out}
C {devices/lab_pin.sym} 544 50 0 1 {name=l7 sig_type=std_logic lab=out}
N 724 -60 724 -80 {lab=out}
C {devices/lab_pin.sym} 724 -80 0 1 {name=l8 sig_type=std_logic lab=out}
N 724 0 754 0 {lab=out}
C {devices/lab_pin.sym} 754 0 0 1 {name=l9 sig_type=std_logic lab=out}
N 724 60 724 80 {lab=vss}
C {devices/lab_pin.sym} 724 80 0 1 {name=l10 sig_type=std_logic lab=vss}
T {M3, 23 fingers, gm3 6 mS, bulk and isolbox NWell on out to short the well junction} 444 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sig_type=std_logic lab=vbinj}
N 1280 0 1280 -30 {lab=vdd}
N 1280 -30 1280 -50 {lab=vdd}
C {devices/lab_pin.sym} 1280 -50 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 1280 30 1280 50 {lab=vbinj}
C {devices/lab_pin.sym} 1280 50 0 1 {name=l13 sig_type=std_logic lab=vbinj}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=vbinj}
N 1480 0 1480 -30 {lab=vdd}
N 1480 -30 1480 -50 {lab=vdd}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1480 30 1480 50 {lab=out}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l16 sig_type=std_logic lab=out}
T {injector at 39 times its diode, I2 less I3, 26 fingers for less capacitance on out} 1180 -115 0 0 0.3 0.3 {}
N 1956 -30 1956 -50 {lab=vdd}
C {devices/lab_pin.sym} 1956 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1956 30 1956 50 {lab=g3}
C {devices/lab_pin.sym} 1956 50 0 1 {name=l18 sig_type=std_logic lab=g3}
T {21 kohm holds g3 at vdd} 1916 -115 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 260 0 0 {name=l19 sig_type=std_logic lab=a}
N 120 260 120 290 {lab=vss}
N 120 230 120 210 {lab=d2}
C {devices/lab_pin.sym} 120 210 0 1 {name=l20 sig_type=std_logic lab=d2}
N 120 290 120 310 {lab=vss}
C {devices/lab_pin.sym} 120 310 0 1 {name=l21 sig_type=std_logic lab=vss}
T {gm2 52 mS at 3.9 mA, 42 x replica} 20 145 0 0 0.3 0.3 {}
N 724 230 724 210 {lab=y}
C {devices/lab_pin.sym} 724 210 0 1 {name=l22 sig_type=std_logic lab=y}
N 724 290 724 310 {lab=g3}
C {devices/lab_pin.sym} 724 310 0 1 {name=l23 sig_type=std_logic lab=g3}
T {1.5 pF for k3, bottom plate on g3} 664 145 0 0 0.3 0.3 {}
N 1048 230 1048 210 {lab=vb2}
C {devices/lab_pin.sym} 1048 210 0 1 {name=l24 sig_type=std_logic lab=vb2}
N 1048 290 1048 310 {lab=a}
C {devices/lab_pin.sym} 1048 310 0 1 {name=l25 sig_type=std_logic lab=a}
T {21 kohm bias feed to a} 1008 145 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 80 520 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 120 520 120 550 {lab=r3}
N 120 490 120 470 {lab=vdd}
C {devices/lab_pin.sym} 120 470 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 120 550 120 570 {lab=r3}
C {devices/lab_pin.sym} 120 570 0 1 {name=l28 sig_type=std_logic lab=r3}
N 300 460 300 440 {lab=r3}
C {devices/lab_pin.sym} 300 440 0 1 {name=l29 sig_type=std_logic lab=r3}
N 300 520 330 520 {lab=vdd}
C {devices/lab_pin.sym} 330 520 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 300 580 300 600 {lab=vss}
C {devices/lab_pin.sym} 300 600 0 1 {name=l31 sig_type=std_logic lab=vss}
T {M3 replica, one finger, I3 / 23} 20 405 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 540 520 0 0 {name=l32 sig_type=std_logic lab=vbn}
N 580 520 580 550 {lab=vss}
N 580 490 580 470 {lab=r3}
C {devices/lab_pin.sym} 580 470 0 1 {name=l33 sig_type=std_logic lab=r3}
N 580 550 580 570 {lab=vss}
C {devices/lab_pin.sym} 580 570 0 1 {name=l34 sig_type=std_logic lab=vss}
T {replica sink, I3 / 23} 480 405 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 840 520 0 0 {name=l35 sig_type=std_logic lab=vbn}
N 880 520 880 550 {lab=vss}
N 880 490 880 470 {lab=tail}
C {devices/lab_pin.sym} 880 470 0 1 {name=l36 sig_type=std_logic lab=tail}
N 880 550 880 570 {lab=vss}
C {devices/lab_pin.sym} 880 570 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l38 sig_type=std_logic lab=sense}
N 1080 520 1088 520 {lab=vss}
N 1088 520 1088 480 {lab=vss}
C {devices/lab_pin.sym} 1088 480 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1080 490 1080 450 {lab=dm}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l40 sig_type=std_logic lab=dm}
N 1080 550 1080 570 {lab=tail}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l42 sig_type=std_logic lab=r3}
N 1280 520 1288 520 {lab=vss}
N 1288 520 1288 480 {lab=vss}
C {devices/lab_pin.sym} 1288 480 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1280 490 1280 450 {lab=ota}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l44 sig_type=std_logic lab=ota}
N 1280 550 1280 570 {lab=tail}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=dm}
N 1480 520 1480 490 {lab=vdd}
N 1480 490 1480 470 {lab=vdd}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1480 550 1480 570 {lab=dm}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l48 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l49 sig_type=std_logic lab=dm}
N 1680 520 1680 490 {lab=vdd}
N 1680 490 1680 470 {lab=vdd}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1680 550 1680 570 {lab=ota}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l51 sig_type=std_logic lab=ota}
T {I3 servo, out against the replica, short tail for a low Vdsat, sense on the diode side as the second stage inverts} 780 405 0 0 0.3 0.3 {}
N 60 750 60 730 {lab=out}
C {devices/lab_pin.sym} 60 730 0 1 {name=l52 sig_type=std_logic lab=out}
N 60 810 60 830 {lab=sense}
C {devices/lab_pin.sym} 60 830 0 1 {name=l53 sig_type=std_logic lab=sense}
T {21 kohm keeps the pair's gate off out} 20 665 0 0 0.3 0.3 {}
N 456 750 456 720 {lab=ota}
N 456 810 456 840 {lab=vss}
N 596 750 596 720 {lab=ota}
N 596 810 596 840 {lab=vss}
N 456 720 596 720 {lab=ota}
N 456 840 596 840 {lab=vss}
C {devices/lab_pin.sym} 456 720 0 0 {name=l54 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 456 840 0 0 {name=l55 sig_type=std_logic lab=vss}
T {dominant pole of the servo} 396 665 0 0 0.3 0.3 {}
N 756 750 756 730 {lab=g2e}
C {devices/lab_pin.sym} 756 730 0 1 {name=l56 sig_type=std_logic lab=g2e}
N 756 810 756 830 {lab=vdd}
C {devices/lab_pin.sym} 756 830 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 936 780 0 0 {name=l58 sig_type=std_logic lab=ota}
N 976 780 984 780 {lab=vdd}
N 984 780 984 740 {lab=vdd}
C {devices/lab_pin.sym} 984 740 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 976 750 976 710 {lab=g2e}
C {devices/lab_pin.sym} 976 710 0 1 {name=l60 sig_type=std_logic lab=g2e}
N 976 810 976 830 {lab=g2g}
C {devices/lab_pin.sym} 976 830 0 1 {name=l61 sig_type=std_logic lab=g2g}
T {PMOS second stage at one Vsg below vdd, degenerated by 4.7 kohm for phase margin} 716 665 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1496 780 0 0 {name=l62 sig_type=std_logic lab=g2g}
N 1536 780 1544 780 {lab=vss}
N 1544 780 1544 740 {lab=vss}
C {devices/lab_pin.sym} 1544 740 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1536 750 1536 710 {lab=g2g}
C {devices/lab_pin.sym} 1536 710 0 1 {name=l64 sig_type=std_logic lab=g2g}
N 1536 810 1536 830 {lab=g2s}
C {devices/lab_pin.sym} 1536 830 0 1 {name=l65 sig_type=std_logic lab=g2s}
C {devices/lab_pin.sym} 1696 780 0 0 {name=l66 sig_type=std_logic lab=g2g}
N 1736 780 1744 780 {lab=vss}
N 1744 780 1744 740 {lab=vss}
C {devices/lab_pin.sym} 1744 740 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1736 750 1736 710 {lab=vbinj}
C {devices/lab_pin.sym} 1736 710 0 1 {name=l68 sig_type=std_logic lab=vbinj}
N 1736 810 1736 830 {lab=g2s}
C {devices/lab_pin.sym} 1736 830 0 1 {name=l69 sig_type=std_logic lab=g2s}
T {1:8 mirror into the injector's diode, short and wide for a low Vdsat} 1436 665 0 0 0.3 0.3 {}
N 380 1010 380 990 {lab=g2g}
C {devices/lab_pin.sym} 380 990 0 1 {name=l70 sig_type=std_logic lab=g2g}
N 380 1070 380 1090 {lab=vss}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l71 sig_type=std_logic lab=vss}
T {0.5 pF takes the mirror's noise out of the band} 320 925 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 836 1040 0 0 {name=l72 sig_type=std_logic lab=vbc}
N 876 1040 876 1070 {lab=vss}
N 876 1010 876 990 {lab=g2s}
C {devices/lab_pin.sym} 876 990 0 1 {name=l73 sig_type=std_logic lab=g2s}
N 876 1070 876 1090 {lab=vss}
C {devices/lab_pin.sym} 876 1090 0 1 {name=l74 sig_type=std_logic lab=vss}
T {opens the mirror when iref and so vbc fall to 0} 776 925 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1292 1040 0 0 {name=l75 sig_type=std_logic lab=pdb}
N 1332 1040 1332 1010 {lab=vdd}
N 1332 1010 1332 990 {lab=vdd}
C {devices/lab_pin.sym} 1332 990 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1332 1070 1332 1090 {lab=ota}
C {devices/lab_pin.sym} 1332 1090 0 1 {name=l77 sig_type=std_logic lab=ota}
T {holds ota at vdd in power-down, so that the second stage is off} 1232 925 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -50 0 0 {name=p3 lab=g3}
C {devices/opin.sym} -300 -10 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -300 30 0 0 {name=p5 lab=vb2}
C {devices/opin.sym} -300 70 0 0 {name=p6 lab=vbinj}
C {devices/ipin.sym} -300 110 0 0 {name=p7 lab=vbc}
C {devices/ipin.sym} -300 150 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -300 190 0 0 {name=p9 lab=pdb}
C {devices/iopin.sym} -300 230 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 270 0 0 {name=p11 lab=vss}
T {typed out by scripts/draw_schematics.py from leaves/cancelling_stage.spice; edit the source} -300 -220 0 0 0.3 0.3 {}
