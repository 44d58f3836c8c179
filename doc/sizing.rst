======================
Predicting a sizing
======================

``truslew predict`` takes a sizing (``design/ota/sizing.toml`` by default) and
predicts every binding row of the specification at every corner of
``signoff/ota.limits.toml``. It reads only the gm/ID tables and the passive
values that ``make tables`` and ``make passives`` write, and it runs no SPICE.
The sizer will call it for every candidate, so a prediction must be both fast
and close to ngspice. The corners, limits and units all come from the limits
file, and a binding row that the predictor does not know is an error.

.. code-block:: console

   $ .venv/bin/truslew predict
   corner              dc_gain          ugf phase_margin    slew_rise ...
   tt                    78.91        13.86        64.87        5.963 ...

The command prints one line per corner and one column per binding row, then
the worst corner of every row with its margin to the limit, a table of the
inner figures of each corner and the margins of the planted faults. A value
that misses its limit is marked with ``*``.

The operating point
-------------------

The amplifier is solved as a unity-gain follower at VCM = VDD/2, with the
10 kOhm load returned to VCM and IBIAS an ideal 10 uA sink. Every device is
looked up at its own finger width, L and VDS, and by current density rather
than gm/ID, so a device of fixed size and current keeps its density at every
corner (Design review of the Miller OTA, finding DR6). Every bulk sits on its
own source, the pair's well on ``tail`` included, so VSB is zero throughout.

The solver works from the bias outwards:

1. M8 is a diode at IBIAS. Its VSG is found by repeating the density lookup
   with VDS = VGS until it settles.
2. M5 and M7 take that VSG at their own VSD, which gives I_T and I6.
3. M6 must sink I6 less the load current at OUT, which fixes ``n1``.
4. The tail current is split between M1 and M4 so that M1's current, mirrored
   by M3 into M4 at VDS = ``n1``, adds up to I_T. A secant search finds the
   split.
5. ``tail`` follows from M2's VSG above INP, and OUT from M1's VSG below
   ``tail``.

Steps 2 to 5 repeat until ``tail`` and OUT move by less than 10 uV, at most 40
times. Curves are built at VDS rounded to 0.1 mV, so nearby drain voltages of
the iteration share one curve. For the first cut at tt the solver gives the
operating point below.

.. table:: Operating point of the first cut at tt, from ``truslew predict`` at commit 414f580

   ======  ========  ========  =======  ======  =========
   device  VGS (V)   VDS (V)   ID (uA)  gm/ID   VDSAT (V)
   ======  ========  ========  =======  ======  =========
   M1      0.654     1.460     15.02    18.7    0.112
   M2      0.654     1.458     15.02    18.7    0.112
   M3      0.844     0.844     15.02    7.3     0.229
   M4      0.844     0.845     15.02    7.3     0.229
   M5      0.887     0.996     30.04    7.2     0.202
   M6      0.845     1.650     403.1    7.9     0.217
   M7      0.887     1.650     403.1    7.2     0.203
   M8      0.887     0.887     10.00    7.2     0.202
   ======  ========  ========  =======  ======  =========

The voltages are magnitudes for the PMOS devices. The follower settles OUT
5 uV above VCM, the systematic offset of the mirror.

Headroom
~~~~~~~~

The same solver runs the follower at VCM - 0.5 V and VCM + 0.5 V, the range
that the slew step covers (finding DR9). M6 and M7 are also checked with OUT at
VCM - 1 V and VCM + 1 V into the load and the gain-of-10 network, which is the
output swing of the hd3 testbench. Every device must stay at least 50 mV beyond
PSP's saturation voltage at every one of these points. The diodes M3 and M8 are
saturated by construction and are left out. A device driven below the lowest
VDS of the tables counts as failing. The least margin is printed as the
``headroom`` column.

The loop
--------

