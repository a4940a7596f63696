.subckt cockcrowref_trim TOP VSS T0 T1 T2 T3 T4 T5

* SEGMENT 5, 32 UNITS
XR5_0 TOP S5_1 VSS rppd w=1u l=3.58u  $ unit, 1.0 kohm, 0.54% of R0
XR5_1 S5_1 S5_2 VSS rppd w=1u l=3.58u  $ trim unit
XR5_2 S5_2 S5_3 VSS rppd w=1u l=3.58u  $ trim unit
XR5_3 S5_3 S5_4 VSS rppd w=1u l=3.58u  $ trim unit
XR5_4 S5_4 S5_5 VSS rppd w=1u l=3.58u  $ trim unit
XR5_5 S5_5 S5_6 VSS rppd w=1u l=3.58u  $ trim unit
XR5_6 S5_6 S5_7 VSS rppd w=1u l=3.58u  $ trim unit
XR5_7 S5_7 S5_8 VSS rppd w=1u l=3.58u  $ trim unit
XR5_8 S5_8 S5_9 VSS rppd w=1u l=3.58u  $ trim unit
XR5_9 S5_9 S5_10 VSS rppd w=1u l=3.58u  $ trim unit
XR5_10 S5_10 S5_11 VSS rppd w=1u l=3.58u  $ trim unit
XR5_11 S5_11 S5_12 VSS rppd w=1u l=3.58u  $ trim unit
XR5_12 S5_12 S5_13 VSS rppd w=1u l=3.58u  $ trim unit
XR5_13 S5_13 S5_14 VSS rppd w=1u l=3.58u  $ trim unit
XR5_14 S5_14 S5_15 VSS rppd w=1u l=3.58u  $ trim unit
XR5_15 S5_15 S5_16 VSS rppd w=1u l=3.58u  $ trim unit
XR5_16 S5_16 S5_17 VSS rppd w=1u l=3.58u  $ trim unit
XR5_17 S5_17 S5_18 VSS rppd w=1u l=3.58u  $ trim unit
XR5_18 S5_18 S5_19 VSS rppd w=1u l=3.58u  $ trim unit
XR5_19 S5_19 S5_20 VSS rppd w=1u l=3.58u  $ trim unit
XR5_20 S5_20 S5_21 VSS rppd w=1u l=3.58u  $ trim unit
XR5_21 S5_21 S5_22 VSS rppd w=1u l=3.58u  $ trim unit
XR5_22 S5_22 S5_23 VSS rppd w=1u l=3.58u  $ trim unit
XR5_23 S5_23 S5_24 VSS rppd w=1u l=3.58u  $ trim unit
XR5_24 S5_24 S5_25 VSS rppd w=1u l=3.58u  $ trim unit
XR5_25 S5_25 S5_26 VSS rppd w=1u l=3.58u  $ trim unit
XR5_26 S5_26 S5_27 VSS rppd w=1u l=3.58u  $ trim unit
XR5_27 S5_27 S5_28 VSS rppd w=1u l=3.58u  $ trim unit
XR5_28 S5_28 S5_29 VSS rppd w=1u l=3.58u  $ trim unit
XR5_29 S5_29 S5_30 VSS rppd w=1u l=3.58u  $ trim unit
XR5_30 S5_30 S5_31 VSS rppd w=1u l=3.58u  $ trim unit
XR5_31 S5_31 N4 VSS rppd w=1u l=3.58u  $ trim unit
XS5 TOP T5 N4 VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

* SEGMENT 4, 16 UNITS
XR4_0 N4 S4_1 VSS rppd w=1u l=3.58u  $ trim unit
XR4_1 S4_1 S4_2 VSS rppd w=1u l=3.58u  $ trim unit
XR4_2 S4_2 S4_3 VSS rppd w=1u l=3.58u  $ trim unit
XR4_3 S4_3 S4_4 VSS rppd w=1u l=3.58u  $ trim unit
XR4_4 S4_4 S4_5 VSS rppd w=1u l=3.58u  $ trim unit
XR4_5 S4_5 S4_6 VSS rppd w=1u l=3.58u  $ trim unit
XR4_6 S4_6 S4_7 VSS rppd w=1u l=3.58u  $ trim unit
XR4_7 S4_7 S4_8 VSS rppd w=1u l=3.58u  $ trim unit
XR4_8 S4_8 S4_9 VSS rppd w=1u l=3.58u  $ trim unit
XR4_9 S4_9 S4_10 VSS rppd w=1u l=3.58u  $ trim unit
XR4_10 S4_10 S4_11 VSS rppd w=1u l=3.58u  $ trim unit
XR4_11 S4_11 S4_12 VSS rppd w=1u l=3.58u  $ trim unit
XR4_12 S4_12 S4_13 VSS rppd w=1u l=3.58u  $ trim unit
XR4_13 S4_13 S4_14 VSS rppd w=1u l=3.58u  $ trim unit
XR4_14 S4_14 S4_15 VSS rppd w=1u l=3.58u  $ trim unit
XR4_15 S4_15 N3 VSS rppd w=1u l=3.58u  $ trim unit
XS4 N4 T4 N3 VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

* SEGMENT 3, 8 UNITS
XR3_0 N3 S3_1 VSS rppd w=1u l=3.58u  $ trim unit
XR3_1 S3_1 S3_2 VSS rppd w=1u l=3.58u  $ trim unit
XR3_2 S3_2 S3_3 VSS rppd w=1u l=3.58u  $ trim unit
XR3_3 S3_3 S3_4 VSS rppd w=1u l=3.58u  $ trim unit
XR3_4 S3_4 S3_5 VSS rppd w=1u l=3.58u  $ trim unit
XR3_5 S3_5 S3_6 VSS rppd w=1u l=3.58u  $ trim unit
XR3_6 S3_6 S3_7 VSS rppd w=1u l=3.58u  $ trim unit
XR3_7 S3_7 N2 VSS rppd w=1u l=3.58u  $ trim unit
XS3 N3 T3 N2 VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

* SEGMENT 2, 4 UNITS
XR2_0 N2 S2_1 VSS rppd w=1u l=3.58u  $ trim unit
XR2_1 S2_1 S2_2 VSS rppd w=1u l=3.58u  $ trim unit
XR2_2 S2_2 S2_3 VSS rppd w=1u l=3.58u  $ trim unit
XR2_3 S2_3 N1 VSS rppd w=1u l=3.58u  $ trim unit
XS2 N2 T2 N1 VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

* SEGMENT 1, 2 UNITS
XR1_0 N1 S1_1 VSS rppd w=1u l=3.58u  $ trim unit
XR1_1 S1_1 N0 VSS rppd w=1u l=3.58u  $ trim unit
XS1 N1 T1 N0 VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

* SEGMENT 0, 1 UNIT
XR0_0 N0 VSS VSS rppd w=1u l=3.58u  $ trim unit
XS0 N0 T0 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=2 as=21.8p ad=12.2p ps=129.4u pd=64.8u  $ 36 ohm on, under 0.1 of a unit; two 32 um fingers: extraction makes each drawn finger a device, and 8 fingers gave 48 in every run

.ends cockcrowref_trim
