=================================
Design review of the Miller OTA
=================================

The OTA is a PMOS-input two-stage Miller amplifier on IHP SG13G2. The pair M1
and M2 works from the tail M5 into the NMOS mirror M3 and M4, the second stage
M6 runs against its source M7, M8 is the bias diode on IBIAS, and R_Z and C_C
compensate from n1 through nz to OUT. The review looked at this design before
any of it was built, for failures in ordinary operation, at the limits and in
mode changes, and in the budgets. Each case was worked with short ngspice
probes at schematic level, with the kit's models, ideal R_Z and C_C and
sizings of the review's own. Those sizings are neither the first cut
(``tests/cases/sizing_first_cut.toml``) nor the sizing chosen by
``truslew size`` (``design/ota/sizing.toml``), so the probes' figures are not
expected to match the repository's.

Findings
--------

The limits are those of the specification, binding at every corner after
extraction. Figures in the failing-case column come from the review's probes.

.. list-table::
   :header-rows: 1
   :widths: 16 8 22 22 32

   * - Finding
     - Severity
     - Failing case
     - Fix, or why none
     - Test or run that covers it
   * - `DR1`_, input polarity inverted
     - high
     - Follower at tt latched with OUT at 3.25 V and n1 at 0 V
     - M2 (n1 side) takes INP, M1 (diode side) takes INN
     - ``test_follower_offset_is_small``, the offset bench's follow check,
       and the refusal of an inverted loop by the predictor, the open-loop
       comparison and the loop bench
   * - `DR2`_, phase margin at ff, -40 C
     - high
     - 26 to 56 degrees, where the original rule predicted over 70
     - Model the missing loads, place a left-half-plane zero with R_Z
     - ``test_dr2_long_pair_misses_phase_margin_at_ff_cold``, the search's
       phase-margin target at every corner and the loop bench, held after
       extraction (70.65 degrees at ff_rwcs_cbcs_3v6_m40c in the CI run on
       a fresh clone of cf6b15f)
   * - `DR3`_, long pair against the slew law
     - high
     - Rising edge at 19.5 V/us against a law of 12.8 V/us, tail-halved fault
       not caught
     - Short pair, the tail's charge and the off gate in the slew model,
       halved-tail slew printed by the predictor
     - ``test_dr3_long_pair_slows_the_rising_edge_by_the_tail_ratio``, the
       tail-halved fault of sign-off and ``make slew-study``. Slew laws
       against the bench are listed misses
   * - `DR4`_, sizing faults on a generated file
     - high
     - First re-sizing makes ``patch`` reject the fault
     - Patch the sizing loader, build without the sizer
     - Sign-off's faults check on the schematic and ``tests/test_faults.py``
   * - `DR5`_, opened compensation node
     - high
     - Singular matrix, then -219 to -289 degrees read as +141 or +71
     - Large rshunt, margin from the unwrapped phase
     - The shared loop reader and the loop bench tested past -180 degrees, and the opened_nz fault caught by lvs and by the phase margin after extraction
   * - `DR6`_, gm/ID lookups at 125 C
     - medium
     - A 3 um sg13_hv_pmos tops out at gm/ID of 17.7 at ss, 125 C
     - Other corners at fixed ID/W, error outside the table
     - ``test_dr6_corners_are_evaluated_at_fixed_density``, the
       ``truslew.gmid`` tests and ``truslew tables-check``
   * - `DR7`_, DC gain budget
     - medium
     - 69.5 dB at ss_3v0_125c and 68.4 dB at ff_3v0_125c
     - Mirror 2 um long or more, short pair, 2 dB kept for extraction
     - ``test_dr7_mirror_length_sets_the_dc_gain`` (a listed miss at 5/1 um)
       and the loop bench, held after extraction (77.23 dB at ff_3v0_125c
       in the CI run on a fresh clone of cf6b15f)
   * - `DR8`_, HD3 from the second stage
     - medium
     - -82 dBc at tt and -76 dBc at ss, 125 C, against -100 to -108 dBc from
       the pair law
     - Second-stage term from M6, RF and RG stated in the bench
     - ``test_second_stage_sets_hd3_at_the_specification_point`` and
       ``truslew bench-check`` against the hd3 bench
   * - `DR9`_, input range during the slew step
     - medium
     - M5 left with 0.19 to 0.22 V at ss_3v0_m40c
     - Full input range with 50 mV of saturation margin in the search
     - ``test_dr9_m5_headroom_at_ss_cold_is_unmet``,
       ``test_headroom_just_past_50_mv_is_unmet`` and the slew bench
   * - `DR10`_, two names for one net
     - low
     - ``pbias`` was the IBIAS port itself
     - The net is IBIAS, the inner nets are n1, n2, tail and nz
     - ``test_ota_inner_nets`` and ``test_ota_labels_sit_on_their_metal``

