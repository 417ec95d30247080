* rajah-hush S-parameters of the macro alone for the integrator, 10 MHz to 20 GHz, at the code that signoff sets
.include ../spice/rajah_hush.spice

.param code=0
* Ideal DC feeds outside the macro, so that the supply and trim pins are AC ground and iref is open
vdd vdd 0 {vdd}
iiref vdd iref {iref}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush

* Ports on the pins. A port is 50 ohm to its source at DC as well, so port 2's source is set to rf_out's own
* level and draws no DC current from it. rf_in is blocked inside the macro.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0.6 ac 1 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50

* LEVEL OF RF_OUT
* Secant steps on port 2's source voltage until its DC current vanishes. The figures pass between the
* steps as variables, because each op starts a plot of its own.
set low = 0.6
alter vport2 dc = $low
op
let current = i(vport2)
set low_current = "$&current"
set high = 0.8
alter vport2 dc = $high
op
let current = i(vport2)
set high_current = "$&current"
* A substituted figure keeps six digits, about 1 uV of level or 30 nA of current, so the steps stop at 20 nA
repeat 4
  let far = abs($high_current) gt 2e-8
  if far
    let next = $high - ($high_current) * ($high - $low) / (($high_current) - ($low_current))
    set low = $high
    set low_current = $high_current
    set high = "$&next"
    alter vport2 dc = $high
    op
    let current = i(vport2)
    set high_current = "$&current"
  end
end
let rf_out_level = $high
let port2_dc_na = ($high_current) * 1e9
print rf_out_level port2_dc_na

* S-PARAMETERS
sp dec 20 10meg 20g
wrs2p rajah_hush.s2p
let s21_1g = db(s_2_1)
meas sp s21_50ohm_1g_db find s21_1g at=1g
.endc
.end
