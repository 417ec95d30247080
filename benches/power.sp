* rajah-hush supply power at trim code 15 from a supply ramp, and the supply current in power-down
.include ../spice/rajah_hush.spice

.param code=15 ramp=1u
* every node gets 1e12 ohm to ground, so that the operating point in power-down converges at -40 C
.option rshunt=1e12
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iiref vdd iref {iref}
vtrim3 trim3 0 dc {vdd*floor(code/8)} pwl(0 0 {ramp} {vdd*floor(code/8)})
vtrim2 trim2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})
vsource source 0 dc 0
rsource source rf_in 50
xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush
cmixer rf_out 0 300f

.control
set num_threads=1
tran 2n 6u 0 2n uic
meas tran supply_current avg i(vdd) from=5u to=6u
meas tran supply_volts avg v(vdd) from=5u to=6u
let power_mw = -supply_current * supply_volts * 1e3
print power_mw

* POWER-DOWN: iref at 0 must turn every branch off, at codes 0 and 15
* Taken from the operating point: the OTA's 10 pF charges through leakage alone, which takes
* hundreds of microseconds, so a short transient reads the leak low.
destroy all
alterparam iref = 0
let powerdown_ua = 0
foreach down_code 0 15
  alterparam code = $down_code
  reset
  op
  let down_ua = -i(vdd) * 1e6
  echo "code = $down_code"
  print down_ua
  if down_ua > powerdown_ua
    let powerdown_ua = down_ua
  end
  destroy
end
print powerdown_ua
.endc
.end
