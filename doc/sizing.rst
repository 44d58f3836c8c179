=====================
Sizing the Miller OTA
=====================

``truslew size`` chooses every device, I_T, I6, R_Z and C_C of the OTA. It
reads the rows from ``signoff/ota.toml``, which includes the specification
(``signoff/ota.limits.toml``) and adds our own two slewing-phase rows, and a
short file of design choices, ``design/ota/choices.toml``. It keeps the
candidate with the least supply current that meets every binding row at every
corner with our margins. Each candidate is judged by the predictor,
``truslew predict``, which works from the gm/ID tables and the passive values
alone and runs no SPICE.

.. code-block:: console

   $ .venv/bin/truslew size
   truslew size: 180 uA nominal: 288 of 30240 device sets, 38880 candidates, best none
   ...
   truslew size: 230 uA nominal: 4032 of 30240 device sets, 544320 candidates, best 231.2 uA
   truslew size: chose device set 646 with R_Z 5500 Ohm and C_C 1.6 pF, 231.2 uA at its worst corner, from 544320 candidates in 4032 device sets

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

.. table:: Design margins over the limits

   ===============  ===========  ==================================================================
   row              margin       reason
   ===============  ===========  ==================================================================
   dc_gain          2 dB         the loss in extraction
   ugf              0.5 MHz      capacitance from ``n1`` to OUT after extraction adds to C_C
   phase_margin     6 deg        extraction took 4.4 degrees on the first re-size
   slew_rise        0.5 V/us     extraction and the slew model's error on the average
   slew_fall        0.5 V/us     extraction and the slew model's error on the average
   slew_rise_phase  0.6 V/us     the phase lost up to 10 % in extraction on the first laid-out sizing
   slew_fall_phase  0.6 V/us     as for the rising edge
   hd3              3 dB         the prediction reads a little above the hd3 bench
   iq               0 uA         supply current is exact against the supply bench
   ===============  ===========  ==================================================================

A margin is a target of ours. It moves no limit, and ``sizing.toml`` reports
every margin against the limit itself. The limit of the two slewing-phase rows
is our own 5 V/us. The specification's slew rows take the 20 to 80 % average
of each edge, which hides a slow slewing phase behind a fast start, so we hold
the slope of that phase as well.

