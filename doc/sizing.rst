=====================
Sizing the Miller OTA
=====================

``truslew size`` chooses every device, I_T, I6, R_Z and C_C of the OTA. It
reads the specification from ``signoff/ota.limits.toml`` and a short file of
design choices, ``design/ota/choices.toml``, and keeps the candidate with the
least supply current that meets every binding row at every corner with our
margins. Each candidate is judged by the predictor, ``truslew predict``, which
works from the gm/ID tables and the passive values alone and runs no SPICE.

.. code-block:: console

   $ .venv/bin/truslew size
   truslew size: 180 uA nominal: 288 of 30240 device sets, 38880 candidates, best none
   ...
   truslew size: chose device set 526 with R_Z 5500 Ohm and C_C 1.8 pF, 206.1 uA at its worst corner, from 272160 candidates in 2016 device sets

It writes ``design/ota/sizing.toml`` and renders the netlists, the xschem
schematic ``ota.sch`` and the symbol ``ota.sym`` beside it. All of them say in
their first line that they are generated. ``make size`` runs the same search
into ``build/sizer``, and sign-off holds the fresh ``sizing.toml`` equal to the
committed one, so a change to the tables, the predictor or the choices that
moves the sizing shows up in CI.

The search
----------

The choices fix the grid. A device set is one value of each of the following,
and the search visits every combination.

.. table:: The grid of ``design/ota/choices.toml``

   =====================  ==========================================  ===========================
   quantity               values                                      devices
   =====================  ==========================================  ===========================
   I_T                    20 to 50 uA in steps of 5 uA                M5
   I6                     150 to 500 uA in steps of 25 uA             M7
   pair                   L of 1 or 2 um, 80, 160, 320 or 480 um      M1, M2
   mirror                 L of 2, 3 or 4 um, 5, 10 or 20 um           M3, M4
   tail and bias          L of 1 or 2 um                              M5, M7, M8
   second stage           L of 0.5 or 1 um                            M6
   C_C                    1.6 to 3.2 pF in steps of 0.2 pF            cap_cmim
   R_Z                    1 to 8 kOhm in steps of 0.5 kOhm            rppd, 1 um wide
   =====================  ==========================================  ===========================

The rest follows from these values. M8 takes IBIAS on four fingers of 10 um,
and M5 and M7 repeat that finger at the same L, so I_T and I6 are whole
multiples of 2.5 uA and M5 always has an even number of fingers for the
tail-halved fault. A total width is split into the widest allowed finger
(2.5, 5 or 10 um) that gives a multiple of eight fingers for the pair, whose
layout has four rows of ABBA groups, and a multiple of two for the mirror. M6
is made as wide as gives, at tt and with OUT at VCM, the mirror's gate voltage
at I6, so ``n1`` rests where ``n2`` does and M4 copies M3 without a systematic
offset. C_C is a square plate and R_Z a 1 um wide strip, both drawn on the
5 nm grid for their value at typ and 27 C. A length outside the tables or the
model's valid range, a width that does not split, an odd number of tail
fingers or a kit other than ihp-sg13g2 stops the command with a one-line
message before it searches.

A candidate is a device set with one R_Z and one C_C. It must meet every
binding row at every corner with the margins below, and every device must
stay 50 mV beyond its saturation voltage over the input range and the output
swing (see Headroom).

.. table:: Design margins over the specification's limits

   ============  ===========  ===========================================================
   row           margin       reason
   ============  ===========  ===========================================================
   dc_gain       2 dB         the loss in extraction
   ugf           0.5 MHz      capacitance from ``n1`` to OUT after extraction adds to C_C
   phase_margin  3 deg        parasitic capacitance on ``n1`` and OUT after extraction
   slew_rise     0.5 V/us     the rising edge slews more slowly than its law
   slew_fall     1.5 V/us     the falling-edge law reads above the slew bench
   hd3           3 dB         the prediction reads a little above the hd3 bench
   iq            0 uA         supply current is exact against the supply bench
   ============  ===========  ===========================================================

