# Liberty hold-out points, written by samplecap holdout (numpy default_rng, seed 11).
# Drawn before any build and never used to choose the index or any written value.

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.0134
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OUT"
tr_ns = 0.6871
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.0848
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "OE_N"
tr_ns = 0.6758
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 0.0888
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "INP_DIS"
tr_ns = 1.0608
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 0.0234
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[2]"
tr_ns = 1.1013
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.0188
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[1]"
tr_ns = 0.6809
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 0.0614
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "DM[0]"
tr_ns = 1.109
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.0656
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "SLOW"
tr_ns = 0.7237
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.0358
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "VTRIP_SEL"
tr_ns = 0.8293
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.039
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "IB_MODE_SEL"
tr_ns = 0.7444
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 0.0634
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_OVR"
tr_ns = 1.3283
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.0135
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_EN"
tr_ns = 0.7735
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.0121
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_POL"
tr_ns = 0.6869
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.0471
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ANALOG_SEL"
tr_ns = 0.7221
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.0797
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDIO"
tr_ns = 0.7321
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.0159
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_H"
tr_ns = 0.8236
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 0.0806
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_INP_H"
tr_ns = 1.1367
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.0218
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VDDA_H"
tr_ns = 0.6946
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 0.0491
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "ENABLE_VSWITCH_H"
tr_ns = 1.3025
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.0387
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "HLD_H_N"
tr_ns = 0.7962
interval = "last"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.0208
interval = "first"

[[liberty]]
corner = "tt_025C_1v80"
pin = "PAD"
tr_ns = 0.7029
interval = "last"
