include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "integrator2_zero_pole"
figure = "integrator2_ac.rz_co2_over_t"
max = 0.03

[[spec]]
name = "integrator2_leakage"
figure = "integrator2_ac.rout_c2_over_t"
min = 50

[[spec]]
name = "power"
figure = "loop_dc.power_mw"
max = 2.0
corners = ["tt"]
