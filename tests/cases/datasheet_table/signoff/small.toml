include = ["signoff/small.limits.toml", "benches/benches.toml"]

[[spec]]
name = "stretchy"
figure = "gain.peak_mv"
max = 4
unit = "mV"
about = "stretch: peak"
corners = ["typ"]
stretch = true
