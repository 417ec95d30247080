.subckt cancelling_stage a y g3 out vb2 vbinj vbc vdd vss
* gm2 55 mS at 4.2 mA, 42 x replica
xm2 d2 a vss vss sg13_lv_nmos w=420u l=0.13u ng=84 m=1
* cascode keeps Cgd2 off out, narrow for Cout
xm2c out vbc d2 vss sg13_lv_nmos w=240u l=0.13u ng=48 m=1
* 21 kohm bias feed to a
xrb2 vb2 a vss rppd w=0.5u l=40u m=1 b=0
* 1.5 pF for k3, bottom plate on g3
xc3 y g3 cap_cmim w=31.6u l=31.6u m=1
* 21 kohm holds g3 at vdd
xrb3 vdd g3 vss rppd w=0.5u l=40u m=1 b=0
* gm3 7 mS at 0.8 mA, narrow
xm3 vdd g3 out vss sg13_lv_nmos w=26u l=0.13u ng=5 m=1
* 42 x injector reference, long L
xinj out vbinj vdd vdd sg13_lv_pmos w=277.2u l=0.5u ng=42 m=1
.ends