Every device is linearised at its operating point with its own gm and gds and
its whole capacitance. Because source and bulk are tied, each device has three
terminals, and its intrinsic charges are stamped as PSP reports them (cgg, cgd,
cdg and cdd, with dQg/dVd = -cgd and dQd/dVg = -cdg), so the drain's
transcapacitance is kept. The overlap capacitances cgsol and cgdol and the
drain junction cjd are added, since PSP's intrinsic values leave them out.
R_Z and C_C take their values at the corner's res and cap corner and
temperature from the passive fit.

The nodes are ``n1``, ``n2``, ``tail``, ``nz``, OUT, IBIAS and INN. The loop gain
in unity feedback is taken at the wire from OUT to INN by Tian's double
injection, exactly as a loop-gain probe in a testbench would see it: a voltage
injection gives T_v = -v(OUT)/v(INN), a current injection into INN gives
T_i as the ratio of the currents into either side, and Middlebrook's formula
combines them into T = (T_v T_i - 1)/(T_v + T_i + 2). M1's gate therefore
hangs on OUT as it does in a follower (finding DR2).

The loop is solved from 1 Hz to 1 GHz at 40 points per decade. The DC gain is
read at 1 Hz, the UGF at the first 0 dB crossing (interpolated in log f), and
the phase margin is 180 degrees plus the unwrapped phase at that crossing, so a
loop past -180 degrees reads as a negative margin (finding DR5). A loop whose
phase at 1 Hz lies more than 20 degrees from 0 is refused as an error, which is
what an inverted input pair or an open compensation path gives (finding DR1).

Slew
----

The falling edge follows I_T/C_C. On the rising edge ``tail`` follows OUT while
M2's gate stays at the top of the step, so I_T also charges the capacitance on
``tail`` and the edge follows I_T/(C_C + C_tail) (finding DR3). C_tail is M2's
gate capacitance to its source and well (cgg - cgd + cgsol), averaged over the
VSG that M2 passes between the 20 % and 80 % points of the step, plus the
drain junctions of M1, M2 and M5 and M5's gate-drain capacitance. For the first
cut C_tail is 2.23 pF at tt against a C_C of 2.81 pF. The rising edge is also
bounded by M7's current less the load current at the 80 % point, over
C_L + C_C, and the falling edge by what M6 can sink with ``n1`` one saturation
voltage below ``tail``. Neither bound is reached by the first cut (29 and
715 V/us at tt).

HD3
---

HD3 is predicted at the specification's point, 2 Vpp at OUT and 100 kHz in a
non-inverting gain of 10 with RF = 90 kOhm and RG = 10 kOhm, as the sum of two
third-harmonic terms (finding DR8). Both are worked backwards from a perfect
output sine, as in the reverse-direction analysis.

The pair term takes the differential input that the closed loop needs at
100 kHz, which sets the modulation factor X of the tail current (0.063 at tt).
Each side's VSG for I_T/2 (1 +- X cos wt) comes from a fifth-order fit of
log ID/W against VGS over the grid lines around the operating point, because
the piecewise-linear lookup would add false harmonics of its own. The third
harmonic of the difference is referred to OUT through the closed-loop gain at
300 kHz.

The second-stage term follows M6 through the swing. M6 carries M7's current
(at its VSD for each point of the output sine) less the load current, the
current of C_L and that of C_C. Its VGS for that current at VDS = OUT gives the
third harmonic on ``n1``, which reaches OUT through the closed loop as an error
in series with M6's gate at 300 kHz. At tt the two terms are -95.5 dBc (pair)
and -82.2 dBc (M6), and the prediction is their sum in magnitude,
-80.5 dBc. The design review's probe gave about -82 dBc at tt.

Supply current
--------------

The quiescent current is I_T + I6 + IBIAS, the current that the follower draws
from VDD.

A worked example
----------------

The first cut at tt has gm1 = 0.2807 mS for each device of the pair, I_T =
30.04 uA and C_C = 2.806 pF (cap_cmim of 43.2 x 43.2 um at cap typ). By hand:

- UGF = gm1/(2 pi C_C) = 0.2807 mS / (2 pi x 2.806 pF) = 15.92 MHz,
- slew = I_T/C_C = 30.04 uA / 2.806 pF = 10.70 V/us.

``truslew predict`` gives a falling slew of 10.70 V/us, equal to the hand
figure, and an open-loop UGF of 14.26 MHz, 10 % below the hand figure because
the mirror pole, the output pole and the R_Z zero all act near the crossing.
In unity feedback M1's gate also loads OUT, and the UGF of the loop gain drops
to 13.86 MHz. The rising edge is 5.96 V/us, which is I_T/(C_C + C_tail) with
the 2.23 pF of C_tail above.

The first cut
-------------

The hand-written first cut meets the DC gain, slew, HD3 and supply current rows
at every corner. It misses the UGF at the two hot ss corners and the phase
margin at the two cold ff corners, and M5 is left 41 mV beyond its saturation
voltage at the top of the input range at ss_3v0_m40c. These are the figures
that the sizer must improve on.

.. table:: Worst corner of every row for the first cut, from ``truslew predict`` at commit 414f580

   ============  ==========  ============  ===========  =========
   row           limit       worst corner  value        margin
   ============  ==========  ============  ===========  =========
   dc_gain       >= 70 dB    ff_3v0_125c   75.84        5.84
   ugf           >= 10 MHz   ss_3v0_125c   9.567        -0.43
   phase_margin  >= 60 deg   ff_3v0_m40c   58.11        -1.89
   slew_rise     >= 5 V/us   ss_3v0_125c   5.528        0.53
   slew_fall     >= 5 V/us   ss_3v0_m40c   9.687        4.69
   hd3           <= -60 dBc  ss_3v0_125c   -71.69       11.69
   iq            <= 800 uA   ff_3v6_125c   444.4        355.6
   headroom      >= 50 mV    ss_3v0_m40c   41 mV (M5)   -9 mV
   ============  ==========  ============  ===========  =========

The command also prints the fault margins. With M5 halved the slew of both
edges and the UGF fall below their limits at every ss corner (the falling edge
only just, at 4.85 to 4.88 V/us), and with C_C cut to a third the phase margin
at ff_3v0_m40c drops to 9 degrees.

On one core the whole ``truslew predict`` process takes a median of 1.85 s
(five runs, wall time) for the nine corners without the fault margins, and
1.98 s with them, of which loading the tables is a part that the sizer pays
only once.

Second simulation
-----------------

``truslew predict-check`` holds the predictions against ngspice at tt,
ss_3v0_125c and ff_3v0_m40c. It renders ``ota.spice`` from the same sizing and
runs four testbenches of ours with the kit's models at each corner:

- an open loop with a 1 GH inductor from OUT to INN and INN held at AC ground
  by 1 F, for the DC gain, UGF and phase margin of the open loop,
- the follower with a probe in the wire from OUT to INN, a 0 V source and a
  current source into INN that inject in turn, for the loop gain in unity
  feedback by the same double injection that the predictor uses
  (``loop_`` rows),
- a follower stepped by 1 V about VCM with 1 ns edges, for the slew of both
  edges between 20 % and 80 % of the step (from the first crossing of the start
  level to the last crossing of the end level),
- the follower's operating point, for the supply current.

The inductor holds M1's gate at AC ground instead of on OUT, so the open-loop
rows are compared with the predictor's open loop of the same circuit, while the
``loop_`` rows hold the predicted rows themselves. The tolerances are 1.5 dB on
gain, 10 % on UGF, slew and supply current and 5 degrees on phase margin. A
figure outside its tolerance is a miss named ``truslew:miss/predict-CORNER-ROW``,
which is listed in the pending list with both values. The same comparison runs
in ``make test``.

