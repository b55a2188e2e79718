kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small configuration for the table's tests"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "alpha"
figure = "gain.peak_mv"
min = 1
unit = "mV"
about = "peak"

[[spec]]
name = "beta"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin"

[[spec]]
name = "gamma"
figure = "supply.off_na"
max = 100
unit = "nA"
about = "power-down current"
corners = ["fast"]

[[spec]]
name = "delta"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "slack"
corners = ["typ"]
