=====================
Sizing the Miller OTA
=====================

``truslew size`` chooses every device, I_T, I6, R_Z and C_C of the OTA. It
reads the rows and corners from ``signoff/ota.toml``. That file includes the
specification (``signoff/ota.limits.toml``) with its 9 corners and adds our
own two slewing-phase rows and two corners of our own, the crossings of the
specification's ranges where rows bind (see Corner crossings). The command
also reads a short file of design choices, ``design/ota/choices.toml``. It
keeps the candidate with the least supply current that meets every binding
row at all 11 corners with our margins. Each candidate is judged by the
predictor, ``truslew predict``, which works from the gm/ID tables, the
passive values and the extracted layout's wiring
(``design/ota/parasitics.toml``) alone and runs no SPICE.

Once the layout of a sizing has been drawn and extracted, and it still meets
every target with its own parasitics, the command keeps it and searches no
more (see Sizing against the extracted block). It then names, for every row,
the corner that sets the row's margin over its limit:

.. code-block:: console

   $ .venv/bin/truslew size
   truslew size: dc_gain: margin 7.466 dB at ff_3v0_125c
   truslew size: ugf: margin 1.779 MHz at ss_rbcs_cwcs_3v0_125c
   truslew size: phase_margin: margin 10.36 deg at ff_rwcs_cbcs_3v6_m40c
   truslew size: slew_rise: margin 1.948 V/us at ss_rbcs_cwcs_3v0_125c
   truslew size: slew_fall: margin 6.948 V/us at ss_3v6_125c
   truslew size: hd3: margin 13.49 dBc at ss_rbcs_cwcs_3v0_125c
   truslew size: iq: margin 379.0 uA at ff_3v6_125c
   truslew size: slew_rise_phase: margin 2.936 V/us at ss_rbcs_cwcs_3v0_125c
   truslew size: slew_fall_phase: margin 7.291 V/us at ss_3v0_125c
   truslew size: kept the drawn sizing of design/ota/sizing.toml, 421.0 uA at its worst corner with its own parasitics

That run, on the tree of cf6b15f with ``--out`` set to a scratch folder, took
4.7 s (one local run, wall time) and wrote files equal to the committed ones.
``make size`` in the CI run on a fresh clone of cf6b15f printed the same
lines. If the drawn sizing misses a target, or ``parasitics.toml`` was extracted from
another sizing, the command searches. It then prints a line for each level of
nominal current with the device sets visited so far, the candidates tried and
the least worst-corner current found, and ends with the same margin lines and
the device set it chose. The figures of every search so far are in section The
passes.

The command writes ``design/ota/sizing.toml`` and renders the netlists, the
xschem schematic ``ota.sch`` and the symbol ``ota.sym`` beside it. All of
them say in their first line that they are generated. ``sizing.toml`` holds
the predictions at every corner, the ``[worst]`` table with the corner that
sets each row's margin, and the fault margins. ``make size`` runs the same
command into ``build/sizer``, and sign-off holds the fresh ``sizing.toml``
equal to the committed one, so a change to the tables, the predictor or the
choices that moves the sizing shows up in CI.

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
   tail and bias          L of 1 um                                   M5, M7, M8
   second stage           L of 0.5 or 1 um                            M6
   C_C                    1.6 to 3.2 pF in steps of 0.2 pF            cap_cmim
   R_Z                    1 to 8 kOhm in steps of 0.5 kOhm            rppd, 1 um wide
   =====================  ==========================================  ===========================

That gives 15120 device sets. The tail and bias devices had a choice of 1 or
2 um in the first three passes (30240 device sets). Section The passes
explains why they are now held at 1 um.

The rest follows from these values. M8 takes IBIAS on four fingers of 10 um,
and M5 and M7 repeat that finger at the same L, so I_T and I6 are whole
multiples of 2.5 uA and M5 always has an even number of fingers for the
tail-halved fault. The layout places the bias devices in two rows, so the
halved M5 must also split into two equal rows. I_T of 30 uA (12 fingers,
halved to 6) does. I_T of 25, 35 or 45 uA would not, and the choices loader
does not check for it yet. A total width is split into the widest allowed
finger (2.5, 5 or 10 um) that gives a multiple of eight fingers for the pair,
whose layout has four rows of ABBA groups, and a multiple of two for the
mirror. M6 is made as wide as gives, at tt and with OUT at VCM, the mirror's
gate voltage at I6, so ``n1`` rests where ``n2`` does and M4 copies M3 without
a systematic offset. C_C is a square plate and R_Z a 1 um wide strip, both
drawn on the 5 nm grid for their value at typ and 27 C. A length outside the
tables or the model's valid range, a width that does not split, an odd number
of tail fingers or a kit other than ihp-sg13g2 stops the command with a
one-line message before it searches.

A candidate is a device set with one R_Z and one C_C. It must meet every
binding row at every corner with the margins below, and every device must
stay 50 mV beyond its saturation voltage over the input range and the output
swing (see Headroom).

