.subckt cancelling_stage a y g3 out vb2 vbinj vbc vbn vdd vss
* gm2 55 mS at 4.2 mA, 42 x replica
xm2 d2 a vss vss sg13_lv_nmos w=420u l=0.13u ng=84 m=1
* cascode keeps Cgd2 off out, narrow for Cout
xm2c out vbc d2 vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
* 21 kohm bias feed to a
xrb2 vb2 a vss rppd w=0.5u l=40u m=1 b=0
* 1.5 pF for k3, bottom plate on g3
xc3 y g3 cap_cmim w=31.6u l=31.6u m=1
* 21 kohm holds g3 at vdd
xrb3 vdd g3 vss rppd w=0.5u l=40u m=1 b=0
* M3, 24 fingers, bulk on out
xm3 vdd g3 out out sg13_lv_nmos w=60u l=0.13u ng=24 m=1
xiso3 out vdd vss isolbox w=8u l=6u
* M3 replica, one finger, 3 units of iref
xm3r vdd vdd r3 r3 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xiso3r r3 vdd vss isolbox w=4u l=4u
xn3 r3 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 m=1
* I3 servo, out against the replica
xat_1 tail vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xat_2 tail vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xa1 dm out tail vss sg13_lv_nmos w=16u l=1u ng=1 m=1
xa2 vbinj r3 tail vss sg13_lv_nmos w=16u l=1u ng=1 m=1
xal1 dm dm vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1
xal2 vbinj dm vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1
* injector, takes I2 less I3
xinj out vbinj vdd vdd sg13_lv_pmos w=349.8u l=0.3u ng=53 m=1
.ends
