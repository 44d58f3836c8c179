# The specification with the UGF raised to 1000 MHz, out of reach of any sizing,
# and our two slewing-phase rows as signoff/ota.toml adds them

kind = "analog"
kit = "ihp-sg13g2"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_m40c"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_3v0_125c"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_3v6_m40c"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_3v6_125c"
process = "ss"
vdd = 3.6
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_3v0_m40c"
process = "ff"
vdd = 3.0
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_3v0_125c"
process = "ff"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_3v6_m40c"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_3v6_125c"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"

# binding rows
[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 70
unit = "dB"
about = "open-loop gain at DC, from the loop-gain probe in unity feedback"
cell = "ota"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 1000
unit = "MHz"
about = "unity-gain frequency of the loop gain in unity feedback"
cell = "ota"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin of the loop gain in unity feedback"
cell = "ota"

[[spec]]
name = "slew_rise"
figure = "slew.sr_rise_vus"
min = 5
unit = "V/us"
about = "rising-edge slew rate of a unity-gain follower"
cell = "ota"

[[spec]]
name = "slew_fall"
figure = "slew.sr_fall_vus"
min = 5
unit = "V/us"
about = "falling-edge slew rate of a unity-gain follower"
cell = "ota"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -60
unit = "dBc"
about = "third harmonic at 2 Vpp out and 100 kHz, non-inverting gain of 10"
cell = "ota"

[[spec]]
name = "iq"
figure = "supply.iq_ua"
max = 800
unit = "uA"
about = "quiescent supply current, bias branch included"
cell = "ota"

# stretch rows
[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 5
unit = "mV"
about = "input offset, 3 sigma over 40 fixed-seed mismatch samples"
samples = 40
statistic = "3sigma"
stretch = true
cell = "ota"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
about = "rejection of the positive supply at 1 kHz"
stretch = true
cell = "ota"

[[spec]]
name = "area"
figure = "ota.area_um2"
max = 20000
unit = "um2"
about = "drawn area of the whole block"
stretch = true

[[spec]]
name = "slew_rise_phase"
figure = "slew.sr_rise_phase_vus"
min = 5
unit = "V/us"
about = "slope of the rising edge's slewing phase, over the 20 ns before its last 80 % crossing"
cell = "ota"

[[spec]]
name = "slew_fall_phase"
figure = "slew.sr_fall_phase_vus"
min = 5
unit = "V/us"
about = "slope of the falling edge's slewing phase, over the 20 ns before its last 80 % crossing"
cell = "ota"