.. _DR1:

DR1, input polarity inverted (high)
-----------------------------------

The design first put M1 on INP above the diode-connected M3, which makes INP
the inverting input. In the review's probe a follower at tt and 3.3 V latched
with OUT at 3.25 V and n1 at 0 V. A rise on M2's gate lowers its current, so
n1 falls and M6 lets OUT rise. M2, whose drain is n1, therefore takes INP and
M1 on the diode side takes INN, and with the inputs exchanged the same
follower settled at 1.64996 V for VCM = 1.65 V. The ``ota_pair`` and whole-OTA
netlists are wired this way, and the benches close their loops through INN.

Covered in part. ``tests/test_predict.py::test_follower_offset_is_small``
requires the predicted follower to settle OUT within 5 mV of VCM at every
corner, and the offset bench prints no figure unless OUT follows a 100 mV
step of the input (the benches document, section The offset bench). A loop
whose phase at its lowest frequency lies more than 20 degrees from 0 is
refused by the one loop reader that the predictor and the open-loop
comparison share
(``tests/test_predict.py::test_dr1_inverted_input_pair_is_refused`` with the
pair's gates exchanged, and
``tests/test_network.py::test_loop_far_from_0_degrees_at_low_frequency_is_refused``
and ``test_inverted_loop_is_refused`` on made-up loops).
The loop bench prints no figure for such a loop, so swapped inputs fail the
dc_gain, ugf and phase_margin rows
(``tests/test_bench_loop.py::test_inverted_inputs_print_no_figures``, and the
benches document, section The loop bench).

.. _DR2:

DR2, phase margin at ff, -40 C (high)
-------------------------------------

The original rule placed the second pole at gm6/CL and set R_Z = 1/gm6, which
predicted more than 70 degrees. It left out several loads. The node n1
carries Cgs6 and the drains of M2 and M4, a follower hangs the pair's gate on
OUT, and the pair's gate capacitance holds tail near AC ground, so the mirror
pole at n2 costs its whole phase instead of acting as a doublet. The review's
probes gave 26 degrees with a pair 3 um long and gm6 of 3.3 mS, 39 to
55 degrees with an 800/3 um pair and I6 of 300 to 500 uA whatever R_Z was, and
51 to 56 degrees with a 640/2 um pair and I6 up to 800 uA, which already
breaks the current limit. With these capacitances taken from the gm/ID tables, phase
margin checked at ff, -40 C with C_C at bcs, UGF checked at ss, 125 C with C_C
at wcs, and R_Z of 1 to 2 kOhm at its res corner placing a left-half-plane
zero near the UGF, the probes gave 60 to 69 degrees (pair 560/2 um, I6 of
300 uA) and 61.7 degrees (pair 640/2 um, I6 of 450 uA).

