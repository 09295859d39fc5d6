[[spec]]
name = "output_power"
figure = "tx.pout_dbm"
min = -3
unit = "dBm"

[[spec]]
name = "lock_time"
figure = "tx.lock_ns"
max = 1000
unit = "ns"

[[spec]]
name = "bank_span_mismatch"
figure = "bank.span_mhz"
min = 300
unit = "MHz"
samples = 8

[[spec]]
name = "trim_error"
figure = "trim.error_mhz"
max = 3
unit = "MHz"

[[spec]]
name = "calibration_time_stretch"
figure = "trim.time_us"
max = 150
unit = "us"
stretch = true

[[spec]]
name = "offset_guard_high"
figure = "tx.offset_mhz"
min = 5.8
max = 6.2
unit = "MHz"

[[spec]]
name = "prescaler_ratio"
figure = "prescaler.ratio"
min = 31.99
max = 32.01
