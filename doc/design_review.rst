=================================
Design review of the Miller OTA
=================================

The design review examined the plan for Truslew's PMOS-input two-stage Miller
OTA on IHP SG13G2, as the architecture describes it, before any of it was
built. Three reviewers each looked for one kind of failure (ordinary
operation, limits and mode changes, budgets) and worked each case with short
ngspice probes at schematic level, using the kit models, ideal R_Z and C_C and
sizings picked inside the plan's ranges.

Each of the ten findings came with a failing case, and the plan was corrected
before any issue was filed. No requirement was relaxed to make a finding go
away. The figures marked as the review's probes are results of its
schematic-level probes, on sizings picked by the reviewers. The repository's
own figures come from ``truslew predict`` and its second simulation on the
first-cut sizing, which is not a sizing the review probed, so the two sets are
not expected to agree.

What the repository holds today
-------------------------------

The sizing is a first cut in ``design/ota/sizing.toml``, written by hand ahead
of the sizer. All its consumers read it through the one loader
``truslew.sizing``, which also checks each finger width and L against the
valid range given in the header of the kit's model file (fingers of 0.3 to
10 um, L from 0.45 um for sg13_hv_nmos or 0.4 um for sg13_hv_pmos up to
10 um).

The device and passive models are built from ngspice runs:

- gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at the five process corners,
  swept at finger widths of 2.5, 5 and 10 um, with their loader
  ``truslew.gmid`` and the check ``truslew tables-check`` (the gm/ID tables
  document, :doc:`tables`).
- Values of R_Z (rppd) and C_C (cap_cmim) at each res and cap corner and
  temperature, measured and fitted by ``truslew.passives`` (:doc:`passives`).

``truslew.render`` writes schematic netlists of ``ota_pair``, ``ota_mirror``
and the whole OTA (``ota``), with one instance per finger. Sign-off checks
that the committed copies in ``design/ota`` equal the ones just built.

``truslew predict`` solves the follower's operating point at VCM from the
tables at each corner of the specification and linearises each device
there. From a nodal model of the whole OTA it predicts each binding row
(dc_gain, ugf, phase_margin, slew_rise, slew_fall, hd3 and iq) and the least
headroom of any device, and it prints the fault margins with the tail halved
at the ss corners and with C_C cut to a third at ff_3v0_m40c. How a
prediction is made is described in the sizing document (:doc:`sizing`).
``truslew predict-check`` is its second simulation. It runs the whole-OTA
netlist in ngspice at tt, ss_3v0_125c and ff_3v0_m40c with testbenches of its
own (an open loop, a loop-gain probe in unity feedback, a slew step and the
supply current) and compares all rows except hd3 with the prediction. Those testbenches belong to the second simulation and are not
sign-off's benches.

The layout of ``ota_pair`` places the 112 fingers of M1 and M2, each 10 um
wide, in four common-centroid rows with end dummies, in 6202 um2 (106.0 by
58.5 um). ``ota_mirror`` places the four fingers of M3 and M4 in one row, in
336 um2. In the CI run of
``.ci/run`` on a fresh clone of commit 84ffc00, sign-off passed drc, lvs, pex
and rebuilt on both cells.

There is no sizer search (``truslew size``) yet, and there are no sign-off
benches (loop, slew, hd3, supply, psrr, offset), no whole-OTA layout, no
faults and no proof study. The first cut misses three limits in prediction
(9.57 MHz of UGF at ss_3v0_125c, 58.1 degrees of phase margin at ff_3v0_m40c
and 41 mV of M5 headroom at ss_3v0_m40c). The last column of the table below
names what covers each finding today and what is still to come.

Findings
--------