Covered in part.
``tests/test_predict.py::test_dr2_long_pair_misses_phase_margin_at_ff_cold``
gives the predictor the review's 800/3 um pair with I6 near 300 uA and
requires less than 60 degrees at ff_3v0_m40c. The first cut reads
58.1 degrees there in the predictor and 58.0 degrees in the loop-gain probe of
``truslew predict-check`` at commit c0bd498. ``truslew size`` keeps 6.5
degrees over the limit at every corner, ff_rwcs_cbcs_3v6_m40c included, where
the transistors are ff at 3.6 V and -40 C, rppd is at wcs and cap_cmim at bcs.
Its choice (a 160/1 um pair, I6 of 375 uA and R_Z of 4 kOhm) is predicted at
70.36 degrees there with its own parasitics (``sizing.toml`` of cf6b15f). The
loop bench meets the row after extraction at all 11 corners, where its worst
is 70.65 degrees at ff_rwcs_cbcs_3v6_m40c in the CI run on a fresh clone of
cf6b15f, and C_C cut to a third fails it (the benches document, sections
Figures after extraction and Faults). The proof study is not run yet.

.. _DR3:

DR3, long pair against the slew law (high)
------------------------------------------

With an 800/3 um pair in a well tied to tail, a 1 V input step pushes charge
through about 4 pF of gate-to-well capacitance into the mirror. In the
review's probe the rising edge reached 19.5 V/us where the law gave
12.8 V/us, and with M5 halved it still ran at 17 to 19.6 V/us at every
corner, so the tail-halved fault had nothing to catch on slew. The probes
also showed that a rising edge follows I_T/(C_C + C_tail) and not I_T/C_C
(8.0 against 12 V/us with 0.6 pF of well on tail). The pair is now kept
short, the slew model charges the tail node and the off device's gate from
the tail current, and the predictor prints the slew of each edge with I_T
halved at the ss corners. If the leanest design that passes still met slew
with the tail halved, that fault entry would be listed as a miss and the
design left alone.

Covered in part.
``tests/test_predict.py::test_dr3_long_pair_slows_the_rising_edge_by_the_tail_ratio``
gives the predictor the review's long pair at tt and requires a C_tail more
than twice that of the first cut, a rising slewing phase within 15 % of
I_T/(C_C + C_tail) and below 0.75 of the first cut's. The predicted slew with
the tail halved is given in the sizing document (sections The chosen sizing
and The first cut). Sign-off's faults check catches the halved tail on its
ugf, slew_rise and slew_rise_phase entries (the benches document, section
Faults). The falling edge keeps 5.007 V/us at ss_rbcs_cwcs_3v0_125c with the
tail halved in the CI run on a fresh clone of cf6b15f, so the slew_fall entry
is not caught. As planned above, it stands in the pending list and the design
is left alone. ``make slew-study`` holds the slew model against the slew
bench on 13 sizings, among them the chosen one with its pair four times as
long (4 um), and its misses are listed (the sizing document, section Slew
against the bench). The proof study's slew comparison is not run yet.

.. _DR4:

DR4, sizing faults on a generated file (high)
---------------------------------------------

A fault patch against ``design/ota/sizing.toml`` takes sizer output as its
context, so the first re-sizing makes ``patch`` reject it, which is a crash
and not a catch. A fault built with ``make`` could also have the sizer
overwrite the patched file, and one that builds nothing leaves the GDS with
the full M5. The tail-halved and C_C faults therefore patch the sizing loader
``truslew.sizing``, through which the netlist writer and the layout script
read ``sizing.toml``, and build with ``make netlist benches``, which never
runs the sizer.

Covered for both sizing faults. ``tests/faults/tail_halved.patch`` and
``tests/faults/cc_third.patch`` each say in their first line that they are
deliberate test bugs. ``tests/test_faults.py`` applies each to a copy of the
loader and requires M5 halved, fingers included, or C_C cut to a third, with
everything else equal. Sign-off simulates the netlists just built under
``build/ota``, which its rebuilt check holds equal to the committed ones, so a
planted fault reaches the benches. What the faults check caught is given in
the benches document (section Faults). The fault margins of ``truslew
predict`` are worked on a changed copy of the sizing in memory and are not
planted faults.

.. _DR5:

DR5, opened compensation node (high)
------------------------------------

