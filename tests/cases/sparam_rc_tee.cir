s-parameters of a resistive tee with shunt capacitors
vin1 in 0 dc 0 ac 1 portnum 1 z0 50
vin2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 20
r2 mid out 30
r3 mid 0 100
c1 in 0 1p
c2 out 0 300f

.control
set num_threads=1
sp lin 50 10meg 20g
* wrs2p takes the reference resistance from a vector that sp does not create
let Rbase = 50
wrs2p sparam_rc_tee.s2p
.endc
.end
