# A small grid around the committed sizing, for the sizer's tests

kit = "ihp-sg13g2"
cell = "ota"

[bias]
ibias_ua = 10.0
bias_fingers = 4
i_tail_ua = [30.0]
i_out_ua = [350.0, 375.0]

[length]
pair = [1.0]
mirror = [4.0]
tail = [1.0]
stage = [1.0]

[width]
finger = [2.5, 5.0, 10.0]
bias_finger = 10.0
pair = [160.0]
mirror = [20.0]

[compensation]
cc_pf = [2.0, 2.2]
rz_kohm = [3.5, 4.0]
rz_width_um = 1.0

# at least 10 % of each limit, as load_choices asks
[margin]
dc_gain = 7.0
ugf = 1.0
phase_margin = 6.0
slew_rise = 0.5
slew_fall = 1.5
slew_rise_phase = 0.6
slew_fall_phase = 0.6
hd3 = 6.0
iq = 80.0