A margin is a target of ours. It moves no limit of the specification, and
``sizing.toml`` reports every margin against the limit itself.

Device sets are visited in order of their nominal current, IBIAS + I_T + I6.
At each corner one operating point is solved per device set, since it does not
depend on the passives, and the loop of every R_Z and C_C of the grid is then
solved at once on every fourth frequency, with the fine points added only
around the coarse crossing. A candidate leaves at the first row that misses its
target. The corners where rows bind come first (ss_3v0_125c for DC gain, UGF
and rising slew, ff_3v0_m40c for phase margin and ss_3v0_m40c for M5's
headroom), so most device sets are dropped after one or two operating points.
HD3, the slowest figure, is predicted last, and the survivor is then predicted
once more in full at every corner before it is kept.

Among the candidates of one device set, which all draw the same current, the
one with the largest least margin (each row's distance to its target over its
limit) is tried first. Between device sets the least worst-corner supply
current wins, then the larger least margin, then the grid order, whichever is
found first. The search stops when the nominal current of the next device set
exceeds the best worst-corner current found. This bound holds while no device
set draws less at its worst corner than its mirror ratios give, which the
command checks for the chosen one.

If no candidate meets every row, nothing is written. The command exits with
1 and names each row that no candidate met wherever it was predicted, with
the best figure reached at its worst corner:

.. code-block:: console

   $ .venv/bin/truslew size --choices tests/cases/choices_small.toml --limits tests/cases/limits_ugf_1000.toml
   truslew size: 205 uA nominal: 1 of 2 device sets, 4 candidates, best none
   truslew size: 230 uA nominal: 2 of 2 device sets, 8 candidates, best none
   truslew size: no candidate meets every row; 8 candidates in 2 device sets
   truslew size: ugf never met: best 11.35 MHz against a target of 1000.5 MHz

The same choices give the same file byte for byte, whatever the number of
worker processes (``--jobs``, one per core by default), because the outcomes of
each current level are merged in grid order. On two cores the whole search
takes a median of 48.2 s (three runs of the whole process at commit 6542b5d,
wall time), and in the CI run on a fresh clone of commit 0aba9df ``make size``
took 49 s.

The chosen sizing
-----------------

.. table:: The sizing chosen by ``truslew size`` at commit 6542b5d

   ======  ============  ========  =======  =======  ==============================
   device  model         W (um)    L (um)   fingers  role
   ======  ============  ========  =======  =======  ==============================
   M1, M2  sg13_hv_pmos  320       2        32       input pair, gm/ID 18.1 at tt
   M3, M4  sg13_hv_nmos  20        3        2        mirror load
   M5      sg13_hv_pmos  80        2        8        tail, I_T = 20 uA
   M6      sg13_hv_nmos  55        0.5      11       second stage
   M7      sg13_hv_pmos  700       2        70       second-stage source, I6 = 175 uA
   M8      sg13_hv_pmos  40        2        4        bias diode on IBIAS
   R_Z     rppd          1         21.075   1        5.5 kOhm at typ
   C_C     cap_cmim      34.59     34.59    1        1.8 pF at typ
   ======  ============  ========  =======  =======  ==============================

The search evaluated 272160 candidates in 2016 of the 30240 device sets. The
supply current is 206 uA, set by the second stage. HD3 at ss_3v0_125c is what
stops a leaner one. With I6 at 150 uA, the 2016 device sets mostly miss the
DC-gain target at ss_3v0_125c, and the 14 that hold every other row reach no
better than -58.9 dBc against the target of -63 dBc (a search of that grid
with I6 fixed at 150 uA, on the working tree of commit 6542b5d). I_T sits at the bottom of its range, where the UGF at ss_3v0_125c and
the rising slew still hold. R_Z is ten times 1/gm6 (510 Ohm at tt), which
places a left-half-plane zero near the UGF and holds 65.8 degrees of phase
margin at ff_3v0_m40c. The simple mirror gives the DC-gain margin at every
corner, so the low-voltage cascode that the amplifier allows was not needed.

