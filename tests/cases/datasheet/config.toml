[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "tx_il"
figure = "tx_sparams.tx_il_db"
max = 1.5
unit = "dB"
about = "Tx loss"

[[spec]]
name = "isolation"
figure = "tx_sparams.iso_ant_rx_db"
min = 25
unit = "dB"
about = "isolation"

[[spec]]
name = "compression"
figure = "compression.compression_db"
max = 1.0
unit = "dB"
about = "compression at 12 dBm"

[[spec]]
name = "compression_mismatch"
figure = "compression.compression_db"
max = 1.0
unit = "dB"
samples = 2
about = "compression with mismatch"

[[spec]]
name = "idle_current"
figure = "idle.idle_ua"
max = 1.0
unit = "uA"
corners = ["tt"]
about = "idle current"

[[spec]]
name = "model_tx_il"
figure = "model.tx_il_delta_db"
min = -0.25
max = 0.25
unit = "dB"
about = "model delta"

[[spec]]
name = "model_p1db"
figure = "model.p1db_dbm"
min = 15
unit = "dBm"
stretch = true
about = "model P1dB"

[[spec]]
name = "stack_share_txsh"
figure = "model.share_txsh"
max = 0.4
about = "stack share"

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
corners = ["tt"]
about = "logic bench"
