# ============================================================================
# bench_config.toml  --  configuration of the bench summary cases
# ============================================================================

include = "tests/cases/bench_limits.toml"

[[bench]]
name = "compress"
deck = "benches/compress.sp"

[[bench]]
name = "enable"
deck = "benches/enable.sp"

[[spec]]
name   = "vce_peak"
figure = "compress.vce_peak_v"
max    = 1.6
unit   = "V"

[[spec]]
name    = "op1db_mismatch"
figure  = "compress.op1db_dbm"
min     = 4
unit    = "dBm"
samples = 8
corners = ["slow_hot"]

[[spec]]
name    = "enable_peak"
figure  = "enable.enable_peak_v"
max     = 1.6
unit    = "V"
corners = ["fast_cold"]
