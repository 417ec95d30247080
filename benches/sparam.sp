* rajah-hush S21 and S11, 0.3 to 2.5 GHz, every trim code
.include ../spice/rajah_hush.spice
.include fixture.sp

vsource source 0 dc 0 ac 1
rsource source rf_in 50

.control
set num_threads=1
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 45 0.3g 2.5g
  let gain = db(2 * v(rf_out))
  let zin = v(rf_in) / (-i(vsource))
  let match = db((zin - 50) / (zin + 50))
  let s21_min_db = vecmin(gain)
  let s11_max_db = vecmax(match)
  echo "code = $&code"
  meas ac s21_1g_db find gain at=1g
  print s21_min_db s11_max_db
  destroy
  let code = code + 1
end
.endc
.end
