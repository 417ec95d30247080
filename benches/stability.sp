* rajah-hush two-port stability, 10 MHz to 20 GHz, every trim code
.include ../spice/rajah_hush.spice
.include fixture.sp

* 50 ohm ports; the blocks keep the ports from pulling rf_out's DC level
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock1 port1 rf_in 1n
cblock2 port2 rf_out 1n
* rf_in sits behind Cin and the block, so it needs a DC path
rtee1 rf_in 0 1meg

.control
set num_threads=1
let Rbase = 50
let code = 0
while code < 16
  alterparam code = $&code
  reset
  sp dec 20 10meg 20g
  wrs2p stability_code{$&code}.s2p
  destroy
  let code = code + 1
end
.endc
.end
