.subckt trim_dac trim3 trim2 trim1 trim0 vpd iout ioff vdd vss
* minimum inverters, static pins
xinv0p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv0n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv1p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv1n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv2p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv2n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xinv3p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinv3n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* 4 uA units, L 2u for matching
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
* steering, an off bit feeds ioff
xon0 iout trimb0 p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xoff0 ioff trim0 p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xon1 iout trimb1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xoff1 ioff trim1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xon2 iout trimb2 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xoff2 ioff trim2 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xon3 iout trimb3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xoff3 ioff trim3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