.. table:: Predictions of the chosen sizing, from ``truslew predict`` at commit 6542b5d

   ============  =======  =====  =====  =========  =========  ======  =====  ========
   corner        dc_gain  ugf    pm     slew_rise  slew_fall  hd3     iq     headroom
   ============  =======  =====  =====  =========  =========  ======  =====  ========
   (unit)        dB       MHz    deg    V/us       V/us       dBc     uA     mV
   tt            75.24    16.09  73.44  6.460      11.12      -69.50  205.8  322
   ss_3v0_m40c   77.15    22.16  74.72  6.167      10.09      -71.09  205.5  67
   ss_3v0_125c   73.04    10.66  78.10  5.983      10.11      -63.42  205.7  220
   ss_3v6_m40c   77.28    22.33  74.84  6.196      10.11      -71.99  205.7  367
   ss_3v6_125c   73.23    10.71  78.32  6.011      10.13      -64.57  205.9  506
   ff_3v0_m40c   76.48    21.78  65.76  6.916      12.34      -73.31  205.7  174
   ff_3v0_125c   72.23    11.88  66.14  6.694      12.36      -65.41  205.9  262
   ff_3v6_m40c   76.59    21.90  65.93  6.946      12.37      -74.22  205.9  474
   ff_3v6_125c   72.36    11.93  66.33  6.723      12.38      -66.53  206.1  380
   ============  =======  =====  =====  =========  =========  ======  =====  ========

.. table:: Worst corner of every row for the chosen sizing, same run

   ============  ==========  ============  ===========  =========  ============
   row           limit       worst corner  value        margin     our target
   ============  ==========  ============  ===========  =========  ============
   dc_gain       >= 70 dB    ff_3v0_125c   72.23        2.23       72
   ugf           >= 10 MHz   ss_3v0_125c   10.66        0.66       10.5
   phase_margin  >= 60 deg   ff_3v0_m40c   65.76        5.76       63
   slew_rise     >= 5 V/us   ss_3v0_125c   5.983        0.98       5.5
   slew_fall     >= 5 V/us   ss_3v0_m40c   10.09        5.09       6.5
   hd3           <= -60 dBc  ss_3v0_125c   -63.42       3.42       -63
   iq            <= 800 uA   ff_3v6_125c   206.1        593.9      800
   headroom      >= 50 mV    ss_3v0_m40c   67 mV (M5)   17 mV      50 mV
   ============  ==========  ============  ===========  =========  ============

The fault margins come with the sizing. With the tail halved the rising edge
falls to 3.0 to 3.1 V/us at every ss corner and the UGF to 5.6 MHz at the hot
ss corners, so the predictor expects both to be caught. The falling edge only
drops to 5.05 V/us and stays above its limit. With C_C cut to a third the
phase margin at ff_3v0_m40c falls to 15.5 degrees. What sign-off caught is
given in the benches document (section Faults).

===================
Predicting a sizing
===================

``truslew predict`` takes a sizing (``design/ota/sizing.toml`` by default) and
predicts every binding row of the specification at every corner of
``signoff/ota.limits.toml``. The corners, limits and units all come from the
limits file, and a binding row that the predictor does not know is an error.

.. code-block:: console

   $ .venv/bin/truslew predict
   corner              dc_gain          ugf phase_margin    slew_rise ...
   tt                    75.24        16.09        73.44         6.46 ...

The command prints one line per corner and one column per binding row, then
the worst corner of every row with its margin to the limit, a table of the
inner figures of each corner and the margins of the planted faults. A value
that misses its limit is marked with ``*``. The sections below use the
hand-written first cut (``tests/cases/sizing_first_cut.toml``) as their
example, because the tests of the design review's findings run on it. The
review's own probes used sizings of their own, neither the first cut nor the
chosen sizing (Design review of the Miller OTA).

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
in series with M6's gate at 300 kHz. The prediction is the sum of the two
terms in magnitude. For the first cut the terms are -95.5 dBc (pair) and
-82.2 dBc (M6) at tt, -80.5 dBc together, and -90.2 and -72.8 dBc at
ss_3v0_125c, -71.7 dBc together.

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

