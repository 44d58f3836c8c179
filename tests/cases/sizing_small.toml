# Small test sizing for the loader and netlist writer tests.

kit = "ihp-sg13g2"
cell = "ota"

[bias]
ibias_ua = 5.0
i_tail_ua = 10.0
i_out_ua = 50.0

# widths and lengths in um, total width over equal fingers
[device.M1]
model = "sg13_hv_pmos"
w = 8.0
l = 1.0
fingers = 4

[device.M2]
model = "sg13_hv_pmos"
w = 8.0
l = 1.0
fingers = 4

[device.M3]
model = "sg13_hv_nmos"
w = 3.0
l = 0.9
fingers = 2

[device.M4]
model = "sg13_hv_nmos"
w = 3.0
l = 0.9
fingers = 2

[device.M5]
model = "sg13_hv_pmos"
w = 6.0
l = 1.0
fingers = 2

[device.M6]
model = "sg13_hv_nmos"
w = 12.0
l = 0.5
fingers = 3

[device.M7]
model = "sg13_hv_pmos"
w = 20.0
l = 0.5
fingers = 4

[device.M8]
model = "sg13_hv_pmos"
w = 2.0
l = 1.0
fingers = 1

[rz]
model = "rppd"
ohm = 1000.0
w = 1.0
l = 4.0

[cc]
model = "cap_cmim"
pf = 1.0
w = 25.0
l = 25.0