When the wire from R_Z to n1 is left out, R_Z and C_C form an island with no
DC path, and ngspice stops on a singular matrix at nz. A shunt resistance
restores the operating point, but in the review's probe the open loop then
crossed 0 dB near 100 MHz at -219 to -289 degrees, which a wrapped phase
reads as a passing +141 or +71 degrees. Every deck therefore sets a large
rshunt (the benches document, section Shunt resistance), and phase margin is
taken from the unwrapped phase at the first 0 dB crossing.

Covered in part. The predictor and the open-loop comparison share one loop
reader, and it and the loop bench take the unwrapped phase.
``tests/test_network.py::test_loop_past_180_degrees_at_crossover_reads_negative``
gives the reader three poles that pass -180 degrees before 0 dB and requires
a negative margin, and
``tests/test_network.py::test_loop_past_minus_180_degrees_reads_negative``
gives it a loop that crosses 0 dB near -215 degrees and requires about
-35 degrees, where a wrapped phase would read +145.
``tests/test_bench_loop.py`` runs the loop bench around synthetic OTAs with
loops past -180 degrees and with several crossings (the benches document,
section Tests of the measurements). The fault itself is planted by
``tests/faults/opened_nz.patch``, which leaves the via stack under the low end
of R_Z out of the layout. Sign-off's faults check catches it twice, by lvs on
``ota`` and by the phase margin row after extraction.

.. _DR6:

DR6, gm/ID lookups at 125 C (medium)
------------------------------------

A 3 um long sg13_hv_pmos reaches a gm/ID of at most 17.7 at ss, 125 C in the
review's probe, so a pair chosen at gm/ID = 20 has no entry there to look up.
A device of fixed size and current keeps its current density, so every corner
is evaluated at the same ID/W, and a lookup outside the table is an error and
is not extrapolated.

Covered.
``tests/test_predict.py::test_dr6_corners_are_evaluated_at_fixed_density``
requires the predictor to hold M1 of the first cut within 2 % of one current
density at tt, ss_3v0_125c and ff_3v0_m40c, with gm/ID lowest at ss_3v0_125c
and highest at ff_3v0_m40c. The loader tests of ``tests/test_gmid.py`` refuse
a lookup one step past each edge of the swept range and a temperature or
finger width that was not swept, and require gm/ID to fall with temperature
at fixed density. ``truslew tables-check`` holds the tables against direct
operating points in CI, and our own tables give 17.79 for the review's device
(the gm/ID tables document, sections Second simulation and Using the tables).

.. _DR7:

DR7, DC gain budget (medium)
----------------------------

The second stage gives about 24 dB at 125 C rather than 25 to 30 dB, and the
pair's Early voltage is a few hundred volts, so the mirror sets the gain of
the first stage. The review's probes gave the DC gain below.

.. list-table:: DC gain in the review's probes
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

The 5/1 um mirror fails the 70 dB limit at both corners, and a 4 um pair added
no gain and took about 15,000 um2 of area. The mirror is now 2 um long or
more, the pair stays short, and the sizer keeps at least 2 dB for the loss in
extraction. A low-voltage cascode on the mirror is the next option if that is
not enough.

Covered in part.
``tests/test_predict.py::test_dr7_mirror_length_sets_the_dc_gain`` predicts
the DC gain at ss_3v0_125c with a 10/2 um and a 5/1 um mirror, keeping the
first cut's other devices. The 10/2 um case, which is the first cut, passes
with 76.33 dB. The 5/1 um case predicts 71.20 dB and ngspice gives 71.20 dB
for the netlist rendered from it, so it does not fall below 70 dB as the test
expects and stands as the listed miss ``truslew:miss/dr7-mirror-5-1``. The
review's 69.5 dB came from a sizing of its own. At ff_3v0_125c the same
mirror predicts 70.76 dB, 0.76 dB over the limit, where the sizer now keeps 7.3 dB. The first
cut reads 75.84 dB at its worst corner (ff_3v0_125c), and ngspice agreed
within 0.01 dB at the second simulation's three corners. The chosen sizing
has a 20/4 um mirror and 375 uA in the second stage, and keeps 7.23 dB over
the limit after extraction at ff_3v0_125c (the CI run on a fresh clone of
cf6b15f, and the layout document, section Rows after extraction), so the
cascode was not needed.

