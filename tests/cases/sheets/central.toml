include = "tests/cases/sheets/limits.toml"

# The gating row outranks the stretch row of the same figure.
[[spec]]
name = "energy_dff_400"
figure = "energy_400.dff_fj"
max = 40
unit = "fJ"

[[spec]]
name = "energy_dff_400_stretch"
figure = "energy_400.dff_fj"
max = 10
unit = "fJ"
stretch = true

# stretch rows with no bound only record the figure
[[spec]]
name = "energy_dffr_400"
figure = "energy_400.dffr_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "energy_div2_400"
figure = "energy_400.div2_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "energy_pshrink_400"
figure = "energy_400.pshrink_fj"
unit = "fJ"
stretch = true
