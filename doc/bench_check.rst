.. table:: Predictions against the benches, from ``truslew bench-check`` with ``build/ci_91bdf64/values.csv``

   ===========  ===============  =========  ======  ==========  ===========
   corner       row              predicted  bench   difference  result
   ===========  ===============  =========  ======  ==========  ===========
   tt           dc_gain          80.75      80.53   +0.21 dB    pass
   tt           ugf              18.08      17.77   +1.74 %     pass
   tt           phase_margin     78.63      77.97   +0.66 deg   pass
   tt           slew_rise        8.035      8.574   -6.29 %     pass
   tt           slew_fall        11.39      12.37   -7.95 %     pass
   tt           slew_rise_phase  7.007      7.103   -1.35 %     pass
   tt           slew_fall_phase  10.93      9.964   +9.70 %     pass
   tt           hd3              -78.16     -78.95  +0.80 dBc   pass
   tt           iq               379        380.3   -0.33 %     pass
   ss_3v0_m40c  dc_gain          82.41      82.18   +0.23 dB    pass
   ss_3v0_m40c  ugf              26.15      25.49   +2.58 %     listed miss
   ss_3v0_m40c  phase_margin     72.71      72.6    +0.12 deg   pass
   ss_3v0_m40c  slew_rise        7.783      7.958   -2.20 %     pass
   ss_3v0_m40c  slew_fall        10.21      11.73   -12.96 %    pass
   ss_3v0_m40c  slew_rise_phase  6.661      6.754   -1.37 %     pass
   ss_3v0_m40c  slew_fall_phase  10.21      9.216   +10.77 %    pass
   ss_3v0_m40c  hd3              -77.63     -78.64  +1.00 dBc   pass
   ss_3v0_m40c  iq               377.8      379.2   -0.37 %     pass
   ss_3v0_125c  dc_gain          78.1       77.91   +0.19 dB    pass
   ss_3v0_125c  ugf              11.82      11.7    +1.02 %     pass
   ss_3v0_125c  phase_margin     84.89      84.17   +0.73 deg   pass
   ss_3v0_125c  slew_rise        6.89       7.687   -10.37 %    pass
   ss_3v0_125c  slew_fall        9.478      10.6    -10.59 %    pass
   ss_3v0_125c  slew_rise_phase  6.398      6.47    -1.11 %     pass
   ss_3v0_125c  slew_fall_phase  9.733      8.885   +9.55 %     pass
   ss_3v0_125c  hd3              -69.58     -70.04  +0.46 dBc   pass
   ss_3v0_125c  iq               378.4      379.4   -0.27 %     pass
   ss_3v6_m40c  dc_gain          82.71      82.48   +0.23 dB    pass
   ss_3v6_m40c  ugf              26.46      25.79   +2.62 %     listed miss
   ss_3v6_m40c  phase_margin     72.53      72.43   +0.11 deg   pass
   ss_3v6_m40c  slew_rise        7.869      8.032   -2.03 %     pass
   ss_3v6_m40c  slew_fall        10.18      11.77   -13.56 %    pass
   ss_3v6_m40c  slew_rise_phase  6.717      6.808   -1.33 %     pass
   ss_3v6_m40c  slew_fall_phase  10.21      9.254   +10.31 %    pass
   ss_3v6_m40c  hd3              -80.85     -81.96  +1.11 dBc   pass
   ss_3v6_m40c  iq               379.2      380.7   -0.38 %     pass
   ss_3v6_125c  dc_gain          78.48      78.3    +0.18 dB    pass
   ss_3v6_125c  ugf              11.91      11.79   +1.02 %     pass
   ss_3v6_125c  phase_margin     85.05      84.32   +0.73 deg   pass
   ss_3v6_125c  slew_rise        6.961      7.749   -10.17 %    pass
   ss_3v6_125c  slew_fall        9.532      10.62   -10.28 %    pass
   ss_3v6_125c  slew_rise_phase  6.443      6.513   -1.07 %     pass
   ss_3v6_125c  slew_fall_phase  9.742      8.92    +9.22 %     pass
   ss_3v6_125c  hd3              -74.61     -75.43  +0.82 dBc   pass
   ss_3v6_125c  iq               379.5      380.5   -0.27 %     pass
   ff_3v0_m40c  dc_gain          82.13      81.89   +0.24 dB    pass
   ff_3v0_m40c  ugf              23.87      23.39   +2.05 %     listed miss
   ff_3v0_m40c  phase_margin     70.11      69.44   +0.68 deg   pass
   ff_3v0_m40c  slew_rise        9.102      9.436   -3.54 %     pass
   ff_3v0_m40c  slew_fall        14.03      14.25   -1.57 %     pass
   ff_3v0_m40c  slew_rise_phase  7.56       7.612   -0.67 %     pass
   ff_3v0_m40c  slew_fall_phase  12.34      10.95   +12.60 %    pass
   ff_3v0_m40c  hd3              -80.14     -80.57  +0.43 dBc   pass
   ff_3v0_m40c  iq               378.7      380.1   -0.38 %     pass
   ff_3v0_125c  dc_gain          77.69      77.52   +0.17 dB    pass
   ff_3v0_125c  ugf              12.56      12.45   +0.85 %     pass
   ff_3v0_125c  phase_margin     73.5       72.75   +0.76 deg   pass
   ff_3v0_125c  slew_rise        8.118      9.149   -11.27 %    pass
   ff_3v0_125c  slew_fall        13         12.8    +1.56 %     pass
   ff_3v0_125c  slew_rise_phase  7.194      7.398   -2.76 %     pass
   ff_3v0_125c  slew_fall_phase  11.49      10.49   +9.48 %     pass
   ff_3v0_125c  hd3              -72.11     -72.1   -0.00 dBc   pass
   ff_3v0_125c  iq               379.2      380.2   -0.28 %     pass
   ff_3v6_m40c  dc_gain          82.4       82.16   +0.24 dB    pass
   ff_3v6_m40c  ugf              24.1       23.62   +2.05 %     listed miss
   ff_3v6_m40c  phase_margin     70.12      69.45   +0.67 deg   pass
   ff_3v6_m40c  slew_rise        9.195      9.514   -3.35 %     pass
   ff_3v6_m40c  slew_fall        13.97      14.31   -2.36 %     pass
   ff_3v6_m40c  slew_rise_phase  7.616      7.669   -0.69 %     pass
   ff_3v6_m40c  slew_fall_phase  12.38      10.99   +12.58 %    pass
   ff_3v6_m40c  hd3              -83.35     -83.6   +0.25 dBc   pass
   ff_3v6_m40c  iq               380.1      381.6   -0.39 %     pass
   ff_3v6_125c  dc_gain          78.03      77.86   +0.17 dB    pass
   ff_3v6_125c  ugf              12.64      12.53   +0.88 %     pass
   ff_3v6_125c  phase_margin     73.66      72.91   +0.75 deg   pass
   ff_3v6_125c  slew_rise        8.195      9.216   -11.07 %    pass
   ff_3v6_125c  slew_fall        12.87      12.83   +0.34 %     pass
   ff_3v6_125c  slew_rise_phase  7.24       7.443   -2.73 %     pass
   ff_3v6_125c  slew_fall_phase  11.52      10.53   +9.42 %     pass
   ff_3v6_125c  hd3              -77        -77.09  +0.09 dBc   pass
   ff_3v6_125c  iq               380.3      381.4   -0.28 %     pass
   ===========  ===============  =========  ======  ==========  ===========
