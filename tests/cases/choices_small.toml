# A small grid around the committed sizing, for the sizer's tests

kit = "ihp-sg13g2"
cell = "ota"

[bias]
ibias_ua = 10.0
bias_fingers = 4
i_tail_ua = [20.0]
i_out_ua = [175.0, 200.0]

[length]
pair = [1.0]
mirror = [4.0]
tail = [2.0]
stage = [0.5]

[width]
finger = [2.5, 5.0, 10.0]
bias_finger = 10.0
pair = [160.0]
mirror = [20.0]

[compensation]
cc_pf = [1.6, 1.8]
rz_kohm = [5.5, 6.0]
rz_width_um = 1.0

[margin]
dc_gain = 2.0
ugf = 0.5
phase_margin = 3.0
slew_rise = 0.5
slew_fall = 1.5
slew_rise_phase = 0.6
slew_fall_phase = 0.6
hd3 = 3.0
iq = 0.0
