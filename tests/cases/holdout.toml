# Hold-out points, written by samplecap holdout (numpy default_rng, seed 11).
# Surrogate points lie anywhere in the sweep box, off the candidate grid. Liberty
# points lie at each written corner, one per pin in every interval of the release
# transition index, each more than 0.1 of its interval's log width away from
# the interval's ends and log middle. No fit, index refinement or sampling step reads
# them.

[[surrogate]]
process = "tt"
pin = "OUT"
tr_ns = 0.01904
vccd = 1.65
temp = 44.2

[[surrogate]]
process = "tt"
pin = "OUT"
tr_ns = 0.01155
vccd = 1.439
temp = 89.9

[[surrogate]]
process = "tt"
pin = "OE_N"
tr_ns = 0.01423
vccd = 1.428
temp = 92.8

[[surrogate]]
process = "tt"
pin = "OE_N"
tr_ns = 0.2256
vccd = 1.571
temp = 31.6

[[surrogate]]
process = "tt"
pin = "INP_DIS"
tr_ns = 0.277
vccd = 1.515
temp = -20.7

[[surrogate]]
process = "tt"
pin = "INP_DIS"
tr_ns = 0.5186
vccd = 1.752
temp = 31.7

[[surrogate]]
process = "tt"
pin = "DM[2]"
tr_ns = 0.5988
vccd = 1.679
temp = 97.3

[[surrogate]]
process = "tt"
pin = "DM[2]"
tr_ns = 0.02786
vccd = 1.682
temp = 27.7

[[surrogate]]
process = "tt"
pin = "DM[1]"
tr_ns = 0.05872
vccd = 1.705
temp = -7.1

[[surrogate]]
process = "tt"
pin = "DM[1]"
tr_ns = 0.5568
vccd = 1.87
temp = -22.0

[[surrogate]]
process = "tt"
pin = "DM[0]"
tr_ns = 0.1038
vccd = 1.516
temp = -28.4

[[surrogate]]
process = "tt"
pin = "DM[0]"
tr_ns = 0.8905
vccd = 1.608
temp = -19.3

[[surrogate]]
process = "tt"
pin = "SLOW"
tr_ns = 0.2919
vccd = 1.471
temp = 86.2

[[surrogate]]
process = "tt"
pin = "SLOW"
tr_ns = 0.02968
vccd = 1.37
temp = -11.9

[[surrogate]]
process = "tt"
pin = "VTRIP_SEL"
tr_ns = 0.05654
vccd = 1.631
temp = 86.9

[[surrogate]]
process = "tt"
pin = "VTRIP_SEL"
tr_ns = 0.3292
vccd = 1.554
temp = -37.6

[[surrogate]]
process = "tt"
pin = "IB_MODE_SEL"
tr_ns = 0.02227
vccd = 1.948
temp = 24.4

[[surrogate]]
process = "tt"
pin = "IB_MODE_SEL"
tr_ns = 0.319
vccd = 1.383
temp = -35.2

[[surrogate]]
process = "tt"
pin = "HLD_OVR"
tr_ns = 0.693
vccd = 1.703
temp = 3.2

[[surrogate]]
process = "tt"
pin = "HLD_OVR"
tr_ns = 0.04905
vccd = 1.404
temp = -15.8

[[surrogate]]
process = "tt"
pin = "ANALOG_EN"
tr_ns = 0.01131
vccd = 1.853
temp = 25.3

[[surrogate]]
process = "tt"
pin = "ANALOG_EN"
tr_ns = 0.01891
vccd = 1.794
temp = -12.6

[[surrogate]]
process = "tt"
pin = "ANALOG_POL"
tr_ns = 0.01364
vccd = 1.709
temp = 85.4

[[surrogate]]
process = "tt"
pin = "ANALOG_POL"
tr_ns = 0.01145
vccd = 1.833
temp = -13.4

[[surrogate]]
process = "tt"
pin = "ANALOG_SEL"
tr_ns = 0.01593
vccd = 1.361
temp = 1.0

[[surrogate]]
process = "tt"
pin = "ANALOG_SEL"
tr_ns = 0.3822
vccd = 1.646
temp = 79.4

[[surrogate]]
process = "tt"
pin = "ENABLE_VDDIO"
tr_ns = 0.02969
vccd = 1.539
temp = -3.9

[[surrogate]]
process = "tt"
pin = "ENABLE_VDDIO"
tr_ns = 1.345
vccd = 1.915
temp = 7.7

[[surrogate]]
process = "tt"
pin = "ENABLE_H"
tr_ns = 0.08887
vccd = 1.539
temp = 64.5

[[surrogate]]
process = "tt"
pin = "ENABLE_H"
tr_ns = 0.01222
vccd = 1.39
temp = 16.6

[[surrogate]]
process = "tt"
pin = "ENABLE_INP_H"
tr_ns = 0.03415
vccd = 1.857
temp = 63.9

[[surrogate]]
process = "tt"
pin = "ENABLE_INP_H"
tr_ns = 0.1541
vccd = 1.747
temp = 56.9

