.subckt suppression_divider x a y
* Cf1 120 fF, top plate on y, bottom plate on a
xcf1_1 y a cap_cmim w=8.9u l=8.9u m=1
* Cf2 3.6 pF, 30 units, bottom plates on a, off x
xcf2_1 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_2 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_3 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_4 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_5 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_6 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_7 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_8 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_9 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_10 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_11 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_12 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_13 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_14 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_15 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_16 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_17 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_18 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_19 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_20 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_21 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_22 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_23 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_24 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_25 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_26 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_27 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_28 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_29 x a cap_cmim w=8.9u l=8.9u m=1
xcf2_30 x a cap_cmim w=8.9u l=8.9u m=1
.ends
