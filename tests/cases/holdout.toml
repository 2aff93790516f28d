# Hold-out points, written by samplecap holdout (numpy default_rng, seed 11),
# drawn before any fit. Surrogate points lie anywhere in the sweep box, off the
# candidate grid; Liberty points lie at each written corner, in the first and the
# last interval of the base transition index. No fit, index refinement or sampling
# step reads them.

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
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 1.1063
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.0116
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 1.3553
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.0153
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 1.3551
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.0148
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 1.1061
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.0221
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 1.1055
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.0244
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 1.1058
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.0137
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 1.3567
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.0117
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 1.3551
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.0246
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 1.3566
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.0137
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 1.3536
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.0144
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 1.1056
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.0154
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 1.1063
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.0242
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 1.3547
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.0115
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 1.3572
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.0226
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 1.3562
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.0148
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 1.1072
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0205
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 1.1077
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0263
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 1.3536
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.0136
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 1.3539
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.0117
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 1.1067
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 0.0229
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OUT"
tr_ns = 1.3546
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 0.0209
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "OE_N"
tr_ns = 1.1077
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 0.0117
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "INP_DIS"
tr_ns = 1.1053
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 0.0213
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[2]"
tr_ns = 1.3536
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 0.0129
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[1]"
tr_ns = 1.107
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 0.0196
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "DM[0]"
tr_ns = 1.1065
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 0.0222
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "SLOW"
tr_ns = 1.1075
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 0.014
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "VTRIP_SEL"
tr_ns = 1.3538
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 0.0207
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "IB_MODE_SEL"
tr_ns = 1.1076
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 0.0205
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_OVR"
tr_ns = 1.1061
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 0.0126
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_EN"
tr_ns = 1.1078
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 0.0113
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_POL"
tr_ns = 1.3571
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 0.0137
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ANALOG_SEL"
tr_ns = 1.356
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 0.0131
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDIO"
tr_ns = 1.3542
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 0.0233
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_H"
tr_ns = 1.3544
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 0.0236
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_INP_H"
tr_ns = 1.3569
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0136
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VDDA_H"
tr_ns = 1.1057
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0142
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "ENABLE_VSWITCH_H"
tr_ns = 1.1054
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 0.0218
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "HLD_H_N"
tr_ns = 1.3539
interval = "last"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 0.0132
interval = "first"

[[liberty]]
corner = "tt_025C_1v40"
pin = "PAD"
tr_ns = 1.357
interval = "last"
