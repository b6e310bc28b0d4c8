[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "cmfb2_phase_margin"
figure = "cmfb2.phase_margin_deg"
min = 50
unit = "deg"