The hand-written first cut, taken from the hand budget before the search
existed, meets the DC gain, slew, HD3 and supply current rows at every corner.
It misses the UGF at the two hot ss corners and the phase margin at the two
cold ff corners, and M5 is left 41 mV beyond its saturation voltage at the top
of the input range at ss_3v0_m40c. The chosen sizing fixes all three with a
smaller pair, a larger R_Z and half the supply current. The first cut stays in
``tests/cases/sizing_first_cut.toml`` for the tests of the design review's
findings.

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

The command also prints the fault margins. With M5 halved the UGF and the
slew of both edges fall below their limits at every ss corner, the rising edge
to 2.77 to 2.87 V/us and the falling edge only just, to 4.85 to 4.88 V/us.
With C_C cut to a third the phase margin at ff_3v0_m40c drops to 9 degrees.

On one core the whole ``truslew predict`` process takes a median of 1.85 s
(five runs, wall time) for the nine corners without the fault margins, and
1.98 s with them, of which loading the tables is a part that the sizer pays
only once.

Second simulation
-----------------

The predictions are held against ngspice in two ways, both in
``truslew.compare``. ``truslew predict-check`` runs our own open-loop deck at
tt, ss_3v0_125c and ff_3v0_m40c, the one testbench that the benches do not
have, and ``truslew bench-check`` reads the figures that sign-off measured
with the benches at all 9 corners. Both hold each difference to the tolerance
of its row below. A figure outside its tolerance is a miss named
``truslew:miss/predict-CORNER-FIGURE``, which is listed in the pending list
with both values. An unlisted miss fails the command, and with it CI.

.. table:: Tolerances of the second simulation

   =======================  =========
   row                      tolerance
   =======================  =========
   dc_gain                  1.5 dB
   ugf                      10 %
   phase_margin             5 deg
   slew_rise, slew_fall     10 %
   hd3                      3 dB
   iq                       10 %
   =======================  =========

The open loop
~~~~~~~~~~~~~

``truslew predict-check`` renders ``ota.spice`` from the sizing and runs
``tests/cases/open_loop_gain.sp`` with the kit's models at each of its three
corners. A 1 GH inductor from OUT to INN closes the loop at DC and 1 F holds
INN at AC ground, so the AC response from INP is the open-loop gain. Because
M1's gate then sits on AC ground and not on OUT, the deck's figures
(``open_dc_gain``, ``open_ugf`` and ``open_phase_margin``) are compared with
the predictor's open loop of the same circuit, each with the tolerance of its
row. The rows themselves, in unity feedback, are held against the loop bench.
The deck sets rshunt as the benches do (the benches document, section Shunt
resistance).

.. table:: Open loop of the chosen sizing, from ``truslew predict-check`` at commit cd753b6

   ============  ============  =========  =======  ==========  ======
   corner        figure        predicted  ngspice  difference  result
   ============  ============  =========  =======  ==========  ======
   tt            DC gain       75.24      75.26    -0.02 dB    pass
   tt            UGF           16.97      16.93    +0.25 %     pass
   tt            phase margin  75.20      75.03    +0.17 deg   pass
   ss_3v0_125c   DC gain       73.04      73.06    -0.01 dB    pass
   ss_3v0_125c   UGF           11.03      11.01    +0.17 %     pass
   ss_3v0_125c   phase margin  79.91      79.73    +0.19 deg   pass
   ff_3v0_m40c   DC gain       76.48      76.52    -0.04 dB    pass
   ff_3v0_m40c   UGF           23.39      23.38    +0.05 %     pass
   ff_3v0_m40c   phase margin  67.23      67.02    +0.21 deg   pass
   ============  ============  =========  =======  ==========  ======

The small-signal model agrees with ngspice to a fraction of a percent on UGF
and within a quarter of a degree on phase margin.

