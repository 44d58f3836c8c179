.. table:: Predictions against the benches, from ``truslew bench-check`` with ``build/ci_cf6b15f/values.csv``

   =====================  ===============  =========  ======  ==========  ===========
   corner                 row              predicted  bench   difference  result
   =====================  ===============  =========  ======  ==========  ===========
   tt                     dc_gain          80.2       79.92   +0.28 dB    pass
   tt                     ugf              19.09      18.9    +1.01 %     pass
   tt                     phase_margin     80.7       79.6    +1.10 deg   listed miss
   tt                     slew_rise        8.479      8.911   -4.85 %     pass
   tt                     slew_fall        13.45      12.57   +6.99 %     pass
   tt                     slew_rise_phase  8.836      8.824   +0.14 %     pass
   tt                     slew_fall_phase  13.83      13.17   +5.06 %     pass
   tt                     hd3              -81.73     -82.47  +0.75 dBc   pass
   tt                     iq               419.6      421.3   -0.40 %     pass
   ss_3v0_m40c            dc_gain          81.59      81.28   +0.31 dB    pass
   ss_3v0_m40c            ugf              26.44      25.88   +2.17 %     listed miss
   ss_3v0_m40c            phase_margin     80.86      79.97   +0.89 deg   pass
   ss_3v0_m40c            slew_rise        8.144      8.181   -0.45 %     pass
   ss_3v0_m40c            slew_fall        12.52      11.91   +5.13 %     pass
   ss_3v0_m40c            slew_rise_phase  8.253      8.227   +0.30 %     pass
   ss_3v0_m40c            slew_fall_phase  12.79      12.23   +4.55 %     pass
   ss_3v0_m40c            hd3              -80.92     -81.92  +0.99 dBc   pass
   ss_3v0_m40c            iq               418.3      420.2   -0.46 %     pass
   ss_3v0_125c            dc_gain          77.73      77.49   +0.24 dB    pass
   ss_3v0_125c            ugf              12.82      12.73   +0.72 %     pass
   ss_3v0_125c            phase_margin     84.7       83.86   +0.84 deg   pass
   ss_3v0_125c            slew_rise        7.377      8.201   -10.05 %    pass
   ss_3v0_125c            slew_fall        11.88      10.94   +8.51 %     pass
   ss_3v0_125c            slew_rise_phase  8.134      8.041   +1.16 %     pass
   ss_3v0_125c            slew_fall_phase  12.24      11.59   +5.63 %     pass
   ss_3v0_125c            hd3              -73.5      -73.8   +0.30 dBc   pass
   ss_3v0_125c            iq               418.9      420.2   -0.33 %     pass
   ss_3v6_m40c            dc_gain          81.9       81.59   +0.31 dB    pass
   ss_3v6_m40c            ugf              26.75      26.18   +2.19 %     listed miss
   ss_3v6_m40c            phase_margin     80.78      79.89   +0.89 deg   pass
   ss_3v6_m40c            slew_rise        8.224      8.247   -0.28 %     pass
   ss_3v6_m40c            slew_fall        12.55      11.95   +4.99 %     pass
   ss_3v6_m40c            slew_rise_phase  8.315      8.293   +0.28 %     pass
   ss_3v6_m40c            slew_fall_phase  12.83      12.3    +4.30 %     pass
   ss_3v6_m40c            hd3              -84.61     -85.66  +1.05 dBc   pass
   ss_3v6_m40c            iq               419.9      421.8   -0.46 %     pass
   ss_3v6_125c            dc_gain          78.12      77.88   +0.24 dB    pass
   ss_3v6_125c            ugf              12.92      12.83   +0.69 %     pass
   ss_3v6_125c            phase_margin     84.85      84      +0.85 deg   pass
   ss_3v6_125c            slew_rise        7.442      8.259   -9.90 %     pass
   ss_3v6_125c            slew_fall        11.92      10.98   +8.54 %     pass
   ss_3v6_125c            slew_rise_phase  8.191      8.095   +1.19 %     pass
   ss_3v6_125c            slew_fall_phase  12.27      11.64   +5.48 %     pass
   ss_3v6_125c            hd3              -78.54     -79.28  +0.74 dBc   pass
   ss_3v6_125c            iq               420.1      421.5   -0.33 %     pass
   ff_3v0_m40c            dc_gain          81.43      81.12   +0.30 dB    pass
   ff_3v0_m40c            ugf              25.1       24.74   +1.43 %     pass
   ff_3v0_m40c            phase_margin     73.73      72.54   +1.19 deg   listed miss
   ff_3v0_m40c            slew_rise        9.56       9.633   -0.76 %     pass
   ff_3v0_m40c            slew_fall        15.28      14.28   +6.99 %     pass
   ff_3v0_m40c            slew_rise_phase  9.546      9.504   +0.44 %     pass
   ff_3v0_m40c            slew_fall_phase  15.71      14.77   +6.33 %     pass
   ff_3v0_m40c            hd3              -83.19     -83.5   +0.31 dBc   pass
   ff_3v0_m40c            iq               419.2      421.2   -0.47 %     pass
   ff_3v0_125c            dc_gain          77.47      77.23   +0.23 dB    pass
   ff_3v0_125c            ugf              14.1       14.01   +0.67 %     pass
   ff_3v0_125c            phase_margin     73.33      72.46   +0.87 deg   pass
   ff_3v0_125c            slew_rise        8.677      9.707   -10.61 %    pass
   ff_3v0_125c            slew_fall        14.39      13.06   +10.13 %    pass
   ff_3v0_125c            slew_rise_phase  9.398      9.379   +0.21 %     pass
   ff_3v0_125c            slew_fall_phase  14.78      13.87   +6.62 %     pass
   ff_3v0_125c            hd3              -75.8      -75.56  -0.24 dBc   pass
   ff_3v0_125c            iq               419.7      421.1   -0.34 %     pass
   ff_3v6_m40c            dc_gain          81.72      81.42   +0.30 dB    pass
   ff_3v6_m40c            ugf              25.32      24.95   +1.47 %     pass
   ff_3v6_m40c            phase_margin     73.79      72.61   +1.18 deg   listed miss
   ff_3v6_m40c            slew_rise        9.649      9.709   -0.62 %     pass
   ff_3v6_m40c            slew_fall        15.36      14.34   +7.08 %     pass
   ff_3v6_m40c            slew_rise_phase  9.617      9.574   +0.44 %     pass
   ff_3v6_m40c            slew_fall_phase  15.75      14.85   +6.04 %     pass
   ff_3v6_m40c            hd3              -86.94     -86.88  -0.06 dBc   pass
   ff_3v6_m40c            iq               420.8      422.8   -0.47 %     pass
   ff_3v6_125c            dc_gain          77.82      77.59   +0.23 dB    pass
   ff_3v6_125c            ugf              14.19      14.09   +0.69 %     pass
   ff_3v6_125c            phase_margin     73.46      72.59   +0.87 deg   pass
   ff_3v6_125c            slew_rise        8.75       9.775   -10.48 %    pass
   ff_3v6_125c            slew_fall        14.44      13.1    +10.17 %    pass
   ff_3v6_125c            slew_rise_phase  9.461      9.44    +0.22 %     pass
   ff_3v6_125c            slew_fall_phase  14.83      13.93   +6.51 %     pass
   ff_3v6_125c            hd3              -80.8      -80.63  -0.18 dBc   pass
   ff_3v6_125c            iq               421        422.4   -0.34 %     pass
   ss_rbcs_cwcs_3v0_125c  dc_gain          77.73      77.49   +0.24 dB    pass
   ss_rbcs_cwcs_3v0_125c  ugf              11.73      11.68   +0.43 %     pass
   ss_rbcs_cwcs_3v0_125c  phase_margin     80.48      79.68   +0.80 deg   pass
   ss_rbcs_cwcs_3v0_125c  slew_rise        7.162      8.226   -12.93 %    pass
   ss_rbcs_cwcs_3v0_125c  slew_fall        11.9       10.63   +11.94 %    pass
   ss_rbcs_cwcs_3v0_125c  slew_rise_phase  8.134      8.061   +0.90 %     pass
   ss_rbcs_cwcs_3v0_125c  slew_fall_phase  12.25      11.56   +5.94 %     pass
   ss_rbcs_cwcs_3v0_125c  hd3              -73.49     -73.79  +0.30 dBc   pass
   ss_rbcs_cwcs_3v0_125c  iq               418.9      420.2   -0.33 %     pass
   ff_rwcs_cbcs_3v6_m40c  dc_gain          81.72      81.42   +0.30 dB    pass
   ff_rwcs_cbcs_3v6_m40c  ugf              30.22      29.57   +2.18 %     listed miss
   ff_rwcs_cbcs_3v6_m40c  phase_margin     71.57      70.65   +0.91 deg   pass
   ff_rwcs_cbcs_3v6_m40c  slew_rise        9.97       9.742   +2.34 %     pass
   ff_rwcs_cbcs_3v6_m40c  slew_fall        15.32      14.86   +3.09 %     pass
   ff_rwcs_cbcs_3v6_m40c  slew_rise_phase  9.611      9.564   +0.49 %     pass
   ff_rwcs_cbcs_3v6_m40c  slew_fall_phase  15.72      14.87   +5.71 %     pass
   ff_rwcs_cbcs_3v6_m40c  hd3              -86.94     -86.88  -0.06 dBc   pass
   ff_rwcs_cbcs_3v6_m40c  iq               420.8      422.8   -0.47 %     pass
   =====================  ===============  =========  ======  ==========  ===========