.. table:: Design margins over the limits

   ===============  ===========  ==================================================================
   row              margin       reason
   ===============  ===========  ==================================================================
   dc_gain          7.3 dB       10 % of 70 dB, and the prediction reads up to 0.2 dB high
   ugf              1.4 MHz      10 % of 10 MHz, and up to 3 % high at -40 C
   phase_margin     6.5 deg      10 % of 60 deg, and up to 0.9 deg high
   slew_rise        1.3 V/us     10 % of 5 V/us, and the falling average up to 14 % high
   slew_fall        1.3 V/us     as for slew_rise
   slew_rise_phase  0.85 V/us    10 % of 5 V/us, and the slewing phases up to 5 % high
   slew_fall_phase  0.85 V/us    as for slew_rise_phase
   hd3              6.5 dB       10 % of -60 dBc, and the prediction reads up to 0.5 dB low
   iq               80 uA        10 % of 800 uA; the supply current agrees within 1 %
   ===============  ===========  ==================================================================

Each margin is 10 % of its row's limit, which the block must keep after
extraction, plus what the prediction with the layout's parasitics missed
sign-off's figures by on the sizing of 6ff76b5 (``truslew bench-check
--parasitics`` on a local sign-off run of that tree). ``truslew size`` refuses
a choices file with a margin below 10 % of its limit.

A margin is a target of ours. It moves no limit, and ``sizing.toml`` reports
every margin against the limit itself. The limit of the two slewing-phase rows
is our own 5 V/us. The specification's slew rows take the 20 to 80 % average
of each edge, which hides a slow slewing phase behind a fast start, so we hold
the slope of that phase as well.

