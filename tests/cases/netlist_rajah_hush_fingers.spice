* rajah_hush as Magic extracts it, cut down: fingers as devices, drain and source named either way
.subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss
X0 xcancel_d2 a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X1 vss a xcancel_d2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X2 xcancel_d2 a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u
X3 rf_out vbc xcancel_d2 vss sg13_lv_nmos w=5u l=0.13u
X4 xcancel_d2 vbc rf_out vss sg13_lv_nmos w=5u l=0.13u
X5 y x vss vss sg13_lv_nmos w=5u l=0.13u
X6 vss x y vss sg13_lv_nmos w=5u l=0.13u
X7 vdd vbp y vdd sg13_lv_pmos w=3u l=0.3u
X8 xbias_d2r vbc vb2 vss sg13_lv_nmos w=4.29u l=0.13u
X9 a x cap_cmim l=8.9u w=8.9u
X10 x a cap_cmim l=8.9u w=8.9u
X11 x y xmatch_rf rppd w=2u l=3.34u
C0 a vss 12.5f
C1 xcancel_d2 vss 3.1f
.ends
