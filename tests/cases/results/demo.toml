include = "tests/cases/results/demo.limits.toml"

[[spec]]
name = "gate_pulse_temps"
figure = "gate.min_pulse_pct"
min = 45
unit = "% of a period"
at = {temp = [-40, 125]}