Device sets are visited in order of their nominal current, IBIAS + I_T + I6.
The screen runs at the specification's 9 corners only. At each of them one
operating point is solved per device set, since it does not depend on the
passives, and the loop of every R_Z and C_C of the grid is then solved at
once on every fourth frequency, with the fine points added only around the
coarse crossing. The slewing phases are screened at the same time, by their
upper bounds (see Slew), which are quick to work out for the whole grid. A
candidate leaves at the first row that misses its target. The corners where
rows bind come first (ss_3v0_125c for DC gain, UGF and the slew rows,
ff_3v0_m40c for phase margin and ss_3v0_m40c for M5's headroom), so most
device sets are dropped after one or two operating points.

The survivors of the screen are tried one at a time. Each first gets the full
slew model at the 9 corners, which must meet all four slew rows, then HD3, the
slowest figure, at the 9 corners, and then the whole prediction once more.
Only a candidate that has come through all of that is predicted at our own
two corners, in the order of ``signoff/ota.toml``. A target missed there
sends the search on to the next candidate of the same device set, and the
first candidate that meets every target at all 11 corners is kept for the
device set. The operating point at each of our corners is solved once per
device set and reused for its other candidates. For the sizing it chooses, or
keeps, the command names the corner with the least margin of each row, on
stderr and in the ``[worst]`` table of ``sizing.toml``.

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
the best figure reached at its worst corner. In the example below the small
grid of the tests is held to a UGF limit of 1000 MHz
(``tests/cases/limits_ugf_1000.toml``), and the copy of
``tests/cases/choices_small.toml`` has a UGF margin of 100 MHz, since the
command refuses less than 10 % of the limit:

.. code-block:: console

   $ .venv/bin/truslew size --choices /tmp/sz_doc/choices_small_ugf100.toml --limits tests/cases/limits_ugf_1000.toml --schematic --jobs 1
   truslew size: 390 uA nominal: 1 of 2 device sets, 4 candidates, best none
   truslew size: 415 uA nominal: 2 of 2 device sets, 8 candidates, best none
   truslew size: no candidate meets every row; 8 candidates in 2 device sets
   truslew size: ugf never met: best 13.49 MHz against a target of 1100.0 MHz

The same choices give the same file byte for byte, whatever the number of
worker processes (``--jobs``, one per core by default), because the outcomes
of each current level are merged in grid order. On two cores the whole search
took 122 s at 6ff76b5 (one run, wall time), and its files came out equal to
the committed ones.

Time of the search
~~~~~~~~~~~~~~~~~~

The table gives the wall time of the whole ``truslew size`` process on two
cores, the median of three runs with ``farm-bench --pin 2,3`` on this
machine. A forced search is one with ``--drawn`` pointing at no file, so that
no drawn sizing can be kept. The tree of 07b8293 is the 9-corner round, and
the working tree after cf6b15f holds the two added corners.

=====================================================  ========  ===============  ==========
run                                                    corners   device sets      wall time
=====================================================  ========  ===============  ==========
07b8293, drawn sizing kept                             9                          3.9 s
cf6b15f, drawn sizing kept                             11                         5.2 s
07b8293, forced search                                 9         16128 of 30240   150.3 s
cf6b15f, forced search, choices and wiring of 07b8293  11        17280 of 30240   188.4 s
cf6b15f, forced search                                 11        8640 of 15120    104.7 s
=====================================================  ========  ===============  ==========

CI runs the first kind, since the drawn sizing is kept, and it takes 1.3 s
more with the two corners, most of it the full prediction there. With the
same choices and wiring a forced search takes 25 % longer. Most of that is
the 1152 device sets more that it visits, since the two corners raise the
least current from 380.3 to 397.1 uA and the search stops only past it, and
about 17 % per device set is the price of the corners themselves and of the
falling bound's allowance for IBIAS's droop. With the present choices, whose
tail is held at 1 um, the grid is half as large and the forced search takes
104.7 s.

Sizing against the extracted block
----------------------------------

Every row binds after extraction, so the sizer predicts the extracted block.
``design/ota/parasitics.toml`` is an input beside the choices. It holds the
wiring capacitance of every net of the nodal model to ground and to each other
net, the series resistance of the wiring along the R_Z and C_C branch, the
area and perimeter of the pair's drawn n-well and the sizing it was extracted
from (the layout document, section Parasitics). ``make parasitics`` writes a
fresh copy from the layout of every CI run, and sign-off holds the two equal.

For every candidate the predictor then does four things:

- It adds the wiring unscaled, because the routes follow the floorplan and not
  the device widths.
- It adds the wiring's resistance to R_Z.
- It adds the pair's n-well from ``tail`` to ground, valued from the kit's
  n-well junction (``isolbox`` in ``diodes.lib``) at ``tail``'s voltage and
  the corner's temperature. Magic's extraction gives the well no capacitance,
  so sign-off's netlist does not hold it, but the silicon does. For a
  candidate the sizer draws the candidate's own pair with ``truslew.layout``
  and measures its well.
- It takes every device from the post-layout tables (``pre_layout=0``, as
  Magic writes the extracted devices; see the tables document).

The wiring of one layout is a guess for another, so the loop must end. If
``parasitics.toml`` names the sizing of ``design/ota/sizing.toml`` and that
sizing meets every target with its own parasitics at every corner, ``truslew
size`` keeps it and writes it again with the new predictions. Otherwise it
searches. A layout of a new sizing gives new wiring, and the next run either
keeps that sizing or searches once more.

The passes
~~~~~~~~~~

Each pass below searched with the wiring of the layout before it, and its own
layout was then drawn, extracted and predicted with its own parasitics
(``truslew predict --parasitics``, local runs). Passes 1 and 2 were the
9-corner round. They were searched at the specification's corners before our
own two existed, and pass 2 was signed off there. Passes 3 and 4 were
searched against all 11.
The first pass used the wiring of the layout of 6ff76b5 (a 160/1 um pair).

.. list-table:: The passes of the sizing against its own extracted wiring
   :header-rows: 1

   * - pass
     - sizing
     - iq
     - worst margins with its own parasitics
   * - 1
     - I_T 30 uA, I6 325 uA, pair 480/1, M6 112.5/1, M7 1300/2, R_Z 4 kOhm,
       C_C 2.6 pF
     - 367.0 uA
     - phase_margin 62.88 deg at ff_3v0_m40c (target 66.5), slew_rise
       5.70 V/us and slew_rise_phase 5.73 V/us at ss_3v0_125c (targets 6.3
       and 5.85); searched again
   * - 2
     - I_T 40 uA, I6 325 uA, pair 320/2, M6 90/1, M7 1300/1, R_Z 4 kOhm,
       C_C 3.2 pF
     - 380.3 uA
     - dc_gain 77.69 dB at ff_3v0_125c (target 77.3), headroom 58 mV at
       ss_3v0_m40c (50 mV), ugf 11.89 MHz at ss_3v0_125c (11.4); kept
   * - 3
     - I_T 35 uA, I6 350 uA, pair 320/1, M5 140/2, M6 110/1, M7 1400/2,
       M8 40/2, R_Z 3 kOhm, C_C 2.8 pF
     - 397.1 uA
     - every target met at the 11 corners and kept, but drawn at
       26974 um2, and the halved tail could not be built
   * - 4
     - I_T 30 uA, I6 375 uA, pair 160/1, M5 120/1, M6 140/1, M7 1500/1,
       M8 40/1, R_Z 4 kOhm, C_C 2.2 pF
     - 421.0 uA
     - dc_gain 77.47 dB at ff_3v0_125c (target 77.3), ugf 11.78 MHz at
       ss_rbcs_cwcs_3v0_125c (11.4), phase_margin 70.36 deg at
       ff_rwcs_cbcs_3v6_m40c (66.5); kept

The first pass missed because its 480 um pair tripled the pair's area. Its
wiring on ``tail`` rose from 212 to 528 fF, on n1 from 96 to 249 fF and on n2
from 107 to 219 fF, and its well from 2014 to 3960 um2. With that wiring the
second search moved to a 320/2 um pair, 40 uA of tail current and 3.2 pF, and
its own layout met every target, so the third run of ``truslew size`` kept
it. The supply current came out at 380 uA, about 50 uA above the 330 uA that
a schematic run of I6 = 300 uA with a 4 um mirror had suggested. DC gain at
the hot corners is what costs it. The second stage must reach 77.3 dB at
ff_3v0_125c with 10 kOhm of load, and the pair must slew C_C of 3.2 pF, which
holds the phase margin against the wiring. That sizing was signed off at the
9 corners (section The previous sizings).

We then ran the OTA of pass 2 at every crossing of the specification's ranges
on its extracted netlist (see Corner crossings). Two rows came closer to
their limits there than at any of the 9 corners. The UGF fell to 10.30 MHz
at ss_rbcs_cwcs_3v0_125c, against 11.70 MHz at ss_3v0_125c, and the phase
margin to 63.47 degrees at ff_rwcs_cbcs_3v6_m40c, against 69.44 degrees at
ff_3v0_m40c. Neither missed its limit, but both fell inside the 10 % that we
keep, so both crossings became corners of ``signoff/ota.toml`` and the
sizer searched again.

Pass 3 searched with the wiring of pass 2's layout (the layout of 07b8293).
It chose device set 15371 at 397.1 uA, from 2332800 candidates in 17280 of
the 30240 device sets, with M5, M7 and M8 all 2 um long (M5 140/2 um on 14
fingers, M7 1400/2 um, M8 40/2 um). Its own layout met every target, the
next run of ``truslew size`` kept it, and a local sign-off passed every
binding row at the 11 corners. Two things ruled it out. The drawn block took
26974 um2, past the 20000 um2 of the specification's stretch row on area.
The tail-halved faults could not be built either, because halving M5's 14
fingers leaves 7, which the two bias rows cannot share.

We therefore allow only 1 um for the tail and bias devices (M5, M7 and M8) in
``design/ota/choices.toml``. At 1 um every bias finger carries the same 2.5 uA
on half the gate area that it takes at 2 um. The price is supply current. The
least current of the 11-corner search rose from 397.1 to 421.0 uA.

Pass 4 searched with the wiring of pass 3's layout and the tail at 1 um. It
chose device set 5651 at 421.0 uA, from 1302480 candidates in 9648 of the
15120 device sets. Its layout takes 18618 um2, and with its own wiring it
meets every target at the 11 corners, so the next run of ``truslew size``
kept it (the run at the top of this document repeats that on cf6b15f). DC
gain at ff_3v0_125c is again the tightest row, 0.17 dB over its target, and
our two corners set the next two, the UGF and the phase margin.

The chosen sizing
-----------------

.. table:: The sizing kept by ``truslew size``

   ======  ============  ========  =======  =======  ==============================
   device  model         W (um)    L (um)   fingers  role
   ======  ============  ========  =======  =======  ==============================
   M1, M2  sg13_hv_pmos  160       1        16       input pair
   M3, M4  sg13_hv_nmos  20        4        2        mirror load
   M5      sg13_hv_pmos  120       1        12       tail, I_T = 30 uA
   M6      sg13_hv_nmos  140       1        28       second stage
   M7      sg13_hv_pmos  1500      1        150      second-stage source, I6 = 375 uA
   M8      sg13_hv_pmos  40        1        4        bias diode on IBIAS
   R_Z     rppd          1         15.25    1        4 kOhm at typ
   C_C     cap_cmim      38.245    38.245   1        2.2 pF at typ
   ======  ============  ========  =======  =======  ==============================

It is device set 5651 of pass 4. The supply current is 421.0 uA at its worst
corner, ff_3v6_125c.

.. table:: Predictions of the chosen sizing with its own parasitics and the pair's well, from ``truslew size`` (``sizing.toml`` of cf6b15f)

   =====================  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========
   corner                 dc_gain  ugf    pm     slew_rise  slew_fall  rise phase  fall phase  hd3     iq     headroom
   =====================  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========
   (unit)                 dB       MHz    deg    V/us       V/us       V/us        V/us        dBc     uA     mV
   tt                     80.20    19.30  80.18  8.096      13.59      8.528       13.91       -81.73  419.6  339.9
   ss_3v0_m40c            81.59    26.86  79.81  7.811      12.59      7.999       12.85       -80.92  418.3  87.22
   ss_3v0_125c            77.73    12.90  84.48  7.149      11.97      7.936       12.29       -73.50  418.9  217.4
   ss_3v6_m40c            81.90    27.16  79.74  7.896      12.61      8.070       12.89       -84.61  419.9  386.8
   ss_3v6_125c            78.12    12.99  84.64  7.219      11.95      7.999       12.29       -78.54  420.1  519.1
   ff_3v0_m40c            81.43    25.38  73.05  9.108      15.47      9.206       15.87       -83.19  419.2  196.6
   ff_3v0_125c            77.47    14.18  73.06  8.366      14.48      9.136       14.87       -75.80  419.7  224.8
   ff_3v6_m40c            81.72    25.60  73.12  9.205      15.56      9.284       15.90       -86.94  420.8  496.4
   ff_3v6_125c            77.82    14.26  73.20  8.447      14.56      9.205       14.91       -80.80  421.0  440.5
   ss_rbcs_cwcs_3v0_125c  77.73    11.78  80.32  6.948      11.99      7.936       12.30       -73.49  418.9  217.4
   ff_rwcs_cbcs_3v6_m40c  81.72    30.67  70.36  9.492      15.54      9.277       15.88       -86.94  420.8  496.4
   =====================  =======  =====  =====  =========  =========  ==========  ==========  ======  =====  ========

The ``[worst]`` table of ``sizing.toml`` names the corner that sets each
row's margin over its limit:

.. table:: The corner that sets each row's margin, from ``sizing.toml`` of cf6b15f

   ===============  =====================  ==========
   row              corner                 margin
   ===============  =====================  ==========
   dc_gain          ff_3v0_125c            7.466 dB
   ugf              ss_rbcs_cwcs_3v0_125c  1.779 MHz
   phase_margin     ff_rwcs_cbcs_3v6_m40c  10.36 deg
   slew_rise        ss_rbcs_cwcs_3v0_125c  1.948 V/us
   slew_fall        ss_3v6_125c            6.948 V/us
   hd3              ss_rbcs_cwcs_3v0_125c  13.49 dB
   iq               ff_3v6_125c            379.0 uA
   slew_rise_phase  ss_rbcs_cwcs_3v0_125c  2.936 V/us
   slew_fall_phase  ss_3v0_125c            7.291 V/us
   ===============  =====================  ==========

Our two corners set five of the nine rows. The slewing phase of the rising
edge reads 7.936 V/us at ss_3v0_125c as well, since the two corners differ
only in rppd. The least headroom is 87 mV, M5's at ss_3v0_m40c.

The fault margins come with the sizing (the ``[fault]`` tables of
``sizing.toml``). With the tail halved, the rising edge falls to 4.10 to
4.28 V/us at the five ss corners and the UGF to 6.44 to 6.67 MHz at the three
hot ones. The falling edge keeps 5.88 to 6.16 V/us, so the prediction
expects the slew_fall entry not to catch that fault. With C_C cut to a third
the phase margin at ff_3v0_m40c falls to 24.78 degrees.

In the CI run on a fresh clone of cf6b15f, sign-off's faults check caught 6
of its 7 entries. The halved tail left slew_fall at 5.007 V/us at
ss_rbcs_cwcs_3v0_125c, just above its 5 V/us limit, so that entry was not
caught. It stands in the pending list (``ota:faults:tail_halved_slew_fall``),
because we do not make the design weaker so that a fault can fail it. The
halved tail is still caught by the UGF, the rising edge and its slewing
phase. The benches document gives every catch (section Faults).

After extraction
~~~~~~~~~~~~~~~~

Every binding row keeps at least 10 % of its limit after extraction at all 11
corners in the CI run on a fresh clone of cf6b15f. The layout document
(section Rows after extraction) gives each row at its worst corner on the
schematic, predicted and after extraction. The tightest row is dc_gain with
77.23 dB at ff_3v0_125c, 10.3 % over its limit. Our two corners set the next
two, the UGF with 11.675 MHz at ss_rbcs_cwcs_3v0_125c (16.8 %) and the phase
margin with 70.65 degrees at ff_rwcs_cbcs_3v6_m40c (17.8 %). On the layout of
pass 2 these crossings had read 10.30 MHz and 63.47 degrees. The supply
current is 422.8 uA at ff_3v6_m40c. The stretch rows are met too, with an
offset of 2.01 mV (3 sigma of 40 samples at tt), 115.45 dB of PSRR at
ss_3v0_m40c and an area of 18618 um2.

The previous sizings
~~~~~~~~~~~~~~~~~~~~

The sizing of pass 2, committed in 91bdf64 and kept through 07b8293, is
below.
It met every row after extraction at the 9 corners, keeping at least 10 % of
each limit in the CI run on a fresh clone of 91bdf64. Its tightest row was
dc_gain with 77.52 dB at ff_3v0_125c, and the phase margin kept 69.44 degrees
at ff_3v0_m40c. At the two crossings it came closer to the limits (section
The passes).

.. table:: The sizing of 91bdf64, signed off at the 9 corners

   ======  ============  ========  =======  =======  ==============================
   device  model         W (um)    L (um)   fingers  role
   ======  ============  ========  =======  =======  ==============================
   M1, M2  sg13_hv_pmos  320       2        32       input pair
   M3, M4  sg13_hv_nmos  20        4        2        mirror load
   M5      sg13_hv_pmos  160       1        16       tail, I_T = 40 uA
   M6      sg13_hv_nmos  90        1        9        second stage
   M7      sg13_hv_pmos  1300      1        130      second-stage source, I6 = 325 uA
   M8      sg13_hv_pmos  40        1        4        bias diode on IBIAS
   R_Z     rppd          1         15.25    1        4 kOhm at typ
   C_C     cap_cmim      46.135    46.135   1        3.2 pF at typ
   ======  ============  ========  =======  =======  ==============================

The sizing of 6ff76b5 (pair 160/1 um, M6 37.5/0.5 um, I6 of 200 uA, C_C of
1.6 pF and R_Z of 5.5 kOhm, 231.5 uA) met every row after extraction but kept
only 2.36 dB of DC gain, 1.10 MHz of UGF and 6.33 dB of HD3 over the limits at
its worst corners (the CI run on a fresh clone of 6ff76b5). It had been
chosen on the schematic with margins of 2 dB, 0.5 MHz and 3 dB, and a
first search with a phase-margin target of 3 degrees had given a layout that
missed 60 degrees after extraction (58.79 degrees at ff_3v0_m40c, a local
sign-off run, never committed). Before that, the sizing of d8d9e53 had a
rising edge that stalled after M7's fast start (the analysis document,
section The slewing phase).

