# ============================================================================
# bench_limits.toml  --  included rows of the bench summary cases
# ============================================================================

[[spec]]
name   = "op1db"
figure = "compress.op1db_dbm"
min    = 4
unit   = "dBm"

[[spec]]
name    = "pae"
figure  = "compress.pae_pct"
min     = 12
unit    = "%"
corners = ["typical"]
stretch = true

[[spec]]
name    = "op1db_stretch"
figure  = "compress.op1db_dbm"
min     = 7
unit    = "dBm"
corners = ["typical"]
stretch = true
