* rajah-hush leaf cells
.subckt matching_stage rf_in x y vbp vdd vss
xcin1 x rf_in cap_cmim w=70u l=70u m=1
xcin2 x rf_in cap_cmim w=70u l=70u m=1
xcin3 x rf_in cap_cmim w=70u l=70u m=1
xcin4 x rf_in cap_cmim w=70u l=70u m=1
xcin5 x rf_in cap_cmim w=70u l=70u m=1
xmi y x vss vss sg13_lv_nmos w=130u l=0.2u ng=26 m=1
xmp y vbp vdd vdd sg13_lv_pmos w=120u l=0.3u ng=40 m=1
xrf x y vss rppd w=2u l=4u m=1 b=0
.ends

.subckt suppression_divider x a y
xcf1_1 a y cap_cmim w=8.9u l=8.9u m=1
xcf1_2 a y cap_cmim w=8.9u l=8.9u m=1
xcf2_1 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_2 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_3 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_4 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_5 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_6 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_7 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_8 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_9 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_10 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_11 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_12 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_13 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_14 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_15 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_16 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_17 a x cap_cmim w=8.9u l=8.9u m=1
.ends

.subckt cancelling_stage a y g3 out vb2 vbinj vbc vdd vss
xm2 d2 a vss vss sg13_lv_nmos w=420u l=0.13u ng=84 m=1
xm2c out vbc d2 vss sg13_lv_nmos w=420u l=0.13u ng=84 m=1
xrb2 vb2 a vss rppd w=0.5u l=40u m=1 b=0
xc3 y g3 cap_cmim w=31.6u l=31.6u m=1
xrb3 vdd g3 vss rppd w=0.5u l=40u m=1 b=0
xm3 vdd g3 out vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xinj out vbinj vdd vdd sg13_lv_pmos w=252u l=0.5u ng=42 m=1
.ends

.subckt trim_dac trim3 trim2 trim1 trim0 vpd iout vdd vss
xinv0p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv0n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv1p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv1n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv2p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv2n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv3p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv3n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xu0_1 p0 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu1_1 p1 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu1_2 p1 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu2_1 p2 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu2_2 p2 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu2_3 p2 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu2_4 p2 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_1 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_2 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_3 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_4 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_5 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_6 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_7 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xu3_8 p3 vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xon0 iout trimb0 p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xoff0 vss trim0 p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xon1 iout trimb1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xoff1 vss trim1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xon2 iout trimb2 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xoff2 vss trim2 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xon3 iout trimb3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xoff3 vss trim3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends

.subckt bias_generator iref vbp vb2 vbinj vbc vpd vdd vss
xn0_1 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_2 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_3 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_4 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_1 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_2 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_3 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_4 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn2 vpd iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xp0 vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
xpb2 vb2 vbp vdd vdd sg13_lv_pmos w=4.2u l=0.3u ng=1 m=1
xpfix vbinj vbp vdd vdd sg13_lv_pmos w=1.3u l=0.3u ng=1 m=1
xpc vbc vbp vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 m=1
xpd_1 vpd vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xpd_2 vpd vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xpd_3 vpd vpd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
xm2r d2r vb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xm2cr vb2 vbc d2r vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xs2 ds vb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xs2c vbinj vbc ds vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xinjr vbinj vbinj vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1
xrc vbc nc vss rppd w=0.5u l=32u m=1 b=0
xnc nc nc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xcbp vbp vdd cap_cmim w=50u l=50u m=1
xcbinj vbinj vdd cap_cmim w=50u l=50u m=1
xcbc vbc vss cap_cmim w=20u l=20u m=1
xcpd vpd vdd cap_cmim w=20u l=20u m=1
.ends