===================
Predicting a sizing
===================

``truslew predict`` takes a sizing (``design/ota/sizing.toml`` by default) and
predicts every binding row at every corner of ``signoff/ota.toml``, that is
the specification's rows and our own two slewing-phase rows at the
specification's 9 corners and our own two. The corners, limits and units all
come from that file and its include, and a binding row that the predictor
does not know is an error.

.. code-block:: console

   $ .venv/bin/truslew predict
   corner                           dc_gain              ugf     phase_margin ...
                                         dB              MHz              deg ...
   tt                                  80.2            18.94            84.13 ...

The command prints one line per corner and one column per binding row, then
the worst corner of every row with its margin to the limit, a table of the
inner figures of each corner and the margins of the planted faults. A value
that misses its limit is marked with ``*``. The sections below use the
hand-written first cut (``tests/cases/sizing_first_cut.toml``) as their
example, because the tests of the design review's findings run on it. The
review's own probes used sizings of their own, neither the first cut nor the
chosen sizing (Design review of the Miller OTA).

Without options the command predicts the schematic. With ``--parasitics
design/ota/parasitics.toml`` it predicts the extracted block. Each net's
wiring capacitance to ground and to the other nets is then stamped into the
nodal model beside the devices, the wiring of the R_Z and C_C branch is added
to R_Z, the pair's well is placed from ``tail`` to ground, the devices come
from the post-layout tables, and the slew model counts the wiring on ``tail``,
``n1``, OUT and IBIAS. ``--no-well`` leaves the well out, as sign-off's netlist
does. For the present sizing at tt, the wiring, the well and the
post-layout devices take the predicted phase margin from 84.13 to
80.18 degrees and move the UGF from 18.94 to 19.30 MHz (``truslew predict``
with and without ``--parasitics`` at cf6b15f).