Against the benches
~~~~~~~~~~~~~~~~~~~

``truslew bench-check`` runs in CI after sign-off. It reads the figures that
sign-off measured with the loop, slew, hd3 and supply benches
(``build/signoff/ota/spec/values.csv``, see the benches document) and holds
the prediction of every row against them at all 9 corners. The table below
is from the run at commit cd753b6, when sign-off still measured the schematic.
With the tolerances above, slew_rise missed at every corner and slew_fall at
tt and the four hot corners, for the reasons given in Slew against the bench
below.

Since the whole OTA has its layout, sign-off measures only the extracted
netlist, and CI runs ``truslew bench-check --netlist layout``. The prediction
still models the schematic, so the wiring shows up as a gap. In the CI run
on a fresh clone of 993142e, which added the layout, the phase margin came
out 3.75 to 4.26 degrees below the prediction and the UGF 3.8 to 9.4 % below,
both inside the tolerances. slew_rise missed by 12.3 to 15.3 % at every
corner and slew_fall by 10.06 % at ss_3v6_125c, and each miss is listed with
both values. The other slew_fall rows came within 10 % of the extracted
bench.

.. table:: Predictions against the benches, from sign-off and ``truslew bench-check`` run at commit cd753b6

   ===========  ============  =========  ======  ==========  ===========
   corner       row           predicted  bench   difference  result
   ===========  ============  =========  ======  ==========  ===========
   tt           dc_gain       75.24      75.26   -0.02 dB    pass
   tt           ugf           16.09      16.07   +0.17 %     pass
   tt           phase_margin  73.44      73.26   +0.18 deg   pass
   tt           slew_rise     6.46       7.872   -17.94 %    listed miss
   tt           slew_fall     11.12      10.09   +10.21 %    listed miss
   tt           hd3           -69.5      -70.1   +0.61 dBc   pass
   tt           iq            205.8      205.8   -0.00 %     pass
   ss_3v0_m40c  dc_gain       77.15      77.18   -0.03 dB    pass
   ss_3v0_m40c  ugf           22.16      22.13   +0.14 %     pass
   ss_3v0_m40c  phase_margin  74.72      74.5    +0.22 deg   pass
   ss_3v0_m40c  slew_rise     6.167      7.335   -15.92 %    listed miss
   ss_3v0_m40c  slew_fall     10.09      9.431   +6.97 %     pass
   ss_3v0_m40c  hd3           -71.09     -71.98  +0.89 dBc   pass
   ss_3v0_m40c  iq            205.5      205.5   -0.00 %     pass
   ss_3v0_125c  dc_gain       73.04      73.06   -0.01 dB    pass
   ss_3v0_125c  ugf           10.66      10.66   +0.00 %     pass
   ss_3v0_125c  phase_margin  78.1       77.87   +0.23 deg   pass
   ss_3v0_125c  slew_rise     5.983      7.184   -16.71 %    listed miss
   ss_3v0_125c  slew_fall     10.11      8.695   +16.26 %    listed miss
   ss_3v0_125c  hd3           -63.42     -64.13  +0.71 dBc   pass
   ss_3v0_125c  iq            205.7      205.7   -0.00 %     pass
   ss_3v6_m40c  dc_gain       77.28      77.31   -0.03 dB    pass
   ss_3v6_m40c  ugf           22.33      22.29   +0.17 %     pass
   ss_3v6_m40c  phase_margin  74.84      74.63   +0.21 deg   pass
   ss_3v6_m40c  slew_rise     6.196      7.357   -15.78 %    listed miss
   ss_3v6_m40c  slew_fall     10.11      9.431   +7.20 %     pass
   ss_3v6_m40c  hd3           -71.99     -72.81  +0.82 dBc   pass
   ss_3v6_m40c  iq            205.7      205.7   -0.00 %     pass
   ss_3v6_125c  dc_gain       73.23      73.24   -0.01 dB    pass
   ss_3v6_125c  ugf           10.71      10.71   +0.00 %     pass
   ss_3v6_125c  phase_margin  78.32      78.09   +0.23 deg   pass
   ss_3v6_125c  slew_rise     6.011      7.211   -16.64 %    listed miss
   ss_3v6_125c  slew_fall     10.13      8.683   +16.61 %    listed miss
   ss_3v6_125c  hd3           -64.57     -65.24  +0.67 dBc   pass
   ss_3v6_125c  iq            205.9      205.9   -0.00 %     pass
   ff_3v0_m40c  dc_gain       76.48      76.52   -0.04 dB    pass
   ff_3v0_m40c  ugf           21.78      21.79   -0.06 %     pass
   ff_3v0_m40c  phase_margin  65.76      65.53   +0.23 deg   pass
   ff_3v0_m40c  slew_rise     6.916      8.424   -17.89 %    listed miss
   ff_3v0_m40c  slew_fall     12.34      11.71   +5.41 %     pass
   ff_3v0_m40c  hd3           -73.31     -73.78  +0.47 dBc   pass
   ff_3v0_m40c  iq            205.7      205.7   -0.00 %     pass
   ff_3v0_125c  dc_gain       72.23      72.25   -0.02 dB    pass
   ff_3v0_125c  ugf           11.88      11.88   -0.03 %     pass
   ff_3v0_125c  phase_margin  66.14      65.94   +0.19 deg   pass
   ff_3v0_125c  slew_rise     6.694      8.326   -19.60 %    listed miss
   ff_3v0_125c  slew_fall     12.36      10.75   +15.04 %    listed miss
   ff_3v0_125c  hd3           -65.41     -65.79  +0.38 dBc   pass
   ff_3v0_125c  iq            205.9      205.9   -0.00 %     pass
   ff_3v6_m40c  dc_gain       76.59      76.63   -0.04 dB    pass
   ff_3v6_m40c  ugf           21.9       21.91   -0.05 %     pass
   ff_3v6_m40c  phase_margin  65.93      65.7    +0.23 deg   pass
   ff_3v6_m40c  slew_rise     6.946      8.435   -17.66 %    listed miss
   ff_3v6_m40c  slew_fall     12.37      11.7    +5.65 %     pass
   ff_3v6_m40c  hd3           -74.22     -74.55  +0.34 dBc   pass
   ff_3v6_m40c  iq            205.9      205.9   -0.00 %     pass
   ff_3v6_125c  dc_gain       72.36      72.39   -0.02 dB    pass
   ff_3v6_125c  ugf           11.93      11.93   -0.03 %     pass
   ff_3v6_125c  phase_margin  66.33      66.14   +0.19 deg   pass
   ff_3v6_125c  slew_rise     6.723      8.337   -19.36 %    listed miss
   ff_3v6_125c  slew_fall     12.38      10.73   +15.38 %    listed miss
   ff_3v6_125c  hd3           -66.53     -66.82  +0.29 dBc   pass
   ff_3v6_125c  iq            206.1      206.1   -0.00 %     pass
   ===========  ============  =========  ======  ==========  ===========

