include = "tests/cases/datasheet_limits.toml"
name = "tiny"

[[spec]]
name = "swing"
figure = "amp.swing_v"
min = 0.5
max = 0.7
unit = "V"
about = "output swing"