A hand calculation checks the wiring's effect on the loop. On the first cut
at tt, 100 fF added to ground on ``n1`` lowers the predicted phase margin by
0.666 degrees. The stage's two poles with its nulling resistor, with the zero
held (Allen and Holberg), give 0.706 degrees, and a test holds the two within
10 %. The simpler second pole gm6 C_C / (C1 C2 + C_C (C1 + C2)) alone gives
0.570 degrees, because R_Z C1 puts a third pole near 150 MHz that the added
capacitance also moves.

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
   figure                           first cut    sizing of    sizing of
                                    at tt        6ff76b5, tt  6ff76b5,
                                                              ss_3v0_125c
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
and the off device's whole gate capacitance together. At tt it reads
2.80 pF for the first cut and 0.52 pF for the present sizing, or 0.81 pF with
the layout's wiring and the pair's well (``truslew predict`` at cf6b15f).

Screen and check in the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full model solves a line per edge and C_C at every corner, which would be
slow over the whole grid. The search screens with an upper bound of each
slewing phase instead, I_T/(C_C + C_g/4) for the rising edge and
1.25 I_T/C_C for the falling one, capped at M7's or M6's limit, where C_g is
the off device's gate capacitance at the operating point. The full model
only adds to the charge (the whole gate, the tail's junctions, ``n1``'s drift)
and the lag, so a candidate that misses its target on the bound would miss it
on the model too. The exception is IBIAS, which the falling OUT pulls down, so
that M5's current grows during the falling edge. That is why the rising bound
counts only a quarter of the gate, the falling one none of it, and why the
falling bound allows the tail current a quarter more (``SCREEN_DROOP`` in
``truslew.predict``). Without that allowance the present sizing's falling
phase comes up to 1.10 I_T/C_C at ff_3v0_m40c on the schematic and 1.05 with
the layout's parasitics (``truslew predict`` at cf6b15f). Earlier, with a
quarter of the gate on both edges, the sizing of 91bdf64 had come up to 8 %
above its bound at ff_3v0_m40c. A bound that read low would only drop a
candidate that the model might have passed, because every survivor gets the
full model before it is kept. The 20 to 80 % averages are not screened.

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
smaller pair, a smaller C_C, a larger R_Z and a little less supply current
(421.0 against 444.4 uA at the worst corner). The first cut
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
with the benches at all 11 corners. Both hold each difference to the tolerance
of its row below. A figure outside its tolerance is a miss named
``truslew:miss/predict-CORNER-FIGURE``, which is listed in the pending list
with both values. An unlisted miss fails the command, and with it CI.

