kit = "ihp-sg13g2"
cell = "oc_case_inv"
width = 1.44

[[strip]]
device = "sg13_lv_nmos"
y = 0.50
w = 0.60
seq = ["VSS", "A@0.70", "Y"]

[[strip]]
device = "sg13_lv_pmos"
y = 2.10
w = 1.00
seq = ["VDD", "A@0.70", "Y"]

[wiring]
poly = [[0.70, 1.28, 0.83, 1.92], [0.45, 1.535, 0.70, 1.665]]
pc = [[0.365, 1.60]]
m1 = [[0.94, 0.52, 1.10, 3.03], [0.235, 1.425, 0.495, 1.775]]

[pins.A]
rect = [0.235, 1.425, 0.495, 1.775]
dir = "input"
[pins.Y]
rect = [0.94, 1.40, 1.10, 2.00]
dir = "output"
[pins.VDD]
rect = [0.0, 3.56, 1.44, 4.0]
dir = "inout"
[pins.VSS]
rect = [0.0, -0.22, 1.44, 0.22]
dir = "inout"