Device sets are visited in order of their nominal current, IBIAS + I_T + I6.
At each corner one operating point is solved per device set, since it does not
depend on the passives, and the loop of every R_Z and C_C of the grid is then
solved at once on every fourth frequency, with the fine points added only
around the coarse crossing. The slewing phases are screened at the same time,
by their upper bounds (see Slew), which are quick to work out for the whole
grid. A candidate leaves at the first row that misses its target. The corners
where rows bind come first (ss_3v0_125c for DC gain, UGF and the slew rows,
ff_3v0_m40c for phase margin and ss_3v0_m40c for M5's headroom), so most
device sets are dropped after one or two operating points.

The survivors of the screen are tried one at a time. Each first gets the full
slew model at every corner, which must meet all four slew rows, then HD3, the
slowest figure, at every corner, and then the whole prediction once more
before it is kept.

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
   truslew size: ugf never met: best 11.82 MHz against a target of 1000.5 MHz

The same choices give the same file byte for byte, whatever the number of
worker processes (``--jobs``, one per core by default), because the outcomes of
each current level are merged in grid order. On two cores the whole search
took 122 s (one run of the whole process at 6ff76b5, wall time), and its
files came out equal to the committed ones.

The chosen sizing
-----------------

.. table:: The sizing chosen by ``truslew size`` at 6ff76b5

   ======  ============  ========  =======  =======  ==============================
   device  model         W (um)    L (um)   fingers  role
   ======  ============  ========  =======  =======  ==============================
   M1, M2  sg13_hv_pmos  160       1        16       input pair, gm/ID 18.3 at tt
   M3, M4  sg13_hv_nmos  20        4        2        mirror load
   M5      sg13_hv_pmos  80        2        8        tail, I_T = 20 uA
   M6      sg13_hv_nmos  37.5      0.5      15       second stage
   M7      sg13_hv_pmos  800       2        80       second-stage source, I6 = 200 uA
   M8      sg13_hv_pmos  40        2        4        bias diode on IBIAS
   R_Z     rppd          1         21.075   1        5.5 kOhm at typ
   C_C     cap_cmim      32.605    32.605   1        1.6 pF at typ
   ======  ============  ========  =======  =======  ==============================

The search evaluated 544320 candidates in 4032 of the 30240 device sets and
chose device set 646. The supply current is 231 uA at its worst corner, set by
the second stage. I_T and C_C both sit at the bottom of their ranges. The
slewing phase goes with I_T over C_C and the pair's gate capacitance, and a
small C_C and a short, narrow pair buy it more cheaply than tail current. The
160/1 um pair has a quarter of the gate area of the previous 320/2 um pair. R_Z
is about ten times 1/gm6 (521 Ohm at tt), which places a left-half-plane zero
near the UGF and holds 67.95 degrees of phase margin at ff_3v0_125c. The simple
mirror, now 4 um long, still gives the DC-gain target at every corner, if only
by 0.46 dB at ff_3v0_125c, so the low-voltage cascode that the amplifier allows
was not needed.

Most leaner device sets miss the DC-gain target, and the last of them fall to
the rising edge's slewing phase and to HD3, both at ss_3v0_125c. Of the 3456
device sets below 230 uA of nominal current, 3215 miss the DC-gain target, 34
the headroom and 145 the loop or the slew bounds. Of the 62 left, 47 lose
every candidate to the full slew model, mostly on the rising edge's slewing
phase. In the other 15 every candidate that holds the slew model misses the
HD3 target, the best by 0.13 dB at -62.87 dBc (a search of the same grid at
6ff76b5 that logged why each device set was dropped).

.. table:: Predictions of the chosen sizing, from ``truslew predict`` at 6ff76b5

   ============  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========
   corner        dc_gain  ugf    pm     slew_rise  slew_fall  rise phase  fall phase  hd3     iq     headroom
   ============  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========
   (unit)        dB       MHz    deg    V/us       V/us       V/us        V/us        dBc     uA     mV
   tt            75.42    16.87  77.59  9.062      10.84      7.966       11.14       -73.55  230.9  336
   ss_3v0_m40c   77.37    22.66  84.02  8.815      10.17      7.701       10.43       -75.17  230.6  82
   ss_3v0_125c   72.97    11.39  79.28  7.527      9.672      7.299       9.917       -66.12  230.8  226
   ss_3v6_m40c   77.57    22.79  84.17  8.881      10.17      7.728       10.44       -76.79  230.8  381
   ss_3v6_125c   73.28    11.44  79.44  7.587      9.691      7.331       9.953       -68.49  231.0  528
   ff_3v0_m40c   76.91    22.71  73.89  10.66      12.16      8.140       12.49       -77.46  230.7  192
   ff_3v0_125c   72.46    12.72  67.95  9.191      11.57      7.939       11.86       -68.31  231.0  232
   ff_3v6_m40c   77.08    22.81  74.04  10.74      12.18      8.106       12.52       -79.08  231.0  492
   ff_3v6_125c   72.72    12.77  68.08  9.263      11.59      7.942       11.88       -70.60  231.2  407
   ============  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========

.. table:: Worst corner of every row for the chosen sizing, same run

   ===============  ==========  ============  ===========  =========  ============
   row              limit       worst corner  value        margin     our target
   ===============  ==========  ============  ===========  =========  ============
   dc_gain          >= 70 dB    ff_3v0_125c   72.46        2.46       72
   ugf              >= 10 MHz   ss_3v0_125c   11.39        1.39       10.5
   phase_margin     >= 60 deg   ff_3v0_125c   67.95        7.95       66
   slew_rise        >= 5 V/us   ss_3v0_125c   7.527        2.53       5.5
   slew_fall        >= 5 V/us   ss_3v0_125c   9.672        4.67       5.5
   slew_rise_phase  >= 5 V/us   ss_3v0_125c   7.299        2.30       5.6
   slew_fall_phase  >= 5 V/us   ss_3v0_125c   9.917        4.92       5.6
   hd3              <= -60 dBc  ss_3v0_125c   -66.12       6.12       -63
   iq               <= 800 uA   ff_3v6_125c   231.2        568.8      800
   headroom         >= 50 mV    ss_3v0_m40c   82 mV (M5)   32 mV      50 mV
   ===============  ==========  ============  ===========  =========  ============

The fault margins come with the sizing. With the tail halved the rising edge
falls to 3.51 to 3.96 V/us and the falling edge to 4.77 to 4.96 V/us at every
ss corner, and the UGF to 6.15 and 6.17 MHz at the hot ss corners, so the
predictor expects all three rows to catch it. With C_C cut to a third the
phase margin at ff_3v0_m40c falls to 31.4 degrees. What sign-off caught is
given in the benches document (section Faults).

After extraction
~~~~~~~~~~~~~~~~

The layout of the chosen sizing meets every row at all 9 corners after
extraction, our two slewing-phase rows included. The new sizing costs about
25 uA of supply current, the step of I6 from 175 to 200 uA, and lifts the worst
rising slewing phase to 7.16 V/us from the previous 4.08 V/us. The table gives
the worst corner of each row for both sizings. The previous figures come from
the CI run on a fresh clone of 993142e and, for the rising edge's slewing
phase, from the pending list of d8d9e53, whose bench was the first to print it.
The new ones come from the CI run on a fresh clone of 6ff76b5.

.. table:: Worst figures after extraction, previous sizing against the chosen one

   ===============  ==========================  ==========================  ==========
   row              previous (corner)           chosen (corner)             limit
   ===============  ==========================  ==========================  ==========
   dc_gain          72.13 dB (ff_3v0_125c)      72.36 dB (ff_3v0_125c)      >= 70 dB
   ugf              10.26 MHz (ss_3v0_125c)     11.10 MHz (ss_3v0_125c)     >= 10 MHz
   phase_margin     61.70 deg (ff_3v0_m40c)     64.79 deg (ff_3v0_125c)     >= 60 deg
   slew_rise        6.822 V/us (ss_3v0_125c)    7.539 V/us (ss_3v0_125c)    >= 5 V/us
   slew_fall        9.198 V/us (ss_3v0_125c)    9.072 V/us (ss_3v6_125c)    >= 5 V/us
   slew_rise_phase  4.080 V/us (ff_3v0_125c)    7.158 V/us (ss_3v0_125c)    >= 5 V/us
   slew_fall_phase  not recorded                9.488 V/us (ss_3v0_125c)    >= 5 V/us
   hd3              -63.68 dBc (ss_3v0_125c)    -66.33 dBc (ss_3v0_125c)    <= -60 dBc
   iq               206.3 uA (ff_3v6_125c)      231.5 uA (ff_3v6_125c)      <= 800 uA
   ===============  ==========================  ==========================  ==========

The predicted worst supply current was 206.1 uA for the previous sizing and is
231.2 uA for the chosen one, and the supply bench reads 0.2 and 0.3 uA more.
The previous sizing missed our rising-phase row at 4 of the 9 corners. The
stretch rows stay met as well. The offset band at tt is -2.58 to +2.52 mV,
the least PSRR is 119.5 dB at ss_3v0_m40c and the block covers 15521 um2,
against 14052 um2 before.

How the sizing got here
~~~~~~~~~~~~~~~~~~~~~~~

The previous sizing (pair 320/2 um, mirror 20/3 um, M6 55/0.5 um, I6 of
175 uA, C_C of 1.8 pF and R_Z of 5.5 kOhm) met every row of the
specification after extraction, but its rising edge stalled after M7's fast
start and reached its 80 % level before the pair's slewing phase had settled
(the analysis document, section The slewing phase). The slew laws of that
time, I_T/(C_C + C_tail) for the rising edge and I_T/C_C for the falling one,
could not see this, so the slew model below replaced them and the two
slewing-phase rows joined the search. The slew_fall margin came down from 1.5
to 0.5 V/us at the same time.

A first search with the old phase-margin target of 3 degrees chose a
160/1 um pair, a 20/4 um mirror, M6 of 95/1 um on 38 fingers, R_Z of 7 kOhm
and C_C of 1.6 pF, at 207.8 uA predicted. Its layout failed the phase margin
after extraction in a local sign-off run, with 58.79 degrees at ff_3v0_m40c
and 2 of 9 corners below 60, where the predictor gave 63.16 degrees.
Extraction had taken 4.4 degrees, more than the target kept. That sizing was
never committed. With a target of 6 degrees the search chose the present
sizing, and a target of 7 degrees chooses the same one (a search at 6ff76b5
with that one value changed).

===================
Predicting a sizing
===================

``truslew predict`` takes a sizing (``design/ota/sizing.toml`` by default) and
predicts every binding row at every corner of ``signoff/ota.toml``, that is
the specification's rows and our own two slewing-phase rows. The corners,
limits and units all come from that file and its include, and a binding row
that the predictor does not know is an error.

.. code-block:: console

   $ .venv/bin/truslew predict
   corner                  dc_gain              ugf     phase_margin ...
                                dB              MHz              deg ...
   tt                        75.42            16.87            77.59 ...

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

The slew bench steps the follower's input by 1 V and reads two figures from
each edge (the benches document, section The slew bench). The 20 to 80 %
average is what the specification's rows slew_rise and slew_fall hold, and the
slope over the 20 ns before the 80 % crossing, the slewing phase, is what our
rows slew_rise_phase and slew_fall_phase hold. The two differ because each
edge starts with a fast part that the pair does not set (the analysis
document, section The slewing phase, meters it device by device). The
predictor therefore builds each edge's waveform from the pair's charge line
and the output stage's ramp, and reads both figures off it as the bench does.

The pair's charge line
~~~~~~~~~~~~~~~~~~~~~~

Once the step has switched the pair, the whole tail current flows through the
on device, and the output can move only as fast as that current pays for the
charge that each bit of the move needs. The line is worked out on 41 points of
the output's progress x, from 0 to 1 of the step, starting from the follower
settled at the bottom (rising) or top (falling) of the step. At each point the
charge that the tail must have delivered is the sum of:

- C_C times the change across it, which is OUT's move less the drift of
  ``n1``. The drift follows from M6's VGS at the current that M6 must carry
  there, M7's current less the load, CL and C_C.
- The capacitance on ``n1`` (M6's gate and the drains of M2 and M4) times
  that drift.
- The tail's own capacitance (the drain junctions of M1, M2 and M5 and M5's
  gate-drain capacitance) times the tail's move. On the rising edge the tail
  follows OUT up one VSG above it (finding DR3). On the falling edge it stays
  one VSG above the input.
- The charge on the off device's gate, to its source and well, integrated
  from the gm/ID tables along the VSG that the device passes. On the rising
  edge this is M2, whose gate sits at the top of the step while the tail
  climbs, and on the falling edge M1, whose gate is OUT and falls away from
  the tail.

The tail current is M5's current at its own VSD, and M5's gate moves with
IBIAS. OUT couples into IBIAS through M7's gate-drain capacitance and the tail
through M5's, and only M8's gm pulls IBIAS back, so the tail current sags on
the rising edge and grows on the falling one. Dividing each step of the charge
by the current gives the time at which the pair has paid for each x. The input
step itself releases charge from the off device's gate, and on the falling edge
from the tail too, which pays for the start of the edge, so the line's time
zero lies where that charge runs out. R_Z carries the C_C current, which moves
``nz`` against ``n1`` by an amount linear in R_Z, so one line serves every R_Z
of the grid. The line is solved three times, so that the rate, the drift of
``n1`` and the shift of IBIAS agree, and ``n1`` moves by half of each new step,
because near M6's cut-off its VGS answers the rate so steeply that a full step
swings.

The fast starts and the lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each edge starts with a ramp at the output stage's limit. On the rising edge
the step pulls ``n1`` down through the pair and the mirror and turns M6 off, so
M7 alone charges CL and C_C, at (I6 - I_load)/(CL + C_C) with the load current
taken at the 80 % point. On the falling edge ``n1`` rises and M6 pulls OUT down
at its own limit. That is the current that M6 sinks with ``n1`` one saturation
voltage of M2 below the tail at the bottom of the step, less I6 and the load,
over CL + C_C. The rising ramp starts 8 ns after the edge (RISE_DELAY) and the
falling one 2 ns after it (FALL_DELAY).

The output follows the ramp until it meets the pair's line, and then the
line, never faster than the ramp. On the falling edge it takes the line at
once. On the rising edge it joins the line through a first-order lag of
1/(2 pi UGF), the time constant of the Miller loop. The waveform is laid on a
0.25 ns grid over 1 us and read as the bench reads its own: the average
between the 20 % and 80 % crossings, and the slope over the 20 ns before the
80 % crossing. An edge that crosses 80 % within 40 ns has no slewing phase to
speak of and gives its average for both figures, as on the bench.

The least of the limits
~~~~~~~~~~~~~~~~~~~~~~~

Each of the four figures is finally taken as the least of the waveform's
figure and its edge's limit, M7's ramp for the rising edge and M6's for the
falling one. An output stage that cannot keep up with its pair therefore sets
the figure. A sizing whose M7 or M6 cannot drive the load at all is an error.

.. table:: Inside the slew model, from the predictor at 6ff76b5

   ===============================  ===========  ===========  ============
   figure                           first cut    chosen, tt   chosen,
                                    at tt                     ss_3v0_125c
   ===============================  ===========  ===========  ============
   I_T (uA)                         30.04        20.02        20.02
   C_C at the corner (pF)           2.806        1.600        1.760
   I_T/C_C (V/us)                   10.70        12.52        11.38
   off device's gate (pF)           2.57         0.38         0.36
   screen bound (V/us)              8.71         11.81        10.82
   M7's limit (V/us)                29.1         14.7         14.5
   M6's limit (V/us)                715          443          171
   lag 1/(2 pi UGF) (ns)            11.5         9.4          14.0
   slew_rise (V/us)                 7.732        9.062        7.527
   slew_rise_phase (V/us)           5.564        7.966        7.299
   slew_fall (V/us)                 10.59        10.84        9.672
   slew_fall_phase (V/us)           6.758        11.14        9.917
   ===============================  ===========  ===========  ============

The ``C_tail`` column of ``truslew predict`` gives the tail's own capacitance
and the off device's whole gate capacitance together (2.80 pF for the first
cut at tt, 0.47 pF for the chosen sizing).

