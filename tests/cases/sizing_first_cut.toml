# The hand-written first cut, from the hand budget of the amplifier, which the
# predictor's tests of the design review's findings use

kit = "ihp-sg13g2"
cell = "ota"

[bias]
ibias_ua = 10.0
i_tail_ua = 30.0
i_out_ua = 400.0

# widths and lengths in um, total width over equal fingers
[device.M1]
model = "sg13_hv_pmos"
w = 560.0
l = 2.0
fingers = 56

[device.M2]
model = "sg13_hv_pmos"
w = 560.0
l = 2.0
fingers = 56

[device.M3]
model = "sg13_hv_nmos"
w = 10.0
l = 2.0
fingers = 2

[device.M4]
model = "sg13_hv_nmos"
w = 10.0
l = 2.0
fingers = 2

[device.M5]
model = "sg13_hv_pmos"
w = 30.0
l = 1.0
fingers = 6

[device.M6]
model = "sg13_hv_nmos"
w = 140.0
l = 1.0
fingers = 14

[device.M7]
model = "sg13_hv_pmos"
w = 400.0
l = 1.0
fingers = 80

[device.M8]
model = "sg13_hv_pmos"
w = 10.0
l = 1.0
fingers = 2

# nulling resistor, rppd at 260 Ohm/sq plus two 35 Ohm um heads
[rz]
model = "rppd"
ohm = 1500.0
w = 1.0
l = 5.5

# Miller capacitor, cap_cmim at 1.5 fF/um2
[cc]
model = "cap_cmim"
pf = 2.8
w = 43.2
l = 43.2
