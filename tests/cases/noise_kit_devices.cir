noise vectors of kit devices
* Run beside the kit .spiceinit with PDK=ihp-sg13g2 exported.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.subckt stage in out vdd
xmi out in 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xr1 vdd out sub! rppd w=1u l=2u m=1 b=0
rb in bias 10k
vb bias 0 0.6
.ends stage

.subckt amp in out vdd
xc1 in n1 cap_cmim w=10u l=10u m=1
xstage n1 out vdd stage
.ends amp

.global sub!
vsub sub! 0 0
vdd vdd 0 1.2
vsrc src 0 dc 0 ac 1
rs src in 50
xdut in out vdd amp
cl out 0 300f

.control
set num_threads=1
noise v(out) vsrc lin 1 1g 1g 1
setplot noise1
print all
.endc
.end
