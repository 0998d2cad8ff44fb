[[spec]]
name = "tx_il"
figure = "tx_sparams.tx_il_db"
max = 1.5
unit = "dB"

[[spec]]
name = "isolation_stretch"
figure = "tx_sparams.iso_ant_rx_db"
min = 50
unit = "dB"
stretch = true

[[spec]]
name = "compression_mismatch"
figure = "compression.compression_db"
max = 1.0
unit = "dB"
samples = 3

[[spec]]
name = "model_tx_il"
figure = "model.tx_il_delta_db"
min = -0.25
max = 0.25
unit = "dB"

[[spec]]
name = "function_tt"
figure = "function.errors"
max = 0

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
