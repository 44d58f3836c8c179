Layout
======

The OTA's layout is drawn from ``design/ota/sizing.toml`` on every run and
never committed. Magic's SG13G2 generators draw one unit of each device, and
``truslew.layout`` places and wires the units with klayout.db into
``build/ota/ota.gds``. The matched pair and the mirror are also written as
cells of their own (``ota_pair.gds``, ``ota_mirror.gds``), and the top cell
places exactly those cells.

.. figure:: floorplan.png

   Floorplan of ``ota`` (147.3 x 95.4 um, 14052 um2), drawn from the GDS by
   ``doc/floorplan.py`` (``make floorplan``), which writes the PNG.

The package keeps one job per module:

===========  ================================================================
module       job
===========  ================================================================
units        Magic's generators for the MOS units, rppd and cap_cmim, and
             reading their GDS back
builder      klayout.db boxes, cuts, via stacks, rings and labels, on layer
             numbers read from the kit's ``sg13g2.lyp``
placer       common-centroid rows (ABBA for a matched pair, a central device
             with the others split to both sides for the bias row)
rows         rows of one unit strapped on Metal3 tracks inside a guard ring
pair         the input pair
mirror       the mirror load
ota          the top cell: groups, passives, wiring, straps and labels
===========  ================================================================

When the one-file layout module was split into these, ``ota_pair`` and ``ota_mirror``
were built before and after and compared layer by layer. The XOR of every
layer was empty, with the same shape counts and the same bounding boxes. The
tracks were narrowed and spread afterwards for the parasitics (below), which
left both areas unchanged.

Groups
------

Every transistor is a unit finger of its device's width and length, and each
group closes its rows in a ring of its own tap. Rows face each other in pairs
across a channel of gate tracks, and a tap strip runs along each such channel,
because a row pair is taller than the 20 um that LU.a allows from a P+ area to
its well tie.

=============  =========================================  ======================================
group          devices and pattern                        ring and well
=============  =========================================  ======================================
ota_pair       M1, M2: 32 + 32 fingers of 10/2 um, four   own n-well, n+ ring and channel taps
               rows of ABBA groups, a dummy at each end   on ``tail``
ota_mirror     M3, M4: 2 + 2 fingers of 10/3 um, one      p+ ring on VSS
               row ``DABBAD``
ota_bias       M7, M5, M8: 70 + 8 + 4 fingers of 10/2     n-well, n+ ring and channel tap on VDD
               um in two rows of 43 facing one channel,
               M8 central, M5 beside it, M7 outside
ota_m6         M6: 11 fingers of 5/0.5 um in one row      p+ ring on VSS
R_Z            rppd, 1 x 21.075 um, ``bar 0``             EXTBlock over its implant, added to
                                                          Magic's GDS
C_C            cap_cmim, 34.59 x 34.59 um, ``guard 0``    bottom plate (Metal5) on OUT, top plate
                                                          (TopMetal1) on nz
=============  =========================================  ======================================

Dummies tie every terminal to their group's rail (``tail``, VSS or VDD), so
LVS drops them. In the bias row, an odd half of M7 goes left in one row and
right in the other, so all three devices share one centroid.

Wiring
------

Metal1 and Metal3 run horizontally, Metal2 and Metal4 vertically. Each
group's nets run on Metal3 tracks over its rows and meet on Metal2 risers at
its left side. The mirror is placed so that its n1 and n2 tracks line up with
those of the pair's bottom row, and two straight Metal3 bridges join them. n1
then goes on through the mirror to a Metal4 jog in the gap between the mirror
and M6, which feeds the gate track of M6 and the low end of R_Z. ``tail``
rises on one Metal4 trunk from the pair's top tail track through both tail
tracks of the bias row, which only span the fingers of M5. OUT leaves the
bias row twice: a Metal5 tab carries C_C's bottom plate up to the lower M7
track, and a Metal4 trunk at the right edge brings the drains of M6 up to
the same track. nz is a TopMetal1 tab from C_C's top plate to a via stack on
the high end of R_Z.

The ports INP, INN, OUT, IBIAS, VDD and VSS and the inner nets n1, n2, tail
and nz are labelled on metal in the top cell, so benches and faults can probe
them after extraction.

VDD is a 3 um Metal1 strap over the top side of the bias ring, and VSS a 3 um
Metal1 strap under the rings of the mirror and M6. The block draws 206.3 uA
at ff_3v6_125c after extraction. The kit's technology LEF allows 1 mA/um on
Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA per Via1 cut (it names no
temperature). The narrowest supply paths are the 1 um ring sides (0.21 mA/um),
the 0.6 um source tracks (at most 0.29 mA/um, under M6) and the four Via1
cuts from each ring to its rail riser (52 uA per cut).

Parasitics
----------

The figures in this section come from local runs on the layout of 993142e:
``signoff extract signoff/ota.toml ota`` and ``benches/trace.py``, which
reruns one bench with one net's wiring capacitance taken out of that netlist. The trace below is the loop bench at
ff_3v0_m40c, where the phase margin is tightest. A capacitor between two named
nets counts for both.

