.subckt suppression_divider x a y
* Cf1 120 fF, one unit off y
xcf1_1 a y cap_cmim w=8.9u l=8.9u m=1
* Cf2 3.6 pF, 30 units
xcf2_1 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_2 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_3 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_4 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_5 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_6 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_7 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_8 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_9 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_10 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_11 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_12 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_13 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_14 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_15 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_16 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_17 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_18 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_19 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_20 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_21 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_22 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_23 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_24 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_25 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_26 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_27 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_28 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_29 a x cap_cmim w=8.9u l=8.9u m=1
xcf2_30 a x cap_cmim w=8.9u l=8.9u m=1
.ends
