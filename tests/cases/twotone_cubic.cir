two tones into a cubic nonlinearity
* Each tone has a 20 mV EMF amplitude (-30 dBm available into 50 ohm).
* The output is 10 v(in) - 10 v(in)^3, so the input IP3 EMF amplitude is sqrt(4/3) V.
vtone1 mid 0 dc 0 sin(0 20m 1g)
vtone2 in mid dc 0 sin(0 20m 1.02g)
bcubic out 0 v = 10*v(in) - 10*v(in)*v(in)*v(in)
rload out 0 1k

.control
set num_threads=1
* Steps are held to 1 ps because linearize interpolates linearly between time points,
* and on a plain 20 ps step the IM3 tones come out 1.4 % low.
tran 20p 60n 0 1p
linearize
wrdata twotone_cubic.txt v(out)
.endc
.end
