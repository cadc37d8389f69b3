include = "signoff/okemix.limits.toml"

[[spec]]
name = "function_mismatch"
figure = "conv.if_dominance_db"
min = 10
at = {frf = 2.6e9}
samples = 16

[[spec]]
name = "lo_leak_ss_cold"
figure = "leak.lo_leak_dbm"
max = -45
at = {frf = 2.6e9}
samples = 16
corners = ["ss_cold"]

[[spec]]
name = "lo_leak_ff_hot"
figure = "leak.lo_leak_dbm"
max = -45
at = {frf = 2.6e9}
samples = 16
corners = ["ff_hot"]