Screen and check in the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full model solves a line per edge and C_C at every corner, which would be
slow over the whole grid. The search screens with an upper bound of each
slewing phase instead, I_T/(C_C + C_g/4) capped at M7's or M6's limit, where
C_g is the off device's gate capacitance at the operating point. The full model
only adds to the charge (the whole gate, the tail's junctions, ``n1``'s drift)
and the lag, so a candidate that misses its target on the bound would miss it
on the model too. The exception is IBIAS, which the falling OUT pulls down, so
that M5's current grows during the falling edge. That is why the bound counts
only a quarter of the gate. With half of it the chosen sizing's falling phase
came up to 2.6 % above its bound at the cold corners, and with a quarter it
stays at 0.97 of the bound or less, and at 0.80 or less for the first cut (the
slew model at 6ff76b5 with both fractions). A bound that read low would only
drop a candidate that the model might have passed, because every survivor gets
the full model before it is kept. The 20 to 80 % averages are not screened.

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

``truslew predict`` gives an open-loop UGF of 14.26 MHz, 10 % below the hand
figure because the mirror pole, the output pole and the R_Z zero all act near
the crossing. In unity feedback M1's gate also loads OUT, and the UGF of the
loop gain drops to 13.86 MHz.

The slew figure by hand is further off. The first cut's pair is 560/2 um, so
the off device's gate holds 2.57 pF, nearly as much as C_C. On the falling
edge that gate is OUT, which falls away from the tail, and the tail current
charges it beside C_C. The predicted slewing phase is 6.76 V/us, a little
above I_T/(C_C + 2.57 pF) = 5.59 V/us, because M1's gate capacitance shrinks
as it turns off and the tail current grows with IBIAS's pull. The screen's
bound, 30.04 uA / (2.806 + 2.57/4) pF = 8.71 V/us, lies above it as it should.
M2's gate holds the rising phase down to 5.56 V/us in the same way. The 20 to
80 % averages, 7.73 V/us rising and 10.59 V/us falling, lie above the phases,
because the fast starts and the charge that the step releases move the output
before the pair's line takes over.

