.subckt matching_stage rf_in x y vbp vdd vss
* DC block 4 x 7.4 pF, bottom plate on rf_in
xcin_1 x rf_in cap_cmim w=70u l=70u m=1
xcin_2 x rf_in cap_cmim w=70u l=70u m=1
xcin_3 x rf_in cap_cmim w=70u l=70u m=1
xcin_4 x rf_in cap_cmim w=70u l=70u m=1
* gm 27 mS at 2.3 mA, short for Cgs
xmi y x vss vss sg13_lv_nmos w=150u l=0.13u ng=30 m=1
* 48 reference units, 2.3 mA
xmp y vbp vdd vdd sg13_lv_pmos w=144u l=0.3u ng=48 m=1
* 480 ohm feedback sets A and Zin
xrf x y vss rppd w=2u l=3.34u m=1 b=0
.ends
