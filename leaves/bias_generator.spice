.subckt bias_generator iref vbp vb2 vbinj vbc vpd pdb vdd vss
* iref diode, 4 x 12.5 uA
xn0_1 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_2 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_3 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn0_4 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* 50 uA into PMOS reference
xn1_1 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_2 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_3 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xn1_4 vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* 12.5 uA into DAC reference
xn2 vpd iref vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* PMOS reference, 3u unit of Mp
xp0 vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
* code-0 M2 reference, 64 uA, set by S21 at 2.5 GHz at code 0 with trim_span kept at 1.5
xpb2 vb2 vbp vdd vdd sg13_lv_pmos w=3.86u l=0.3u ng=1 m=1
* 25 uA cascode bias
xpc vbc vbp vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 m=1
* DAC reference, 3 units; the units at l=2u carry 0.93 of it, about 3.9 uA, so code 15 stays at 5.04 mA
xpd_1 vpd vpd vdd vdd sg13_lv_pmos w=1u l=1.86u ng=1 m=1
xpd_2 vpd vpd vdd vdd sg13_lv_pmos w=1u l=1.86u ng=1 m=1
xpd_3 vpd vpd vdd vdd sg13_lv_pmos w=1u l=1.86u ng=1 m=1
* cascoded M2 replica, 1/42
xm2r d2r vb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xm2cr vb2 vbc d2r vss sg13_lv_nmos w=4.286u l=0.13u ng=1 m=1
* cascode bias, diode over triode NMOS
xnc vbc vbc nc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xnt nc vbc vss vss sg13_lv_nmos w=1u l=2.6u ng=1 m=1
* bypass against diode noise
xcbp vbp vdd cap_cmim w=50u l=50u m=1
xcbinj vbinj vdd cap_cmim w=50u l=50u m=1
xcbc vbc vss cap_cmim w=20u l=20u m=1
xcpd vpd vdd cap_cmim w=20u l=20u m=1
* power-down sense, weak pull-up of about 1 uA
xpdp pdn iref vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 m=1
* iref copy of 25 uA, then second inverter
xpdn pdn iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xpdj pdb pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpdi pdb pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* power-down clamps, vb2 low and vbp high
xpds vb2 pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpdv vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
