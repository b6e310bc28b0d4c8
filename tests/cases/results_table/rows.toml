# Rows for the results-table tests
[[spec]]
name = "error"
figure = "loop.error_pct"
max = 4.5
unit = "%"

[[spec]]
name = "margin"
figure = "ac.margin_deg"
min = 50
unit = "deg"

[[spec]]
name = "share"
figure = "charge.share"
min = 0.975
max = 1.025

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 68
unit = "dB"
stretch = true