The loop rows agree closely, because the loop bench measures the circuit that
the predictor solves, and the supply current agrees exactly. HD3 is predicted
a little above the bench (see HD3 against the bench). The slew laws are the
farthest from the bench. The rising edge is predicted 15.8 to 19.6 % below
the bench and the falling edge 5.4 to 16.6 % above it.

Slew against the bench
~~~~~~~~~~~~~~~~~~~~~~

Both slew laws leave out how the input step couples into the OTA, as the
follower's waveform of the first cut at tt shows. On the rising edge the 1 V
step at INP pushes charge through M2's gate-to-tail capacitance, M1 passes it
to the mirror, and OUT jumps by about 0.43 V in the first 20 ns. The slope
that follows is 5.6 to 5.7 V/us, close to the law's 5.96 V/us, but the 20 %
level is crossed inside the jump, so the measured figure reads high. On the
falling edge ``tail`` drops with INP and its charge flows through M2 into
``n1``, so OUT falls by about 0.38 V within 4 ns. The slope after that is
about 6.7 V/us, well below I_T/C_C = 10.7 V/us, because OUT, and with it M1's
gate, moves against a ``tail`` that now stands still, so I_T also charges M1's
gate capacitance. The falling-edge law leaves that capacitance out. At commit
c0bd498, when ``truslew predict-check`` still stepped a follower of its own,
the first cut's rising-edge law read 19.7 to 25.6 % below ngspice at its three
corners and the falling-edge law 11.5 to 18.4 % above it.