.. table:: Tolerances of the second simulation

   ===========================================================  =========  ================
   row                                                          tolerance  with parasitics
   ===========================================================  =========  ================
   dc_gain                                                      1.5 dB     0.5 dB
   ugf                                                          10 %       2 %
   phase_margin                                                 5 deg      1 deg
   slew_rise, slew_fall, slew_rise_phase, slew_fall_phase       10 %       20 %
   hd3                                                          3 dB       3 dB
   iq                                                           10 %       1 %
   ===========================================================  =========  ================

The second column holds when the prediction adds the extracted layout's
parasitics (``--parasitics``), which is how CI runs ``truslew bench-check``.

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

.. table:: Open loop of the chosen sizing, from ``truslew predict-check`` in the CI run on a fresh clone of cf6b15f

   ============  ============  =========  =======  ==========  ======
   corner        figure        predicted  ngspice  difference  result
   ============  ============  =========  =======  ==========  ======
   tt            DC gain       80.20      80.21    -0.01 dB    pass
   tt            UGF           19.07      19.02    +0.23 %     pass
   tt            phase margin  84.63      84.38    +0.25 deg   pass
   ss_3v0_125c   DC gain       77.73      77.73    -0.00 dB    pass
   ss_3v0_125c   UGF           12.68      12.66    +0.21 %     pass
   ss_3v0_125c   phase margin  87.99      87.75    +0.24 deg   pass
   ff_3v0_m40c   DC gain       81.43      81.44    -0.01 dB    pass
   ff_3v0_m40c   UGF           25.35      25.29    +0.24 %     pass
   ff_3v0_m40c   phase margin  77.89      77.62    +0.27 deg   pass
   ============  ============  =========  =======  ==========  ======