.. _DR8:

DR8, HD3 from the second stage (medium)
---------------------------------------

At the specification's point (100 kHz, 2 Vpp, RF of 90 kOhm and RG of
10 kOhm) the review's probes gave -82 dBc at tt and -76 dBc at ss, 125 C,
where the pair law predicted -100 to -108 dBc. A lighter load moved HD3 to
-90 dBc, which points at M6. At 500 kHz the probe gave -60.4 dBc, between the
square-law and weak-inversion forms of the pair law (-57 and -66 dBc). The
predictor now adds a second-stage term taken from M6's transfer curve, and
the hd3 bench states RF and RG.

Covered in part.
``tests/test_predict.py::test_second_stage_sets_hd3_at_the_specification_point``
requires the M6 term of the predicted HD3 to exceed the pair's term at tt,
ss_3v0_m40c and ss_3v0_125c. The two terms of the first cut and of the chosen
sizing, and the chosen sizing against the hd3 bench at 100, 500 and 700 kHz,
are given in the sizing document (sections HD3 and HD3 against the bench).
The summed law reads high at 500 and 700 kHz, where the pair term catches up,
by 1.98 and 1.12 dB for the present sizing (a local run of ``pytest -s`` on
the tree of cf6b15f), inside the test's 3 dB. After extraction the hd3 row
reads -73.79 dBc at its worst corner, ss_rbcs_cwcs_3v0_125c, in the CI run on
a fresh clone of cf6b15f. The proof study is still to come.

.. _DR9:

DR9, input range during the slew step (medium)
----------------------------------------------

At ss_3v0_m40c the top of the 1 V step (VCM + 0.5 V) leaves M5 only 0.19 to
0.22 V in the review's probe. The sizer must therefore meet the input range
from VCM - 0.5 V to VCM + 0.5 V at all corners, with each device at least
50 mV beyond its saturation voltage.

Covered in part. The predictor checks that bound for every device but the
diodes M3 and M8 over the follower's input range, and for M6 and M7 over
2 Vpp at OUT (the sizing document, section Headroom).
``tests/test_predict.py::test_headroom_just_past_50_mv_is_unmet`` holds the
bound at 49.9 and 50.1 mV, and ``test_dr9_m5_headroom_at_ss_cold_is_unmet``
requires the first cut to miss it at ss_3v0_m40c. At tt the first cut leaves
M5 295 mV, which ``test_dr9_m5_headroom_is_met_at_tt`` holds above the bound.
``truslew size`` refuses any candidate that misses the bound, and the worst
headroom of the first cut and of the chosen sizing is given in the sizing
document. On the schematic the slew bench meets both slew rows at every
corner, ss_3v0_m40c included.

.. _DR10:

DR10, two names for one net (low)
---------------------------------

The design labelled a net ``pbias`` that is the IBIAS port itself. The net is
now called IBIAS, and the inner nets are n1, n2, tail and nz.

Covered for the netlists. ``tests/test_render.py::test_ota_inner_nets``
requires the whole-OTA netlist to hold exactly the inner nets n1, n2, tail
and nz besides its ports INP, INN, OUT, IBIAS, VDD and VSS. The ``ota_pair``
and ``ota_mirror`` netlists use the same names for the nets they have, as the
ports N1, N2 and TAIL (SPICE does not tell case apart), and neither has a
separate bias net. The top cell of the layout labels n1, n2, tail and nz on
metal, and ``tests/test_layout.py::test_ota_labels_sit_on_their_metal`` holds
every label of the top cell to a shape of its own layer.

Not reached by the review
-------------------------

The review timed single benches, which took 1 to 3 s each, with a 361-point
sweep in 1.1 s. It did not time KLayout DRC and LVS, Magic RC extraction or
the fault entries that rebuild the layout. Those now run in every sign-off,
and the CI timings stand in the README. The PSRR and offset benches, the proof study's
off-target sizings, the hand-over views and our rule scripts were outside
the review.