Severity follows the design review. The limits that the findings refer to
are those of the specification, which are binding at every corner after
extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 8 18 22 22 24

   * - ID
     - Severity
     - Finding
     - Failing case (review's probe)
     - Fix
     - Covered by
   * - `DR1`_
     - high
     - Input polarity inverted
     - Follower at tt latched with OUT at 3.25 V and n1 at 0 V
     - M2 (n1 side) takes INP, M1 (diode side) takes INN
     - ``test_follower_settles_at_vcm`` in ngspice, and the refusal of an
       inverted pair or loop in the predictor and the second simulation.
       Loop bench to come
   * - `DR2`_
     - high
     - Phase margin at ff, -40 C short of 60 degrees
     - 26 to 56 degrees, where the plan's rule predicted over 70
     - Model the missing loads, place a left-half-plane zero with R_Z of 1 to
       2 kOhm
     - ``test_dr2_long_pair_misses_phase_margin_at_ff_cold`` in the
       predictor. Sizer, phase_margin row and proof study to come
   * - `DR3`_
     - high
     - Long pair breaks the slew law and hides the tail-halved fault
     - Rising edge at 19.5 V/us against a law of 12.8 V/us
     - Short pair, C_tail in the rising-edge law, halved-tail slew printed
       by the predictor
     - ``test_dr3_long_pair_slows_the_rising_edge_by_the_tail_ratio``, and
       the tail-halved slew printed by ``truslew predict``. Slew misses of
       the second simulation listed. Slew bench, fault and proof study to
       come
   * - `DR4`_
     - high
     - Sizing faults patched a generated file
     - First re-sizing makes ``patch`` reject the fault
     - Patch the sizing loader, build with ``make netlist layout``
     - Loader in place, no fault planted. Not covered yet (faults check)
   * - `DR5`_
     - high
     - Opened compensation node crashes the run, wrapped phase passes it
     - Singular matrix, then -219 to -289 degrees read as +141 or +71
     - Large rshunt, margin from the unwrapped phase
     - Loop readers of the predictor and the second simulation tested past
       -180 degrees. rshunt and fault entries to come
   * - `DR6`_
     - medium
     - gm/ID lookups fail at 125 C
     - A 3 um sg13_hv_pmos tops out at gm/ID of 17.7 at ss, 125 C
     - Look up other corners at fixed ID/W, error outside the table
     - ``test_dr6_corners_are_evaluated_at_fixed_density``, the
       ``truslew.gmid`` tests and ``truslew tables-check``
   * - `DR7`_
     - medium
     - DC gain budget too optimistic
     - 69.5 dB at ss_3v0_125c and 68.4 dB at ff_3v0_125c
     - Mirror 2 um long or more, short pair, 2 dB kept for extraction
     - ``test_dr7_mirror_length_sets_the_dc_gain``, which passes at 10/2 um
       and is a listed miss at 5/1 um (71.20 dB). dc_gain row and proof
       study to come
   * - `DR8`_
     - medium
     - Second stage, not the pair, sets HD3
     - -82 dBc at tt and -76 dBc at ss, 125 C, against -100 to -108 dBc
       from the pair law
     - Add a second-stage term from M6, state RF and RG in the bench
     - ``test_second_stage_sets_hd3_at_the_specification_point``, in
       prediction only. hd3 bench and proof study to come
   * - `DR9`_
     - medium
     - Slew step reaches the edge of the input range
     - M5 left with 0.19 to 0.22 V at ss_3v0_m40c
     - Sizer requires the full input range with 50 mV of saturation margin
     - ``test_dr9_m5_headroom_at_ss_cold_is_unmet`` and
       ``test_headroom_just_past_50_mv_is_unmet``. Unmet by the first cut
       (41 mV). Sizer and slew rows to come
   * - `DR10`_
     - low
     - Two names for one net
     - ``pbias`` was the IBIAS port itself
     - The net is IBIAS, inner nets are n1, n2, tail and nz
     - ``test_ota_inner_nets`` on the whole-OTA netlist. nz in layout comes
       with the whole-OTA layout

.. _DR1:

DR1, input polarity inverted (high)
-----------------------------------

The plan put M1 on INP with the diode-connected M3 beneath it, which makes
INP the inverting input. In the review's probe a follower at tt and 3.3 V
latched with OUT at 3.25 V and n1 at 0 V. With the inputs exchanged the same
follower settled at 1.64996 V for VCM = 1.65 V. All three reviewers ran into
this one.

The fix follows the signal. A rise on M2's gate lowers its current, so n1
falls and M6 lets OUT rise. M2, whose drain is n1, therefore takes INP, and
M1 on the diode side takes INN. The benches close their loops through INN.

The ``ota_pair`` and whole-OTA netlists wire it this way (M2 with its gate
on INP and its drain on n1, M1 with its gate on INN and its drain on n2).

Covered in part. ``tests/test_crosscheck.py::test_follower_settles_at_vcm``
runs the committed whole-OTA netlist in ngspice as a follower at tt and
requires OUT within 5 mV of VCM = 1.65 V. In the predictor,
``tests/test_predict.py::test_dr1_inverted_input_pair_is_refused`` exchanges
the gates of the pair and expects the prediction to be refused, because the
loop's phase at 1 Hz is then more than 20 degrees from 0. The same refusal is
held on made-up loops by ``test_inverted_loop_is_refused`` in
``tests/test_predict.py`` and by
``tests/test_crosscheck.py::test_loop_far_from_0_degrees_at_low_frequency_is_refused``
for the second simulation. The loop bench of sign-off, which closes its loop
through INN, does not exist yet.

.. _DR2:

DR2, phase margin at ff, -40 C (high)
-------------------------------------

The plan placed the second pole at gm6/CL and set R_Z = 1/gm6, which
predicted more than 70 degrees. The review's probes gave far less:

- 26 degrees with a pair 3 um long and gm6 of 3.3 mS,
- 39 to 55 degrees with an 800/3 um pair and I6 of 300 to 500 uA, whatever
  R_Z was,
- 51 to 56 degrees with a 640/2 um pair and I6 up to 800 uA, which already
  breaks the current limit.

The rule had left out several loads. The node n1 carries Cgs6 and the drains
of M2 and M4, a follower hangs the pair's gate on OUT, and the pair's gate
capacitance holds tail near AC ground, so the mirror pole at n2 costs its
whole phase instead of acting as a doublet.

In the fix the sizer takes those capacitances from the gm/ID tables. It
checks phase margin at ff, -40 C with C_C at bcs, checks UGF at ss, 125 C
with C_C at wcs, and uses R_Z of 1 to 2 kOhm at its res corner to place a
left-half-plane zero near the UGF. With that, the review's probes gave 60 to
69 degrees (pair 560/2 um, I6 of 300 uA) and 61.7 degrees (pair 640/2 um, I6
of 450 uA). The limit is at least 60 degrees.

Covered in part.
``tests/test_predict.py::test_dr2_long_pair_misses_phase_margin_at_ff_cold``
gives the predictor the review's 800/3 um pair with I6 near 300 uA and
requires a phase margin below 60 degrees at ff_3v0_m40c.

For the first cut the predictor gives 58.1 degrees at ff_3v0_m40c in unity
feedback, short of the limit, and the second simulation's loop-gain probe
gives 58.0 degrees in ngspice. With M1's gate on an AC ground instead of on
OUT, the open loop gives 60.7 degrees predicted and 60.6 degrees in ngspice. The sizer (``truslew size``), the phase_margin row of
the loop bench on the whole OTA and the proof study, which sets the predicted
margin against the simulated one at ff_3v0_m40c, are still to come.

.. _DR3:

DR3, long pair against the slew law (high)
------------------------------------------

With an 800/3 um pair in a well tied to tail, a 1 V input step pushes charge
through about 4 pF of gate-to-well capacitance into the mirror. In the
review's probe the rising edge reached 19.5 V/us where the law gave
12.8 V/us. With M5 halved it still ran at 17 to 19.6 V/us at every corner, so
the slew entry of the tail-halved fault had nothing to catch. The probes also
showed that a rising edge follows I_T/(C_C + C_tail) and not I_T/C_C
(8.0 against 12 V/us with 0.6 pF of well on tail).

The pair is now kept short (1 to 2 um, where its gds does not matter), the
rising-edge law carries C_tail, and the slew of each edge is printed with I_T
halved at the ss corners. If the leanest design that passes still meets slew
with the tail halved, that fault entry is listed as a miss and the design is
left alone. The slew limit is at least 5 V/us on each edge.

Covered in part.
``tests/test_predict.py::test_dr3_long_pair_slows_the_rising_edge_by_the_tail_ratio``
gives the predictor the review's long pair at tt. It requires C_tail above
1 pF and a rising edge of I_T/(C_C + C_tail), below 0.6 of I_T/C_C.

``truslew predict`` prints the slew of each edge with the tail halved at the
four ss corners in its fault table. For the first cut these are 2.77 to
2.87 V/us on the rising edge and 4.85 to 4.88 V/us on the falling edge, all
below the limit, and the predictor therefore expects the fault to be caught.

The second simulation does not agree with the slew laws yet. At its three
corners the prediction is 19.7 to 25.6 % below ngspice on the rising edge and
11.5 to 18.4 % above it on the falling edge. These six rows are listed misses
(``truslew:miss/predict-*-slew_*``). On the rising edge the step pushes
charge through M2's gate-to-tail capacitance, the effect that the review
found (the sizing document, section Second simulation). The slew bench with its slew_rise and slew_fall
rows, the tail-halved fault entries and the proof study's slew comparison are
still to come.

.. _DR4:

DR4, sizing faults on a generated file (high)
---------------------------------------------

A fault patch against ``design/ota/sizing.toml`` takes sizer output as its
context, so the first re-sizing makes ``patch`` reject it. That is a crash
and not a catch. If the fault builds with ``make``, the sizer may overwrite
the patched file, and if it builds nothing the GDS keeps the full M5.

The tail-halved and C_C faults therefore patch the loader through which the
netlist writer and the layout script read ``sizing.toml``, and they build
with ``make netlist layout``, which does not run the sizer again.

That loader exists today as ``truslew.sizing``, and ``truslew.render`` and
``truslew predict`` read the sizing only through it.

Not covered yet, because no fault is planted. The fault margins of ``truslew
predict`` are computed on a changed copy of the sizing in memory and are not
planted faults. The finding will be covered by sign-off's faults check on
both sizing fault entries.

.. _DR5:

DR5, opened compensation node (high)
------------------------------------

When the wire from R_Z to n1 is left out, R_Z and C_C form an island with no
DC path, and ngspice stops on a singular matrix at the node between them. A
shunt resistance restores the operating point, but in the review's probe the
open loop then crossed 0 dB near 100 MHz at -219 to -289 degrees. A wrapped
phase reads those as +141 or +71 degrees, which is a passing margin.

The fix sets a large rshunt in ``[spice]``, once it is shown to move no
nominal figure, and takes phase margin from the unwrapped phase at the first
0 dB crossing.

Covered in part for the reading of the margin. Both loop readers take the
margin from the unwrapped phase at the first 0 dB crossing.
``tests/test_predict.py::test_loop_past_180_degrees_at_crossover_reads_negative``
gives the predictor's reader three poles that take the phase past -180
degrees before 0 dB and requires a negative margin.
``tests/test_crosscheck.py::test_loop_past_minus_180_degrees_reads_negative``
gives the second simulation's reader a loop that crosses 0 dB near -215
degrees and requires about -35 degrees, where a wrapped phase would read
+145.

No rshunt is set yet, and the lvs and phase_margin entries of the
compensation-node fault are still to come.

.. _DR6:

DR6, gm/ID lookups at 125 C (medium)
------------------------------------

A 3 um long sg13_hv_pmos reaches a gm/ID of at most 17.7 at ss, 125 C in the
review's probe, so a pair chosen at gm/ID = 20 has no entry there to look up.

A device of fixed size and current keeps its current density, so it is
evaluated at every corner at the same ID/W. A lookup outside the table is
an error and is not extrapolated.

Covered.
``tests/test_predict.py::test_dr6_corners_are_evaluated_at_fixed_density``
requires the predictor to hold M1 of the first cut within 2 % of one current
density at tt, ss_3v0_125c and ff_3v0_m40c, with gm/ID lowest at ss_3v0_125c
and highest at ff_3v0_m40c. In the loader tests of ``tests/test_gmid.py`` a
lookup one step past each edge of the swept range fails, a temperature or
finger width that was not swept is refused, and gm/ID falls with temperature
at fixed density. ``truslew tables-check`` in CI holds the tables against
direct operating points at eight cases per device, including points between
grid lines (the gm/ID tables document, section Second simulation). Our own
tables give a largest gm/ID of 17.79 for a 10 um finger of sg13_hv_pmos, 3 um
long, at ss, 125 C (the gm/ID tables document, section Using the tables).

.. _DR7:

DR7, DC gain budget (medium)
----------------------------

The second stage gives about 24 dB at 125 C rather than 25 to 30 dB, and the
pair's Early voltage is a few hundred volts, so the mirror sets the gain of
the first stage. In the review's probes the DC gain was:

.. list-table::
   :header-rows: 1

   * - Mirror
     - ss_3v0_125c
     - ff_3v0_125c
   * - 5/1 um
     - 69.5 dB
     - 68.4 dB
   * - 10/2 um
     - 74.9 dB
     - 73.8 dB

The limit is at least 70 dB, so the 5/1 um mirror fails at both corners. A
4 um pair added no gain and took about 15,000 um2 of area.

The mirror is now 2 um long or more, the pair stays short, and the sizer
keeps at least 2 dB of margin for the loss in extraction. If that is not
enough, the sizer's next option is a low-voltage cascode on the mirror.

Covered in part.
``tests/test_predict.py::test_dr7_mirror_length_sets_the_dc_gain`` predicts
the DC gain at ss_3v0_125c with a 10/2 um mirror and with a 5/1 um mirror,
keeping the first cut's other devices. The 10/2 um case, which is the first
cut, passes with 76.33 dB. The 5/1 um case predicts 71.20 dB, and ngspice
gives 71.20 dB for the netlist rendered from that sizing. It does not fall
below 70 dB as the test expects, and it stands as the listed miss
``truslew:miss/dr7-mirror-5-1``. The review's 69.5 dB came from another
sizing. At ff_3v0_125c the same 5/1 um mirror predicts 70.76 dB, less than
the 2 dB above the limit that the sizer keeps for extraction.

For the first cut the predictor gives 75.84 dB at its worst corner
(ff_3v0_125c), and the second simulation agrees within 0.01 dB at its three
corners. The dc_gain row of the loop bench and the proof study's gain
comparison at ss_3v0_125c are still to come.

.. _DR8:

DR8, HD3 from the second stage (medium)
---------------------------------------

At the specification's point (100 kHz, 2 Vpp, RF of 90 kOhm and RG of
10 kOhm) the review's probes gave -82 dBc at tt and -76 dBc at ss, 125 C,
where the pair law predicted -100 to -108 dBc. A lighter load moved HD3 to
-90 dBc, which points at M6. At 500 kHz the probe gave -60.4 dBc, between the
square-law and weak-inversion forms of the pair law (-57 and -66 dBc).

