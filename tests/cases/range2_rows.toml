# range-2 rows and benches for the tables' tests, read ahead of the project's configurations so
# that their own rows win once they hold these

[[bench]]
name = "inl2"
deck = "bench/inl2.sp"

[[bench]]
name = "range_change"
deck = "bench/range_change.sp"

[[spec]]
name = "range2_transimpedance"
figure = "trim.z2_mohm"
min = 0.194
max = 0.206
unit = "MOhm"

[[spec]]
name = "range2_trim_mismatch"
figure = "trim.z2_mohm"
min = 0.194
max = 0.206
unit = "MOhm"
samples = 30

[[spec]]
name = "range2_bandwidth"
figure = "ac.bw2_khz"
min = 50
unit = "kHz"

[[spec]]
name = "range2_noise"
figure = "noise.in2_pa"
max = 2.0
unit = "pA/rtHz"

[[spec]]
name = "range2_inl"
figure = "inl2.inl_pct"
max = 0.1
unit = "%FS"

[[spec]]
name = "range_change"
figure = "range_change.t_us"
max = 50
unit = "us"
