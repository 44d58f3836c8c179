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
away. The figures quoted below are results of the review's schematic-level
probes. Nothing in this repository has reproduced those figures yet, so they
should be read as the review's numbers until the benches named in the last
column exist.

What the repository holds today
-------------------------------

The sizing is a first cut in ``design/ota/sizing.toml``, written ahead of the
sizer, and its consumers read it through the one loader ``truslew.sizing``.
The netlist writer ``truslew.render`` produces schematic netlists of two
cells, ``ota_pair`` and ``ota_mirror``. The layouts of those two cells pass
DRC, LVS and extraction under ``signoff`` in CI.

There is no sizer yet, and there are no gm/ID tables, no benches (loop, slew,
hd3, supply, psrr, offset), no whole-OTA netlist or layout, no faults, no
proof study and no equations module. Most rows are therefore not covered yet,
and the last column names the later part of the architecture that will cover
each of them.

Findings
--------

Severity follows the design review. The limits that the findings refer to
come from the architecture, section Sign-off, and are binding at all corners
after extraction.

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
     - Partly met by the ``ota_pair`` netlist. Follower test and loop check
       not covered yet
   * - `DR2`_
     - high
     - Phase margin at ff, -40 C short of 60 degrees
     - 26 to 56 degrees, where the plan's rule predicted over 70
     - Model the missing loads, place a left-half-plane zero with R_Z of 1 to
       2 kOhm
     - Not covered yet (sizer, phase_margin row, proof study)
   * - `DR3`_
     - high
     - Long pair breaks the slew law and hides the tail-halved fault
     - Rising edge at 19.5 V/us against a law of 12.8 V/us
     - Short pair, C_tail in the rising-edge law, halved-tail slew printed
       by the sizer
     - Not covered yet (slew bench, tail-halved fault, proof study)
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
     - Not covered yet (loop bench and its tests, fault entries)
   * - `DR6`_
     - medium
     - gm/ID lookups fail at 125 C
     - A 3 um sg13_hv_pmos tops out at gm/ID of 17.7 at ss, 125 C
     - Look up other corners at fixed ID/W, error outside the table
     - ``truslew.gmid`` tests (lookups just past each edge fail) and ``truslew tables-check``
   * - `DR7`_
     - medium
     - DC gain budget too optimistic
     - 69.5 dB at ss_3v0_125c and 68.4 dB at ff_3v0_125c
     - Mirror 2 um long or more, short pair, 2 dB kept for extraction
     - Not covered yet (dc_gain row, proof study)
   * - `DR8`_
     - medium
     - Second stage, not the pair, sets HD3
     - -82 dBc at tt and -76 dBc at ss, 125 C, against -100 to -108 dBc
       from the pair law
     - Add a second-stage term from M6, state RF and RG in the bench
     - Not covered yet (hd3 bench, proof study)
   * - `DR9`_
     - medium
     - Slew step reaches the edge of the input range
     - M5 left with 0.19 to 0.22 V at ss_3v0_m40c
     - Sizer requires the full input range with 50 mV of saturation margin
     - Not covered yet (sizer's input-range check, slew rows)
   * - `DR10`_
     - low
     - Two names for one net
     - ``pbias`` was the IBIAS port itself
     - The net is IBIAS, inner nets are n1, n2, tail and nz
     - Met in ``ota_pair`` and ``ota_mirror`` for their nets. nz comes with
       the whole OTA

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

The ``ota_pair`` netlist already wires it this way (M2 with its gate on INP
and its drain on N1, M1 with its gate on INN and its drain on N2), so the
netlist polarity is partly met today. The rest is not covered yet. The unit
test that runs the rendered netlist as a follower at tt comes with the
whole-OTA netlist, and the check that refuses a loop whose phase at 1 Hz is
not near 0 degrees comes with the loop bench and its tests.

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

Not covered yet. It will be covered by the sizer (``truslew size``), by the
phase_margin row once the loop bench runs on the whole OTA, and by the proof
study, which sets the predicted margin against the simulated one at
ff_3v0_m40c.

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
rising-edge law carries C_tail, and the sizer prints the slew of each edge
with I_T halved at the ss corners. If the leanest design that passes still
meets slew with the tail halved, that fault entry is listed as a miss and the
design is left alone. The slew limit is at least 5 V/us on each edge.

Not covered yet. It will be covered by the slew bench and its slew_rise and
slew_fall rows, by the tail-halved fault entries and by the proof study's
slew comparison.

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

That loader exists today as ``truslew.sizing``, and ``truslew.render`` reads
the sizing only through it. No fault is planted yet, so the finding is not
covered yet. It will be covered by signoff's faults check on both sizing
fault entries.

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

Not covered yet. It will be covered by the loop bench's tests, which include
a loop past -180 degrees at crossover, and by the lvs and phase_margin
entries of the compensation-node fault.

.. _DR6:

DR6, gm/ID lookups at 125 C (medium)
------------------------------------

A 3 um long sg13_hv_pmos reaches a gm/ID of at most 17.7 at ss, 125 C in the
review's probe, so a pair chosen at gm/ID = 20 has no entry there to look up.

A device of fixed size and current keeps its current density, so the sizer
evaluates it at every corner at the same ID/W. A lookup outside the table is
an error and is not extrapolated.

Covered by the tests of the loader ``truslew.gmid``, where a lookup one step
past each edge of the swept range fails and a density lookup moves gm/ID with
temperature the right way, and by ``truslew tables-check`` in CI, which holds
the table against a direct operating point at one point per device. Our own
tables give a largest gm/ID of 17.79 for a 3 um sg13_hv_pmos at ss, 125 C
(the gm/ID tables document, section on the loader).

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

Not covered yet. It will be covered by the dc_gain row and by the proof
study's gain comparison at ss_3v0_125c.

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

Not covered yet. It will be covered by the hd3 bench and by the proof study.

.. _DR9:

DR9, input range during the slew step (medium)
----------------------------------------------

At ss_3v0_m40c the top of the 1 V step (VCM + 0.5 V) leaves M5 only 0.19 to
0.22 V in the review's probe.

The sizer now requires the input range from VCM - 0.5 V to VCM + 0.5 V at
all corners, with each device at least 50 mV beyond its saturation voltage.

Not covered yet. It will be covered by the sizer's input-range check, with a
test just past that bound, and by the slew rows at ss_3v0_m40c.

.. _DR10:

DR10, two names for one net (low)
---------------------------------

The plan labelled a net ``pbias`` that is the IBIAS port itself. The net is
now called IBIAS, and the inner labels are n1, n2, tail and nz.

The ``ota_pair`` and ``ota_mirror`` netlists already follow this for the nets
they have. Their ports are N1, N2 and TAIL (SPICE does not tell case apart),
and neither has a separate bias net. The node nz between R_Z and C_C comes
with the whole-OTA netlist and layout.

Not reached by the review
-------------------------

The reviewers timed single benches, which took 1 to 3 s each with a
361-point sweep in 1.1 s. They did not time KLayout DRC and LVS, Magic RC
extraction or the fault entries that rebuild the layout, so whether sign-off
fits its 30-minute slot is still open. The PSRR and offset benches, the proof
study's off-target sizings, the hand-over views and our rule scripts were
outside what the review checked.
