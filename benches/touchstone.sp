* rajah-hush S-parameters for the integrator, 10 MHz to 20 GHz, at the code that signoff sets
.include ../spice/rajah_hush.spice
.include fixture.sp

* 50 ohm ports behind DC blocks, as in the stability bench
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock1 port1 rf_in 1n
cblock2 port2 rf_out 1n
rtee1 rf_in 0 1meg

.control
set num_threads=1
let Rbase = 50
sp dec 20 10meg 20g
wrs2p rajah_hush.s2p
let s21_1g = db(s_2_1)
meas sp s21_50ohm_1g_db find s21_1g at=1g
.endc
.end
