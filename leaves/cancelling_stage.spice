.subckt cancelling_stage a y g3 out vb2 vbinj vbc vbn vdd vss
* gm2 52 mS at 3.9 mA, 42 x replica
xm2 d2 a vss vss sg13_lv_nmos w=420u l=0.13u ng=84 m=1
* cascode keeps Cgd2 off out, narrow for Cout
xm2c out vbc d2 vss sg13_lv_nmos w=180u l=0.13u ng=36 m=1
* 21 kohm bias feed to a
xrb2 vb2 a vss rppd w=0.5u l=40u m=1 b=0
* 1.5 pF for k3, bottom plate on g3
xc3 y g3 cap_cmim w=31.6u l=31.6u m=1
* 21 kohm holds g3 at vdd
xrb3 vdd g3 vss rppd w=0.5u l=40u m=1 b=0
* M3, 23 fingers, gm3 6 mS, bulk and isolbox NWell on out to short the well junction
xm3 vdd g3 out out sg13_lv_nmos w=57.5u l=0.13u ng=23 m=1
xiso3 out out vss isolbox w=15.53u l=7.59u
* M3 replica, one finger, I3 / 23
xm3r vdd vdd r3 r3 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xiso3r r3 vdd vss isolbox w=5.4u l=6.54u
* replica sink, I3 / 23
xn3 r3 vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 m=1
* I3 servo, out against the replica, short tail for a low Vdsat
xat tail vbn vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
xa1 dm r3 tail vss sg13_lv_nmos w=6u l=3u ng=1 m=1
xa2 ota sense tail vss sg13_lv_nmos w=6u l=3u ng=1 m=1
xal1 dm dm vdd vdd sg13_lv_pmos w=16u l=3u ng=1 m=1
xal2 ota dm vdd vdd sg13_lv_pmos w=16u l=3u ng=1 m=1
* 21 kohm keeps the pair's gate off out
xrs out sense vss rppd w=0.5u l=40u m=1 b=0
* dominant pole of the servo
xcc_1 ota vss cap_cmim w=58u l=58u m=1
xcc_2 ota vss cap_cmim w=58u l=58u m=1
* second stage into the injector's diode, short and wide for a low Vdsat
xg2 vbinj ota g2s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* opens the second stage when iref and so vbc fall to 0
xsw g2s vbc vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
* injector at 39 times its diode, I2 less I3, 26 fingers for less capacitance on out
xinjr vbinj vbinj vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=1 m=1
xinj out vbinj vdd vdd sg13_lv_pmos w=171.6u l=0.3u ng=26 m=1
.ends
