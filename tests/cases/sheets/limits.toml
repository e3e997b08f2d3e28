kind = "cells"

[[spec]]
name = "div2_fmax"
figure = "div2_fmax.ghz"
min = 1.2
unit = "GHz"

[[spec]]
name = "dff_fmin"
figure = "fmin_dff.mhz"
max = 40
unit = "MHz"
at = { temp = [25, 125] }
