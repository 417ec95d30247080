* rajah-hush supply power at trim code 15 from a supply ramp, and saturation margins at codes 0 and 15
.include ../spice/rajah_hush.spice

.param code=15 ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref {iref}
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*floor(code/8)})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})
vsource source 0 dc 0
rsource source rf_in 50
xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush
cmixer rf_out 0 300f

.control
set num_threads=1
let margins = vector(18)
let index = 0
foreach code 15 0
  alterparam code = $code
  reset
  tran 2n 6u 0 2n uic

  * POWER AT CODE 15
  if $code = 15
    meas tran supply_current avg i(vdd) from=5u to=6u
    meas tran supply_volts avg v(vdd) from=5u to=6u
    let power_mw = -supply_current * supply_volts * 1e3
    print power_mw
  end

  * SATURATION MARGINS (Vds - Vdsat, mV) at the end of the run
  let margin_mi_code{$code}_mv = 1e3 * (@n.xdut.xmatch.xmi.nsg13_lv_nmos[vds] - @n.xdut.xmatch.xmi.nsg13_lv_nmos[vdss])
  let margin_mp_code{$code}_mv = 1e3 * (@n.xdut.xmatch.xmp.nsg13_lv_pmos[vds] - @n.xdut.xmatch.xmp.nsg13_lv_pmos[vdss])
  let margin_m2_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xm2.nsg13_lv_nmos[vdss])
  let margin_m2c_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xm2c.nsg13_lv_nmos[vdss])
  let margin_m3_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xm3.nsg13_lv_nmos[vdss])
  let margin_injector_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xinj.nsg13_lv_pmos[vds] - @n.xdut.xcancel.xinj.nsg13_lv_pmos[vdss])
  print margin_mi_code{$code}_mv margin_mp_code{$code}_mv margin_m2_code{$code}_mv
  let margin_ota_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xa2.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xa2.nsg13_lv_nmos[vdss])
  let margin_tail_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xat.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xat.nsg13_lv_nmos[vdss])
  let margin_stage_code{$code}_mv = 1e3 * (@n.xdut.xcancel.xg2.nsg13_lv_nmos[vds] - @n.xdut.xcancel.xg2.nsg13_lv_nmos[vdss])
  print margin_m2c_code{$code}_mv margin_m3_code{$code}_mv margin_injector_code{$code}_mv
  print margin_ota_code{$code}_mv margin_tail_code{$code}_mv margin_stage_code{$code}_mv
  let margins[index] = margin_mi_code{$code}_mv
  let margins[index + 1] = margin_mp_code{$code}_mv
  let margins[index + 2] = margin_m2_code{$code}_mv
  let margins[index + 3] = margin_m2c_code{$code}_mv
  let margins[index + 4] = margin_m3_code{$code}_mv
  let margins[index + 5] = margin_injector_code{$code}_mv
  let margins[index + 6] = margin_ota_code{$code}_mv
  let margins[index + 7] = margin_tail_code{$code}_mv
  let margins[index + 8] = margin_stage_code{$code}_mv
  let index = index + 9
end
let headroom_min_mv = vecmin(margins)
print headroom_min_mv

* POWER-DOWN: iref at 0 must turn every branch off
alterparam code = 15
alterparam iref = 0
reset
tran 2n 6u 0 2n uic
meas tran down_current avg i(vdd) from=5u to=6u
let powerdown_ua = -down_current * 1e6
print powerdown_ua
.endc
.end
