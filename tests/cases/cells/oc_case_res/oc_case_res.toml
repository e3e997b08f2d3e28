kit = "ihp-sg13g2"
cell = "oc_case_res"
width = 2.88
strip = []

[[resistor]]
device = "rppd"
at = [0.77, 0.55]
w = 0.50
l = 1.30
dir = "h"

[pins.A]
rect = [0.36, 0.57, 0.62, 1.03]
dir = "inout"
[pins.B]
rect = [2.22, 0.57, 2.48, 1.03]
dir = "inout"
[pins.VDD]
rect = [0.0, 3.56, 2.88, 4.0]
dir = "inout"
[pins.VSS]
rect = [0.0, -0.22, 2.88, 0.22]
dir = "inout"
