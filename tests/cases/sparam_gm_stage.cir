s-parameters of a transconductor with resistive and capacitive feedback
vin1 in 0 dc 0 ac 1 portnum 1 z0 50
vin2 out 0 dc 0 ac 1 portnum 2 z0 50
gm out 0 in 0 50m
rl out 0 200
rf in out 2k
cf in out 50f
cin in 0 200f

.control
set num_threads=1
sp dec 10 10meg 20g
* wrs2p takes the reference resistance from a vector that sp does not create
let Rbase = 50
wrs2p sparam_gm_stage.s2p
.endc
.end