[[surrogate]]
process = "tt"
pin = "ENABLE_VDDA_H"
tr_ns = 0.5008
vccd = 1.907
temp = -19.0

[[surrogate]]
process = "tt"
pin = "ENABLE_VDDA_H"
tr_ns = 0.2304
vccd = 1.436
temp = 22.0

[[surrogate]]
process = "tt"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.5141
vccd = 1.887
temp = 66.3

[[surrogate]]
process = "tt"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.01194
vccd = 1.566
temp = -17.2

[[surrogate]]
process = "tt"
pin = "HLD_H_N"
tr_ns = 1.491
vccd = 1.436
temp = -5.8

[[surrogate]]
process = "tt"
pin = "HLD_H_N"
tr_ns = 0.05989
vccd = 1.387
temp = 81.9

[[surrogate]]
process = "tt"
pin = "PAD"
tr_ns = 0.2425
vccd = 1.446
temp = 29.8

[[surrogate]]
process = "tt"
pin = "PAD"
tr_ns = 0.01483
vccd = 1.717
temp = -7.6

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.0113
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.0646
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.1195
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.2466
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.3829
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.6414
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 1.1363
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.0154
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.0345
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.1469
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.2697
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.4818
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.6458
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 1.3842
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.022
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.079
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.1518
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.2006
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.5186
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.6814
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 1.0575
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.0154
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.0423
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.1395
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.2412
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.3543
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.8246
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 1.1559
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.0224
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.0426
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.1551
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.2507
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.3587
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.7083
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 1.0648
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.0241
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.0771
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.1419
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.2623
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.369
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.8341
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 1.1479
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.0228
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.0477
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.1088
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.2803
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.4841
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.8777
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 1.3736
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.0245
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.0702
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.1554
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.2811
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.3234
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.9385
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 1.1625
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.0197
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.0837
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.1079
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.2431
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.3292
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.932
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 1.0719
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.0114
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.0385
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.148
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.2029
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.3581
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.9343
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 1.3644
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.0225
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.0363
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.122
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.1954
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.392
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.8753
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 1.2806
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.0261
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.0466
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.1628
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.2609
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.3865
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.649
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 1.3086
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.0243
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.0346
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.1613
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.2507
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.3886
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.6588
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 1.1256
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.0221
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.0444
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.1462
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.1897
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.3351
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.7109
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 1.0706
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.0155
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.035
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.124
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.2687
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.3951
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.7359
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 1.3825
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.0131
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.0712
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.1221
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.2487
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.3359
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.9338
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 1.3754
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0128
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.035
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.1229
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.2084
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.555
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.7232
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 1.0775
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0153
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.044
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.1237
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.244
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.5044
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.7192
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 1.3049
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.0127
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.0875
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.1506
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.272
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.3278
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.6641
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 1.3216
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.0231
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.0679
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.1146
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.2576
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.4817
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.6974
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 1.399
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.0135
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.0404
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.1561
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.1852
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.3477
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.7015
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 1.1331
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.0152
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.034
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.1238
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.1959
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.3645
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.689
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 1.3171
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.0264
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.0428
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.123
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.2565
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.5195
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.821
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 1.0753
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.0122
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.0747
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.1474
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.2834
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.5151
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.6423
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 1.4348
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.0215
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.0682
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.1236
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.2091
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.4904
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.925
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 1.1701
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.0151
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.0482
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.1552
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.2701
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.5512
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.6487
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 1.2843
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.02
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.036
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.1581
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.1919
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.3754
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.8331
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 1.2796
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.0143
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.047
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.1631
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.1996
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.3577
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.7044
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 1.422
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.012
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.076
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.1476
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.2576
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.4657
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.6743
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 1.3156
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.0134
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.0803
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.1638
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.189
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.3364
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.6742
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 1.1579
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.0114
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.036
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.1219
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.2443
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.5021
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.9057
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 1.168
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.0137
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.0392
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.1185
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.207
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.3778
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.709
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 1.4008
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.0259
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.0643
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.1492
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.1952
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.3549
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.8497
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 1.3816
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.0131
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.0424
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.154
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.2078
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.3349
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.8548
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 1.3127
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.0202
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.0672
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.1561
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.1871
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.5581
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.9389
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 1.1389
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.0199
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.0831
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.1478
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.2435
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.322
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.852
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 1.1338
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0113
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0632
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.1162
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.2809
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.3664
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.6337
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 1.152
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0119
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0419
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.1211
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.2752
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.5554
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.6773
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 1.076
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.0226
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.0742
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.1083
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.2762
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.3947
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.7039
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 1.1131
interval = "1-1.5"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.0228
interval = "0.01-0.03"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.0803
interval = "0.03-0.1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.1418
interval = "0.1-0.1732"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.2592
interval = "0.1732-0.3"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.5081
interval = "0.3-0.6"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.6653
interval = "0.6-1"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 1.3775
interval = "1-1.5"
