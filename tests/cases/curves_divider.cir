* Writes curves_divider_ac.txt and curves_divider_noise.txt: 50 ohm source into 100 ohm and 1 pF
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_in 0 100
cload rf_in 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 100meg 10g
let s21_db = db(2 * v(rf_in))
let zin = v(rf_in) / (-i(vsource))
let s11_db = db((zin - 50) / (zin + 50))
wrdata curves_divider_ac.txt s21_db s11_db
destroy all
noise v(rf_in) vsource dec 5 100meg 10g 1
setplot noise1
wrdata curves_divider_noise.txt onoise_spectrum onoise_rsource
.endc
.end
