* rajah-hush core: noise-cancelling LNA, 0.3 to 2.5 GHz

.subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss

* SIGNAL PATH
xmatch rf_in x y vbp vdd vss matching_stage
xdiv x a y suppression_divider
xcancel a y g3 rf_out vb2 vbinj vbc iref pdb vdd vss cancelling_stage

* BIAS AND TRIM
xbias iref vbp vb2 vbinj vbc vpd pdb vdd vss bias_generator
xdac trim3 trim2 trim1 trim0 vpd vb2 vbinj vdd vss trim_dac

* ESTIMATED WIRE LOADS (drop once the core is drawn and extracted)
* cap_cmim models no bottom plate, so each plate's share to the substrate
* is added here at about 6.3 aF/um2 (Metal5 over field oxide)
cw_rf_in rf_in vss 192f       $ Cin bottom plates, 6 x 70 um x 70 um, and the pad route
cw_x x vss 35f                $ Cf2 bottom plates (40 x 79 um2) and the route to Mi's gate
cw_y y vss 20f                $ Cf1 bottom plates, Rf head and the route to C3
cw_a a vss 15f                $ divider top plates to M2's gate
cw_g3 g3 vss 12f              $ C3 bottom plate, 1000 um2
cw_out rf_out vss 30f         $ M2c, M3 and injector drains to the port
.ends rajah_hush
