# Liberty hold-out points, written by samplecap holdout (numpy default_rng, seed 11),
# in the first and the last interval of each corner's committed index.
# Never used to choose the index or any written value.

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.0116
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.6871
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.0116
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 1.0608
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.0153
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 1.1013
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.0137
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.6809
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.0248
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 1.109
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.0256
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.7237
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.015
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.7444
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.0252
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 1.3283
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.0116
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.7735
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.028
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.6869
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.0217
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.7221
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.0282
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.7321
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.0126
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.8236
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.0284
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 1.1367
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.0148
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.6946
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.0221
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 1.3025
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0197
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.7962
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0144
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.7029
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.0263
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.6742
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.0234
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.7178
interval = "last"