======  ==========  =============================================  ================
net     wiring fF   largest parts (fF)                             pm_deg without it
======  ==========  =============================================  ================
n1      155.4       tail 93.6, INP 23.3, VSS 21.0, n2 12.5         64.21 (+2.52)
n2      158.8       tail 93.3, VSS 28.3, INN 21.3, n1 12.5         66.84 (+5.14)
tail    431.6       INP 109.2, INN 104.8, n1 93.6, n2 93.3         65.31 (+3.61)
nz      9.3         VSS 5.8, OUT 3.0                               61.62 (-0.08)
OUT     280.2       VDD 186.8, IBIAS 46.1, VSS 41.6                61.93 (+0.24)
======  ==========  =============================================  ================

The extracted loop gives 61.70 degrees there, against 65.53 on the schematic.
Two extractions of the same GDS can differ in the fifth digit (61.697 here,
61.695 in CI).
Most of n1 and n2 lies inside the pair (130.9 and 127.9 fF when ``ota_pair``
is extracted alone) and the mirror adds 8.5 and 30.7 fF. Their large part to
``tail`` is metal over the pair's n-well, which Magic ties to ``tail``. n2,
the mirror's diode node, costs the most phase, so a mirror pole with more
current or less gate area is the next lever, and that is a sizing matter.

The first draw failed two rows after extraction: 58.995 degrees at
ff_3v0_m40c (and three more ff corners) and 9.973 MHz at ss_3v0_125c. The
layout was then mended step by step, each step checked with a local run of
the loop bench on the extracted netlist (``signoff sim``).

=========================================================  ==============  ===============
step                                                       pm_deg at       ugf_mhz at
                                                           ff_3v0_m40c     ss_3v0_125c
=========================================================  ==============  ===============
first draw: 2 um tracks, bias tracks in name order, full   58.995          9.973
bias row: OUT outside beside VDD, tracks end at the last   59.05           10.02
unit that uses them
tracks 1 um wide                                           59.72           10.11
bias tail tracks over M5 only, joined by the tail trunk    59.84           10.10
tracks 0.6 um wide                                         59.98           10.12
tracks spread over the whole drain strap                   61.70           10.26
=========================================================  ==============  ===============

Spreading the three tracks of a row over the 10 um strap cut the n1 to n2
coupling from 40.5 to 12.5 fF and n2 to tail from 122 to 93 fF.

The pair's well
~~~~~~~~~~~~~~~

Magic's IHP extraction gives an n-well no capacitance to the substrate, so
the pair's well on ``tail`` is in no netlist that sign-off simulates. The well
is one polygon of 4040.0 um2 with a perimeter of 255.1 um. The kit has no
diode for a plain n-well, and the nearest model is the n-well to substrate
junction of ``isolbox`` in ``diodes.lib``, whose area term stands for a buried
layer rather than an n-well floor. From it the well holds 164.8 fF at the
1.573 V that ``tail`` sits at before the rising step at ss_3v0_125c, and
142.1 fF at 2.572 V after it.

``benches/well_diode.py`` runs the slew bench at ss_3v0_125c on the schematic
with and without that junction (``isolbox`` from ``tail`` to VSS with the
well's area and perimeter):

============  =======  =========  ========
V/us          without  with well  change
============  =======  =========  ========
sr_rise_vus   7.184    6.788      -5.5 %
sr_fall_vus   8.695    9.671      +11.2 %
============  =======  =========  ========

The rising edge must charge the well from the tail current and the falling
edge gets the well's charge back, so sign-off's slew figures after extraction
read the rising edge about 5 % high.

Rows after extraction
---------------------

Every binding row holds after extraction at all 9 corners. The table gives
each row at its worst corner after extraction, beside the schematic figure at
the same corner. The schematic column is from the CI run of 69ab095 and the
extracted one from the CI run on a fresh clone of 993142e.

=============  ============  ==========  ===========  ==========
row            worst corner  schematic   extracted    limit
=============  ============  ==========  ===========  ==========
dc_gain        ff_3v0_125c   72.25 dB    72.13 dB     >= 70
ugf            ss_3v0_125c   10.66 MHz   10.26 MHz    >= 10
phase_margin   ff_3v0_m40c   65.53 deg   61.70 deg    >= 60
slew_rise      ss_3v0_125c   7.184 V/us  6.822 V/us   >= 5
slew_fall      ss_3v0_125c   8.695 V/us  9.198 V/us   >= 5
hd3            ss_3v0_125c   -64.13 dBc  -63.68 dBc   <= -60
iq             ff_3v6_125c   206.1 uA    206.3 uA     <= 800
=============  ============  ==========  ===========  ==========

The stretch rows hold too: offset 1.61 mV (3 sigma at tt), psrr 120.3 dB at
ss_3v0_m40c and an area of 14052 um2. The UGF keeps 0.26 MHz and the phase
margin 1.7 degrees, so the margins for the layout's parasitics belong in the
sizer.