Truslew adds a second-stage term taken from M6's transfer curve, and the hd3
bench states RF and RG. The proof study compares the summed prediction with
ngspice at the specification's point and the pair law on its own near
500 kHz.

Covered in part, in prediction only.
``tests/test_predict.py::test_second_stage_sets_hd3_at_the_specification_point``
requires the M6 term of the predicted HD3 to exceed the pair's term at tt,
ss_3v0_m40c and ss_3v0_125c. For the first cut the predictor gives
-95.5 dBc from the pair and -82.2 dBc from M6 at tt (-80.5 dBc together),
and -90.2 and -72.8 dBc at ss_3v0_125c (-71.7 dBc together). The second
simulation does not compare HD3, and the hd3 bench and the proof study are
still to come.

.. _DR9:

DR9, input range during the slew step (medium)
----------------------------------------------

At ss_3v0_m40c the top of the 1 V step (VCM + 0.5 V) leaves M5 only 0.19 to
0.22 V in the review's probe.

The sizer must meet the input range from VCM - 0.5 V to VCM + 0.5 V at all
corners, with each device at least 50 mV beyond its saturation voltage.

Covered in part. The predictor checks that bound over the follower's input
range for all devices but the diodes M3 and M8, and for M6 and M7 over 2 Vpp
at OUT. ``tests/test_predict.py::test_headroom_just_past_50_mv_is_unmet``
holds the bound at 49.9 and 50.1 mV, and
``test_dr9_m5_headroom_at_ss_cold_is_unmet`` requires the first cut to miss
it at ss_3v0_m40c. The first cut leaves M5 41 mV beyond its saturation
voltage there, which ``truslew predict`` marks unmet. At tt it leaves 295 mV,
and ``test_dr9_m5_headroom_is_met_at_tt`` holds that above the bound. The
sizer's search and the slew rows at ss_3v0_m40c are still to come.

.. _DR10:

DR10, two names for one net (low)
---------------------------------

The plan labelled a net ``pbias`` that is the IBIAS port itself. The net is
now called IBIAS, and the inner labels are n1, n2, tail and nz.

Covered for the netlists. ``tests/test_render.py::test_ota_inner_nets``
requires the whole-OTA netlist to hold exactly the inner nets n1, n2, tail
and nz besides its ports INP, INN, OUT, IBIAS, VDD and VSS. The ``ota_pair``
and ``ota_mirror`` netlists follow the same names for the nets they have.
Their ports are N1, N2 and TAIL (SPICE does not tell case apart), and neither
has a separate bias net. The node nz in layout comes with the whole-OTA
layout.

Not reached by the review
-------------------------

The reviewers timed single benches, which took 1 to 3 s each with a
361-point sweep in 1.1 s. They did not time KLayout DRC and LVS, Magic RC
extraction or the fault entries that rebuild the layout, so whether sign-off
fits its 30-minute slot is still open. The PSRR and offset benches, the proof
study's off-target sizings, the hand-over views and our rule scripts were
outside what the review checked.