The first cut
-------------

The hand-written first cut, taken from the hand budget before the search
existed, meets the DC gain, slew, HD3 and supply current rows at every corner.
It misses the UGF at the two hot ss corners and the phase margin at the two
cold ff corners, and M5 is left 41 mV beyond its saturation voltage at the top
of the input range at ss_3v0_m40c. The chosen sizing fixes all three with a
smaller pair, a larger R_Z and about half the supply current. The first cut
stays in ``tests/cases/sizing_first_cut.toml`` for the tests of the design
review's findings.

.. table:: Worst corner of every row for the first cut, from ``truslew predict`` at 6ff76b5

   ===============  ==========  ============  ===========  =========
   row              limit       worst corner  value        margin
   ===============  ==========  ============  ===========  =========
   dc_gain          >= 70 dB    ff_3v0_125c   75.84        5.84
   ugf              >= 10 MHz   ss_3v0_125c   9.567        -0.43
   phase_margin     >= 60 deg   ff_3v0_m40c   58.11        -1.89
   slew_rise        >= 5 V/us   ss_3v0_125c   6.425        1.43
   slew_fall        >= 5 V/us   ss_3v6_125c   9.034        4.03
   slew_rise_phase  >= 5 V/us   ss_3v0_125c   5.078        0.08
   slew_fall_phase  >= 5 V/us   ss_3v0_125c   6.180        1.18
   hd3              <= -60 dBc  ss_3v0_125c   -71.69       11.69
   iq               <= 800 uA   ff_3v6_125c   444.4        355.6
   headroom         >= 50 mV    ss_3v0_m40c   41 mV (M5)   -9 mV
   ===============  ==========  ============  ===========  =========