.. table:: Second simulation of the first cut, from ``truslew predict-check`` at commit c0bd498

   ============  =================  =========  =======  ==========  ===========
   corner        row                predicted  ngspice  difference  result
   ============  =================  =========  =======  ==========  ===========
   tt            dc_gain            78.91      78.92    -0.01 dB    pass
   tt            ugf                14.26      14.27    -0.08 %     pass
   tt            phase_margin       67.20      67.06    +0.15 deg   pass
   tt            loop_dc_gain       78.91      78.92    -0.01 dB    pass
   tt            loop_ugf           13.86      13.87    -0.07 %     pass
   tt            loop_phase_margin  64.87      64.73    +0.14 deg   pass
   tt            slew_rise          5.963      7.679    -22.3 %     listed miss
   tt            slew_fall          10.70      9.325    +14.8 %     listed miss
   tt            iq                 443.1      443.1    0.00 %      pass
   ss_3v0_125c   dc_gain            76.33      76.33    0.00 dB     pass
   ss_3v0_125c   ugf                9.770      9.767    +0.03 %     pass
   ss_3v0_125c   phase_margin       70.65      70.56    +0.10 deg   pass
   ss_3v0_125c   loop_dc_gain       76.33      76.33    0.00 dB     pass
   ss_3v0_125c   loop_ugf           9.567      9.564    +0.03 %     pass
   ss_3v0_125c   loop_phase_margin  68.64      68.55    +0.09 deg   pass
   ss_3v0_125c   slew_rise          5.528      6.884    -19.7 %     listed miss
   ss_3v0_125c   slew_fall          9.726      8.218    +18.4 %     listed miss
   ss_3v0_125c   iq                 442.6      442.6    0.00 %      pass
   ff_3v0_m40c   dc_gain            80.36      80.36    0.00 dB     pass
   ff_3v0_m40c   ugf                19.54      19.52    +0.09 %     pass
   ff_3v0_m40c   phase_margin       60.71      60.59    +0.12 deg   pass
   ff_3v0_m40c   loop_dc_gain       80.36      80.36    0.00 dB     pass
   ff_3v0_m40c   loop_ugf           18.77      18.75    +0.09 %     pass
   ff_3v0_m40c   loop_phase_margin  58.11      58.00    +0.12 deg   pass
   ff_3v0_m40c   slew_rise          6.366      8.550    -25.6 %     listed miss
   ff_3v0_m40c   slew_fall          11.87      10.65    +11.5 %     listed miss
   ff_3v0_m40c   iq                 442.8      442.8    0.00 %      pass
   ============  =================  =========  =======  ==========  ===========

The small-signal model agrees with ngspice to a fraction of a percent in both
configurations, and the supply current exactly. The probe testbench also
confirms the phase margin of 58.0 degrees at ff_3v0_m40c, where the first cut
misses its limit. HD3 is not compared yet, since the hd3 testbench does
not exist.

The slew laws miss on both edges, for reasons that the follower's waveform at
tt shows. On the rising edge the 1 V step at INP pushes charge through M2's
gate-to-tail capacitance, M1 passes it to the mirror, and OUT jumps by about
0.43 V in the first 20 ns. The slope that follows is 5.6 to 5.7 V/us, close
to the law's 5.96 V/us, but the 20 % level is crossed inside the jump, so the
measured figure reads high. On the falling edge ``tail`` drops with INP and its
charge flows through M2 into ``n1``, so OUT falls by about 0.38 V within 4 ns.
The slope after that is about 6.7 V/us, well below I_T/C_C = 10.7 V/us,
because OUT, and with it M1's gate, moves against a ``tail`` that now stands
still, so I_T also charges M1's gate capacitance. The law for the falling edge
leaves that capacitance out, and the law for either edge leaves out the jump.
The rising-edge prediction is therefore cautious by 20 to 26 %, and the
falling-edge prediction is optimistic by 11 to 18 %, which the sizer's margin
on slew_fall has to cover until the laws carry both effects.
