kind = "models"
kit = "sky130"

[[spec]]
name = "gain_hl"
figure = "conv.gain_hl_db"
min = 6
unit = "dB"
about = "Conversion voltage gain at 25 MHz IF, high-linearity mode (extracted core)"

[[spec]]
name = "iip2_diff_hl"
figure = "mismatch.iip2_diff_hl_dbm"
min = 45
unit = "dBm"
about = "Differential IIP2 at the IF output, worst 1 % of 1000 mismatch draws, high-linearity mode (model)"
samples = 2

[[spec]]
name = "nf_dsb"
figure = "model.nf_dsb_db"
max = 14
unit = "dB"
about = "DSB noise figure, estimated from .noise densities (model)"
stretch = true
corners = ["tt"]
reason = "typical only"