The command also prints the fault margins. With M5 halved the UGF and the
slew of both edges fall below their limits at every ss corner, the rising edge
to 3.12 to 3.45 V/us and the falling edge to 4.50 to 4.61 V/us. With C_C cut
to a third the phase margin at ff_3v0_m40c drops to 9.1 degrees.

On one core the whole ``truslew predict`` process takes a median of 2.48 s
for the first cut's nine corners without the fault margins, and 3.57 s with
them (five runs each after a warm-up, wall time, at 6ff76b5). Loading the
tables is a part of that, which the sizer pays only once.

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

   ===========================================================  =========
   row                                                          tolerance
   ===========================================================  =========
   dc_gain                                                      1.5 dB
   ugf                                                          10 %
   phase_margin                                                 5 deg
   slew_rise, slew_fall, slew_rise_phase, slew_fall_phase       10 %
   hd3                                                          3 dB
   iq                                                           10 %
   ===========================================================  =========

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

.. table:: Open loop of the chosen sizing, from ``truslew predict-check`` at 6ff76b5

   ============  ============  =========  =======  ==========  ======
   corner        figure        predicted  ngspice  difference  result
   ============  ============  =========  =======  ==========  ======
   tt            DC gain       75.42      75.47    -0.06 dB    pass
   tt            UGF           17.07      17.10    -0.15 %     pass
   tt            phase margin  78.18      78.15    +0.03 deg   pass
   ss_3v0_125c   DC gain       72.97      72.98    -0.01 dB    pass
   ss_3v0_125c   UGF           11.48      11.47    +0.13 %     pass
   ss_3v0_125c   phase margin  79.79      79.64    +0.16 deg   pass
   ff_3v0_m40c   DC gain       76.91      77.04    -0.14 dB    pass
   ff_3v0_m40c   UGF           23.08      23.26    -0.76 %     pass
   ff_3v0_m40c   phase margin  74.54      74.87    -0.33 deg   pass
   ============  ============  =========  =======  ==========  ======

The small-signal model agrees with ngspice to within 0.8 % on UGF and a third
of a degree on phase margin.

Against the benches
~~~~~~~~~~~~~~~~~~~

``truslew bench-check`` runs in CI after sign-off. It reads the figures that
sign-off measured with the loop, slew, hd3 and supply benches
(``build/signoff/ota/spec/values.csv``, see the benches document) and holds
the prediction of every row against them at all 9 corners. Sign-off measures
only the extracted netlist, so CI runs
``truslew bench-check --netlist layout``. The prediction still models the
schematic, and the wiring shows up as a gap. For the chosen sizing the phase margin comes out 3.16 to 3.50
degrees below the prediction and the UGF 2.6 to 4.3 % below, both inside
their tolerances. The DC gain agrees within 0.11 dB and the supply current
within 0.17 %. The slew rows are discussed in Slew against the bench below.

