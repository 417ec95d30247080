* rajah-hush I3 servo: start-up from power-down and the step response of its loop, trim codes 0 and 15
.include ../spice/rajah_hush.spice

.param code=0 wake=1u kick=10u
vdd vdd 0 {vdd}
* iref held at 0 (power-down) until wake, then 50 uA with a 10 ns edge
iiref vdd iref pwl(0 0 {wake} 0 {wake+10n} {iref})
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vsource source 0 dc 0
rsource source rf_in 50
xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush
cmixer rf_out 0 300f
* 50 uA disturbance into rf_out at kick; the servo must take it back into the injector
ikick 0 rf_out pwl(0 0 {kick} 0 {kick+1n} 50u)

.control
set num_threads=1
let worst_undershoot = 0
let worst_wake = 0
foreach code 0 15
  alterparam code = $code
  reset
  tran 1n 20u 0 10n

  * START-UP: rf_out within 5 mV of its settled level after iref returns
  meas tran settled avg v(rf_out) from=8u to=10u
  let band = 5m
  let error = abs(v(rf_out) - settled)
  meas tran woke when error=band fall=last from=1u to=10u
  let wake_us = (woke - 1u) * 1e6

  * STEP: the jump of rf_out, the level it returns to, and how far it swings past it
  meas tran before avg v(rf_out) from=9u to=10u
  meas tran peak max v(rf_out) from=10u to=12u
  meas tran peak_at max_at v(rf_out) from=10u to=12u
  meas tran after avg v(rf_out) from=18u to=20u
  * The swing past the settled level is sought only after the peak, where the loop has taken over
  meas tran dip min v(rf_out) from=$&peak_at to=20u
  let jump_mv = (peak - before) * 1e3
  let undershoot_pct = 100 * (after - dip) / (peak - before)
  let residual_pct = 100 * (after - before) / (peak - before)
  echo "code = $code"
  print wake_us jump_mv undershoot_pct residual_pct
  if undershoot_pct > worst_undershoot
    let worst_undershoot = undershoot_pct
  end
  if wake_us > worst_wake
    let worst_wake = wake_us
  end
  destroy
end
let servo_undershoot_pct = worst_undershoot
let servo_wake_us = worst_wake
print servo_undershoot_pct servo_wake_us
.endc
.end