The slew bench shows the same two-part edges for the chosen sizing (the
benches document, section The slew bench). On the slewing part alone both
laws read high at tt, by about 24 % on the rising edge and 54 % on the
falling edge, and the rising edge's slewing part is close to the 5 V/us
limit. The bench's 20 to 80 % figure takes in the fast start of each edge,
which is why the rising-edge law lands below the bench. We leave the laws as
they are for now, because a change to them would move the sizer's choice,
which CI holds byte for byte. The search's slew margins (section The search)
cover the difference until the laws carry both effects.

HD3 against the bench
~~~~~~~~~~~~~~~~~~~~~

The HD3 prediction reads 0.29 to 0.89 dB above the hd3 bench at every corner
in the CI run on a fresh clone of ce47c92, so it errs on the cautious side. At
tt and at ss_3v0_125c, where HD3 binds the search, the two terms are these
(the bench figures themselves are in the benches document):

.. table:: HD3 at 100 kHz and 2 Vpp, predicted terms against the hd3 bench

   ===========  ==========  ============  ==========  ==============
   corner       pair        second stage  predicted   against bench
   ===========  ==========  ============  ==========  ==============
   tt           -95.91 dBc  -69.92 dBc    -69.50 dBc  +0.61 dB
   ss_3v0_125c  -90.50 dBc  -63.81 dBc    -63.42 dBc  +0.71 dB
   ===========  ==========  ============  ==========  ==============

The M6 term sets HD3 at the specification's point, and the pair term lies
26 dB below it. The prediction takes E = 1 V at OUT, while the bench reaches
0.996 V at tt and 0.993 V at ss_3v0_125c, which lowers a term that grows with
the square of E by 0.07 and 0.12 dB.

The pair term grows with the cube of the frequency, so above 100 kHz it
catches up with the M6 term. ``tests/test_bench_hd3.py`` runs the hd3 bench at
tt at 500 and 700 kHz and holds the laws to it at the amplitude that the bench
reached. That amplitude falls short of 1 V there, because the closed loop's
bandwidth at tt is only 1.6 MHz.

.. table:: The laws against the hd3 bench at tt, from ``pytest -s`` on a clean clone of ce47c92

   =========  =======  ==========  ============  ==========  ==========  ==========
   tone       E        pair        second stage  summed      bench       result
   =========  =======  ==========  ============  ==========  ==========  ==========
   500 kHz    0.950 V  -56.93 dBc  -58.64 dBc    -51.72 dBc  -57.17 dBc  pair +0.24 dB, summed +5.55 dB
   700 kHz    0.907 V  -50.08 dBc  -57.22 dBc    -46.91 dBc  -50.72 dBc  pair +0.64 dB, summed +3.81 dB
   =========  =======  ==========  ============  ==========  ==========  ==========

The pair law alone lands within 0.7 dB of the bench at both tones. For this
sizing the pair term reaches -60 dBc near 420 kHz, where the M6 term is about
as large, so at 500 kHz the pair leads by only 1.7 dB and at 700 kHz by 7 dB.
The summed prediction adds the two terms in magnitude and reads 5.55 and
3.81 dB above the bench, which shows that the two harmonics do not add in
phase. Both are listed misses (``truslew:miss/hd3-total-law-500k`` and
``-700k``). At 100 kHz, where the pair term is 26 dB down, the sum and the M6
term alone differ by only 0.4 dB.
