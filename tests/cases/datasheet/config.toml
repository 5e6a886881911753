include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "spare"
figure = "amp.spare_v"
stretch = true
unit = "V"
about = "reported figure"