.. table:: Predictions against the benches after extraction, from ``truslew bench-check --netlist layout`` at 6ff76b5 on the figures of the CI run on a fresh clone of 6ff76b5

   ============ ================ ========= ======= =========== ===========
   corner       row              predicted bench   difference  result
   ============ ================ ========= ======= =========== ===========
   tt           dc_gain          75.42     75.33   +0.09 dB    pass
   tt           ugf              16.87     16.35   +3.19 %     pass
   tt           phase_margin     77.59     74.09   +3.50 deg   pass
   tt           slew_rise        9.062     8.409   +7.76 %     pass
   tt           slew_fall        10.84     10.55   +2.73 %     pass
   tt           slew_rise_phase  7.966     7.938   +0.35 %     pass
   tt           slew_fall_phase  11.14     10.7    +4.08 %     pass
   tt           hd3              -73.55    -73.88  +0.33 dBc   pass
   tt           iq               230.9     231.2   -0.14 %     pass
   ss_3v0_m40c  dc_gain          77.37     77.32   +0.04 dB    pass
   ss_3v0_m40c  ugf              22.66     21.74   +4.24 %     pass
   ss_3v0_m40c  phase_margin     84.02     80.57   +3.46 deg   pass
   ss_3v0_m40c  slew_rise        8.815     7.886   +11.78 %    listed miss
   ss_3v0_m40c  slew_fall        10.17     10.12   +0.50 %     pass
   ss_3v0_m40c  slew_rise_phase  7.701     7.496   +2.72 %     pass
   ss_3v0_m40c  slew_fall_phase  10.43     10.05   +3.79 %     pass
   ss_3v0_m40c  hd3              -75.17    -75.99  +0.82 dBc   pass
   ss_3v0_m40c  iq               230.6     230.9   -0.16 %     pass
   ss_3v0_125c  dc_gain          72.97     72.86   +0.11 dB    pass
   ss_3v0_125c  ugf              11.39     11.1    +2.64 %     pass
   ss_3v0_125c  phase_margin     79.28     75.95   +3.33 deg   pass
   ss_3v0_125c  slew_rise        7.527     7.539   -0.15 %     pass
   ss_3v0_125c  slew_fall        9.672     9.076   +6.57 %     pass
   ss_3v0_125c  slew_rise_phase  7.299     7.158   +1.98 %     pass
   ss_3v0_125c  slew_fall_phase  9.917     9.488   +4.52 %     pass
   ss_3v0_125c  hd3              -66.12    -66.33  +0.21 dBc   pass
   ss_3v0_125c  iq               230.8     231     -0.12 %     pass
   ss_3v6_m40c  dc_gain          77.57     77.53   +0.04 dB    pass
   ss_3v6_m40c  ugf              22.79     21.86   +4.27 %     pass
   ss_3v6_m40c  phase_margin     84.17     80.7    +3.46 deg   pass
   ss_3v6_m40c  slew_rise        8.881     7.932   +11.96 %    listed miss
   ss_3v6_m40c  slew_fall        10.17     10.11   +0.56 %     pass
   ss_3v6_m40c  slew_rise_phase  7.728     7.534   +2.58 %     pass
   ss_3v6_m40c  slew_fall_phase  10.44     10.07   +3.68 %     pass
   ss_3v6_m40c  hd3              -76.79    -77.63  +0.84 dBc   pass
   ss_3v6_m40c  iq               230.8     231.2   -0.16 %     pass
   ss_3v6_125c  dc_gain          73.28     73.17   +0.10 dB    pass
   ss_3v6_125c  ugf              11.44     11.14   +2.66 %     pass
   ss_3v6_125c  phase_margin     79.44     76.1    +3.34 deg   pass
   ss_3v6_125c  slew_rise        7.587     7.581   +0.07 %     pass
   ss_3v6_125c  slew_fall        9.691     9.072   +6.83 %     pass
   ss_3v6_125c  slew_rise_phase  7.331     7.192   +1.93 %     pass
   ss_3v6_125c  slew_fall_phase  9.953     9.508   +4.68 %     pass
   ss_3v6_125c  hd3              -68.49    -68.77  +0.28 dBc   pass
   ss_3v6_125c  iq               231       231.3   -0.12 %     pass
   ff_3v0_m40c  dc_gain          76.91     76.87   +0.03 dB    pass
   ff_3v0_m40c  ugf              22.71     21.96   +3.44 %     pass
   ff_3v0_m40c  phase_margin     73.89     70.69   +3.20 deg   pass
   ff_3v0_m40c  slew_rise        10.66     9.365   +13.82 %    listed miss
   ff_3v0_m40c  slew_fall        12.16     12.19   -0.24 %     pass
   ff_3v0_m40c  slew_rise_phase  8.14      8.663   -6.04 %     pass
   ff_3v0_m40c  slew_fall_phase  12.49     11.96   +4.41 %     pass
   ff_3v0_m40c  hd3              -77.46    -77.78  +0.32 dBc   pass
   ff_3v0_m40c  iq               230.7     231.1   -0.16 %     pass
   ff_3v0_125c  dc_gain          72.46     72.36   +0.10 dB    pass
   ff_3v0_125c  ugf              12.72     12.36   +2.89 %     pass
   ff_3v0_125c  phase_margin     67.95     64.79   +3.16 deg   pass
   ff_3v0_125c  slew_rise        9.191     8.935   +2.87 %     pass
   ff_3v0_125c  slew_fall        11.57     10.88   +6.41 %     pass
   ff_3v0_125c  slew_rise_phase  7.939     8.306   -4.42 %     pass
   ff_3v0_125c  slew_fall_phase  11.86     11.23   +5.63 %     pass
   ff_3v0_125c  hd3              -68.31    -68.15  -0.16 dBc   pass
   ff_3v0_125c  iq               231       231.3   -0.12 %     pass
   ff_3v6_m40c  dc_gain          77.08     77.05   +0.03 dB    pass
   ff_3v6_m40c  ugf              22.81     22.05   +3.44 %     pass
   ff_3v6_m40c  phase_margin     74.04     70.84   +3.20 deg   pass
   ff_3v6_m40c  slew_rise        10.74     9.418   +14.07 %    listed miss
   ff_3v6_m40c  slew_fall        12.18     12.19   -0.03 %     pass
   ff_3v6_m40c  slew_rise_phase  8.106     8.702   -6.84 %     pass
   ff_3v6_m40c  slew_fall_phase  12.52     11.98   +4.52 %     pass
   ff_3v6_m40c  hd3              -79.08    -79.31  +0.22 dBc   pass
   ff_3v6_m40c  iq               231       231.4   -0.17 %     pass
   ff_3v6_125c  dc_gain          72.72     72.62   +0.10 dB    pass
   ff_3v6_125c  ugf              12.77     12.41   +2.90 %     pass
   ff_3v6_125c  phase_margin     68.08     64.92   +3.17 deg   pass
   ff_3v6_125c  slew_rise        9.263     8.983   +3.11 %     pass
   ff_3v6_125c  slew_fall        11.59     10.87   +6.58 %     pass
   ff_3v6_125c  slew_rise_phase  7.942     8.343   -4.81 %     pass
   ff_3v6_125c  slew_fall_phase  11.88     11.25   +5.54 %     pass
   ff_3v6_125c  hd3              -70.6     -70.42  -0.19 dBc   pass
   ff_3v6_125c  iq               231.2     231.5   -0.12 %     pass
   ============ ================ ========= ======= =========== ===========