The small-signal model agrees with ngspice to within 0.3 % on UGF and
0.3 degrees on phase margin.

Against the benches
~~~~~~~~~~~~~~~~~~~

``truslew bench-check`` runs in CI after sign-off. It reads the figures that
sign-off measured with the loop, slew, hd3 and supply benches
(``build/signoff/ota/spec/values.csv``, see the benches document) and holds
the prediction of every row against them at all 11 corners. Sign-off measures
only the extracted netlist, so CI runs ``truslew bench-check --netlist layout
--parasitics design/ota/parasitics.toml``, which predicts the extracted block
with the tighter tolerances. Sign-off's netlist has no well on ``tail``, so
this comparison leaves the pair's well out of the prediction as well.

Before the post-layout tables, the prediction with the wiring read the phase
margin of the sizing of 6ff76b5 1.5 to 2.1 degrees below the loop bench, and
without any parasitics it had read 3.2 to 3.5 degrees above (the CI run on a
fresh clone of 6ff76b5).

The table below is written by the same command with ``--out``, from the
figures of the CI run on a fresh clone of cf6b15f (copied to
``build/ci_cf6b15f/values.csv``), and its rows equal what the command printed
in that run. For the present sizing the DC gain reads 0.23 to 0.31 dB and the
phase margin 0.80 to 1.19 degrees above the benches. The phase margin lies
just outside its 1 degree at tt, ff_3v0_m40c and ff_3v6_m40c. The UGF reads
0.43 to 2.19 % high and lies just outside its 2 % at ss_3v0_m40c, ss_3v6_m40c
and ff_rwcs_cbcs_3v6_m40c. These six are listed misses
(``truslew:miss/predict-tt-phase_margin``,
``truslew:miss/predict-ss_3v0_m40c-ugf`` and their siblings). The wiring's
resistance, which the nodal model leaves out, is part of the UGF's error. On
the layout of 6ff76b5, shorting every wiring resistor of the extracted netlist
raised the open-loop UGF at tt by 0.4 % (a local run of the open-loop deck).
The rest of it, and the phase margin's error, are not found yet. With the
well, as the sizer predicts it, the phase margin at ff_rwcs_cbcs_3v6_m40c
reads 70.36 degrees, 0.29 degrees below the bench, so the row is held on the
cautious side where it binds.

.. include:: bench_check.rst

Slew against the bench
~~~~~~~~~~~~~~~~~~~~~~

With the layout's parasitics and without the well, the rising slewing phase
agrees with the slew bench after extraction within 1.2 % at every corner and
the falling one reads 4.3 to 6.6 % high. The rising average reads 12.9 % low
to 2.3 % high and the falling average 3.1 to 11.9 % high. All are inside the
20 % of the comparison with parasitics.

One sizing says little about a model, so ``make slew-study`` holds the slew
model against the slew bench on the schematic of 13 sizings. These are the
chosen sizing and the first cut at all 11 corners, 8 sizings drawn from the
grid of ``design/ota/choices.toml`` with seed 4, and three variants of the
chosen sizing at tt, ss_3v0_125c and ff_3v0_m40c: tail_halved (M5 halved),
cc_doubled and pair_long (the pair four times as long, now 4 um). Each figure
is held to its row's tolerance of 10 %, and every point outside it is a
listed miss named ``truslew:miss/slew-law-SIZING-CORNER-FIGURE``. The study
in the CI run on a fresh clone of cf6b15f wrote a ``doc/slew_study.csv``
equal to the committed one, whose header gives the medians below.

.. table:: The slew model against the slew bench on the schematic, from ``make slew-study`` in the CI run on a fresh clone of cf6b15f

   ===============  ============  ================================  ===================
   figure           median error  worst                             outside 10 %
   ===============  ============  ================================  ===================
   slew_rise        6.98 %        +37.82 % (drawn_8, ff_3v0_m40c)   13 of 55
   slew_fall        12.05 %       -37.92 % (drawn_8, ff_3v0_m40c)   38 of 55
   slew_rise_phase  2.35 %        +32.23 % (drawn_3, ff_3v0_m40c)   3 of 55
   slew_fall_phase  3.37 %        +41.47 % (drawn_8, ss_3v0_125c)   9 of 55
   ===============  ============  ================================  ===================

The chosen sizing's slewing phases read 1.3 to 3.9 % high at all 11 corners,
and its rising average agrees within 9.1 %. Its falling average reads 6.2 to
13.8 % high, outside 10 % at 8 of the 11 corners. The first cut shows the same
pattern, with its other figures within 9.4 % and its falling average 9.6 to
18.3 % high, outside 10 % at 10 corners. The variants agree within 10 % on
every figure but two. The falling average reads 17.7 to 18.6 % high with the
tail halved and 12.7 to 14.4 % high with C_C doubled, and the rising average
of pair_long reads 16.0 % low at ss_3v0_125c. With the tail halved the bench's
falling average sits just above 5 V/us (5.009 V/us at ss_3v0_125c), as it
does after extraction in sign-off's faults check (section The chosen sizing).

The drawn sizings show the rest:

- drawn_8's falling edge ends within 40 ns at tt and ff_3v0_m40c, at 19.6 and
  23.1 V/us, so the early dip carries it and both of the model's falling
  figures read 33 to 38 % low there. drawn_6's edge does the same at those two
  corners, and its falling phase reads 16 to 17 % low. The dip also makes the
  falling average of drawn_4 and drawn_6 read 16 to 25 % low.
- drawn_3's rising phase reads 27 to 32 % high, the falling phase of drawn_4
  16 to 30 % high, that of drawn_2 13 % high at ss_3v0_125c, and that of
  drawn_8 41 % high at ss_3v0_125c. Why is not found yet.
- The rising average misses on six of the drawn sizings at one corner or
  more, 11.1 to 37.8 % away and in both directions, and the falling average
  of drawn_1 and drawn_2 reads 10.8 to 12.8 % high at five points. Why is
  not found yet either.

Earlier runs of the study moved with the sizing. On 91bdf64 (a local run of
``benches/slew_study.py --jobs 4``) the pair_long of that sizing, 8 um long,
was the model's worst case, with its rising slewing phase 47 to 82 % low, and
the chosen sizing's falling average read 10.6 to 12.0 % low. On 6ff76b5 that
figure had read 11.7 to 12.8 % high.

The known gaps of the model are these:

- It leaves out the falling edge's early dip and the output's return after
  it. The bench's 20 to 80 % span begins inside that dip, so the bench's
  falling average can land on either side of the model, below it for the
  chosen sizing, the first cut and the variants, and above it for drawn_4,
  drawn_6 and drawn_8.
- The ramp delays, 8 ns rising and 2 ns falling, are fixed numbers set
  against the slew bench of the previous sizing (d8d9e53). They are not a
  model, and the study is what shows how they carry over to other sizings.
- The screen's quarter of the off gate on the rising edge and its quarter of
  droop on the falling one are observed fractions too (see Screen and check
  in the search). A bound that read low would cost candidates, not a wrong
  choice.

The search holds the slewing phases, where the model is good. For the chosen
sizing the averages keep 3.1 V/us or more over their limits after extraction
(section After extraction), well beyond the model's error on them. Every miss
of the study and of the bench check stands in the pending list with both
values.

HD3 against the bench
~~~~~~~~~~~~~~~~~~~~~

The HD3 prediction lies between 0.24 dB below and 1.05 dB above the hd3
bench after extraction (the bench check above), so it errs on the cautious
side at all but four corners, ff_3v0_125c, ff_3v6_m40c, ff_3v6_125c and
ff_rwcs_cbcs_3v6_m40c. At tt and at ss_rbcs_cwcs_3v0_125c, where HD3 sets its
margin, the two terms are these (the bench figures themselves are in the
benches document):

.. table:: HD3 at 100 kHz and 2 Vpp, predicted terms with the layout's parasitics at cf6b15f against the hd3 bench after extraction in the CI run on a fresh clone of cf6b15f

   =====================  ===========  ============  ==========  ==============
   corner                 pair         second stage  predicted   against bench
   =====================  ===========  ============  ==========  ==============
   tt                     -101.62 dBc  -82.65 dBc    -81.73 dBc  +0.75 dB
   ss_rbcs_cwcs_3v0_125c  -96.35 dBc   -74.14 dBc    -73.49 dBc  +0.30 dB
   =====================  ===========  ============  ==========  ==============

The M6 term sets HD3 at the specification's point, and the pair term lies 19
to 22 dB below it. The prediction takes E = 1 V at OUT, while the bench
reached 0.997 V at tt and 0.995 V at ss_rbcs_cwcs_3v0_125c after extraction
(``e_out_v`` of the hd3 bench in the same CI run), which lowers a term that
grows with the square of E by 0.05 and 0.08 dB.

The pair term grows with the cube of the frequency, so above 100 kHz it
catches up with the M6 term. ``tests/test_bench_hd3.py`` runs the hd3 bench at
tt at 500 and 700 kHz and holds the laws to it within 3 dB at the amplitude
that the bench reached. That amplitude falls short of 1 V there, because the
closed loop's bandwidth is only about a tenth of the UGF.

.. table:: The laws against the hd3 bench at tt on the schematic of the chosen sizing, from ``pytest -s`` (a local run on the tree of cf6b15f)

   =========  =======  ==========  ============  ==========  ==========  ==========
   tone       E        pair        second stage  summed      bench       result
   =========  =======  ==========  ============  ==========  ==========  ==========
   500 kHz    0.959 V  -62.26 dBc  -72.57 dBc    -59.95 dBc  -61.93 dBc  pair -0.33 dB, summed +1.98 dB
   700 kHz    0.922 V  -55.37 dBc  -72.30 dBc    -54.21 dBc  -55.33 dBc  pair -0.04 dB, summed +1.12 dB
   =========  =======  ==========  ============  ==========  ==========  ==========

The pair law alone lands within 0.4 dB of the bench at both tones, where it
leads the M6 term by 10.3 and 16.9 dB. The summed prediction adds the two
terms in magnitude and reads 1.98 and 1.12 dB above the bench. On the sizing
of 6ff76b5, whose two terms lay closer together at these tones, the sum read
5.79 and 3.69 dB above the bench, which showed that the two harmonics do not
add in phase, and both tones were listed misses. At 100 kHz, where the pair
term is 19 to 22 dB down, the sum and the M6 term alone differ by 0.6 to
0.9 dB.
