* rajah-hush two-tone IIP3, 1.00 and 1.02 GHz at -30 dBm each, trim codes 0 and 15
.include ../spice/rajah_hush.spice
.include fixture.sp

* 20 mV EMF per tone is -30 dBm available from 50 ohm
vtone1 tone1 0 dc 0 sin(0 20m 1g)
vtone2 source tone1 dc 0 sin(0 20m 1.02g)
rsource source rf_in 50

.control
set num_threads=1
foreach code 0 15
  alterparam code = $code
  reset
  * The 5 ps ceiling keeps linearize's interpolation error far below the IM3 tones.
  tran 5p 110n 60n 5p
  linearize v(rf_out)
  wrdata twotone_code{$code}.txt v(rf_out)
  destroy
end
.endc
.end