Apart from the wiring's share of the loop rows, the prediction meets the
bench closely. The supply current agrees to a fraction of a percent and HD3
within 0.84 dB (see HD3 against the bench).

Slew against the bench
~~~~~~~~~~~~~~~~~~~~~~

After extraction both slewing phases agree with the slew bench at every
corner, the rising one within 6.9 % and the falling one 3.7 to 5.6 % high. The
falling average agrees within 6.9 %. The rising average agrees within 7.8 %
at tt and at the four hot corners, but reads 11.8 to 14.1 % above the bench
at the four -40 C corners, where the slewing phase of the same edge agrees
within 7 %. We have not found why yet. The four rows are listed misses
(``truslew:miss/predict-ss_3v0_m40c-slew_rise`` and its three siblings at
ss_3v6_m40c, ff_3v0_m40c and ff_3v6_m40c).

One sizing says little about a model, so ``make slew-study`` holds the slew
model against the slew bench on the schematic of 13 sizings. These are the
chosen sizing and the first cut at all 9 corners, 8 sizings drawn from the
grid of ``design/ota/choices.toml`` with seed 4, and three variants of the
chosen sizing at tt, ss_3v0_125c and ff_3v0_m40c: tail_halved (M5 halved),
cc_doubled and pair_long (the pair 4 um long). Each figure is held to its
row's tolerance of 10 %, and every point outside it is a listed miss named
``truslew:miss/slew-law-SIZING-CORNER-FIGURE``. The run of
``make slew-study`` on 6ff76b5 wrote ``doc/slew_study.csv``, whose header
gives the medians below.

.. table:: The slew model against the slew bench on the schematic, from ``make slew-study`` on 6ff76b5

   ===============  ============  ================================  ===================
   figure           median error  worst                             outside 10 %
   ===============  ============  ================================  ===================
   slew_rise        6.55 %        +35.79 % (drawn_8, ff_3v0_m40c)   16 of 51
   slew_fall        12.01 %       -35.85 % (drawn_8, ff_3v0_m40c)   32 of 51
   slew_rise_phase  1.68 %        -53.37 % (pair_long, tt)          6 of 51
   slew_fall_phase  2.52 %        -33.36 % (drawn_8, ff_3v0_m40c)   6 of 51
   ===============  ============  ================================  ===================

.. table:: Points outside 10 % by group, same run

   ===============  ========  ==========  ==========  ========
   figure           chosen    first cut   drawn       variants
   ===============  ========  ==========  ==========  ========
   slew_rise        0 of 9    0 of 9      12 of 24    4 of 9
   slew_fall        4 of 9    8 of 9      14 of 24    6 of 9
   slew_rise_phase  0 of 9    0 of 9      3 of 24     3 of 9
   slew_fall_phase  0 of 9    0 of 9      6 of 24     0 of 9
   ===============  ========  ==========  ==========  ========

The slewing phases, which our rows hold, are the figures that the model gets
right. For the chosen sizing and the first cut they agree within 9.3 % at
every corner, and the rising average within 7.1 %. The falling average is the
weak figure. It reads 11.7 to 12.8 % high at the chosen sizing's four hot
corners and 10.8 to 18.3 % high at 8 of the first cut's 9 corners. The
drawn sizings and the variants show the rest:

- drawn_8's falling edge ends within 40 ns at 16.4 to 22.3 V/us, faster than
  its I_T/C_C of 14.3 V/us allows, so the early dip carries it and both of
  the model's falling figures read 30 to 36 % low. The dip also makes the
  falling average of drawn_4 and drawn_6 read 16 to 24 % low.
- drawn_3's rising phase reads 19 to 25 % high, pair_long's rising phase
  53 % low at tt, 11 % low at ss_3v0_125c and 24 % high at ff_3v0_m40c, and
  the falling phase of drawn_2 and drawn_4 12 to 24 % high at three points.
  Why is not found yet.
- The rising average misses on six of the drawn sizings and on all three
  variants at one corner or more, 10.7 to 35.8 % away and in both
  directions. Why is not found yet either.

The known gaps of the model are these:

- It leaves out the falling edge's early dip and the output's return after
  it. The bench's 20 to 80 % span begins inside that dip, so the falling
  average can land on either side of the model, below it for the chosen
  sizing and the first cut and above it for drawn_4, drawn_6 and drawn_8.
- The ramp delays, 8 ns rising and 2 ns falling, are fixed numbers set
  against the slew bench of the previous sizing (d8d9e53). They are not a
  model, and the study is what shows how they carry over to other sizings.
- The screen's quarter of the off gate is an observed fraction too (see
  Screen and check in the search). A bound that read low would cost
  candidates, not a wrong choice.

The search holds the slewing phases, where the model is good. For the chosen
sizing the averages keep 2.5 V/us or more over their limits after extraction
(section After extraction), well beyond the model's error on them. Every miss
of the study and of the bench check stands in the pending list with both
values.

HD3 against the bench
~~~~~~~~~~~~~~~~~~~~~

The HD3 prediction lies between 0.19 dB below and 0.84 dB above the hd3 bench
after extraction (the bench check above), so it errs on the cautious side at
all but two corners. At tt and at ss_3v0_125c, where HD3 binds the search, the
two terms are these (the bench figures themselves are in the benches document):

.. table:: HD3 at 100 kHz and 2 Vpp, predicted terms at 6ff76b5 against the hd3 bench after extraction

   ===========  ==========  ============  ==========  ==============
   corner       pair        second stage  predicted   against bench
   ===========  ==========  ============  ==========  ==============
   tt           -99.09 dBc  -74.02 dBc    -73.55 dBc  +0.33 dB
   ss_3v0_125c  -93.54 dBc  -66.50 dBc    -66.12 dBc  +0.21 dB
   ===========  ==========  ============  ==========  ==============

The M6 term sets HD3 at the specification's point, and the pair term lies 25
to 27 dB below it. The prediction takes E = 1 V at OUT, while the bench
reached 0.996 V at tt and 0.994 V at ss_3v0_125c after extraction (``e_out_v``
of the local sign-off run of 6ff76b5's tree), which lowers a term that grows
with the square of E by 0.06 and 0.11 dB.

The pair term grows with the cube of the frequency, so above 100 kHz it
catches up with the M6 term. ``tests/test_bench_hd3.py`` runs the hd3 bench at
tt at 500 and 700 kHz and holds the laws to it at the amplitude that the bench
reached. That amplitude falls short of 1 V there, because the closed loop's
bandwidth at tt is only a tenth of the UGF, about 1.7 MHz.

.. table:: The laws against the hd3 bench at tt on the schematic, from ``pytest -s`` at 6ff76b5

   =========  =======  ==========  ============  ==========  ==========  ==========
   tone       E        pair        second stage  summed      bench       result
   =========  =======  ==========  ============  ==========  ==========  ==========
   500 kHz    0.958 V  -59.75 dBc  -62.70 dBc    -55.08 dBc  -60.87 dBc  pair +1.12 dB, summed +5.79 dB
   700 kHz    0.922 V  -52.76 dBc  -61.34 dBc    -50.01 dBc  -53.70 dBc  pair +0.94 dB, summed +3.69 dB
   =========  =======  ==========  ============  ==========  ==========  ==========

The pair law alone lands within 1.2 dB of the bench at both tones. For this
sizing the pair term at 1 V reaches -60 dBc near 480 kHz and overtakes the M6
term near 425 kHz, so at 500 kHz the pair leads by 2.9 dB and at 700 kHz by
8.6 dB. The summed prediction adds the two terms in magnitude and reads 5.79
and 3.69 dB above the bench, which shows that the two harmonics do not add in
phase. Both are listed misses (``truslew:miss/hd3-total-law-500k`` and
``-700k``). At 100 kHz, where the pair term is 25 dB down, the sum and the M6
term alone differ by only 0.5 dB.
