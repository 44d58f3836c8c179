Layout
======

The OTA's layout is drawn from ``design/ota/sizing.toml`` on every run and
never committed. Magic's SG13G2 generators draw one unit of each device, and
``truslew.layout`` places and wires the units with klayout.db into
``build/ota/ota.gds``. The matched pair and the mirror are also written as
cells of their own (``ota_pair.gds``, ``ota_mirror.gds``), and the top cell
places exactly those cells.

.. figure:: floorplan.png

   Floorplan of ``ota`` for the sizing of 6ff76b5 (162.7 x 95.4 um,
   15521 um2), drawn from the GDS by ``doc/floorplan.py`` (``make
   floorplan``), which writes the PNG.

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
ota_pair       M1, M2: 16 + 16 fingers of 10/1 um, four   own n-well, n+ ring and channel taps
               rows of ``DABBAABBAD``                     on ``tail``
ota_mirror     M3, M4: 2 + 2 fingers of 10/4 um, one      p+ ring on VSS
               row ``DABBAD``
ota_bias       M7, M5, M8: 80 + 8 + 4 fingers of 10/2     n-well, n+ ring and channel tap on VDD
               um in two rows of 48 facing one channel,
               M8 central, M5 beside it, M7 outside
ota_m6         M6: 15 fingers of 2.5/0.5 um in one row    p+ ring on VSS
R_Z            rppd, 1 x 21.075 um, ``bar 0``             EXTBlock over its implant, added to
                                                          Magic's GDS
C_C            cap_cmim, 32.605 x 32.605 um, ``guard 0``  bottom plate (Metal5) on OUT, top plate
                                                          (TopMetal1) on nz
=============  =========================================  ======================================

Dummies tie every terminal to their group's rail (``tail``, VSS or VDD), so
LVS drops them. Each bias row holds half of every device, 40 fingers of M7, 4
of M5 and 2 of M8, with M7 and M5 split evenly to both sides of M8, so all
three share one centroid. When a half is odd, the placer puts its extra
finger left in one row and right in the other, as it did with the 35 fingers
of M7 per row in the sizing of 993142e.

Wiring
------

Metal1 and Metal3 run horizontally, Metal2 and Metal4 vertically. Each
group's nets run on Metal3 tracks over its rows and meet on Metal2 risers at
its left side. The mirror is placed so that its n1 and n2 tracks line up with
those of the pair's bottom row, and two straight Metal3 bridges join them. n1
then goes on through the mirror to a Metal4 jog in the gap between the mirror
and M6, which feeds the gate track of M6 and the low end of R_Z. ``tail``
rises on one Metal4 trunk, just right of the pair, from the pair's top tail
track through both tail tracks of the bias row. Those tracks serve only M5 in
the middle of the row and end at its last finger. Because the pair is
narrower than the part of the bias row left of M5, each of them is drawn out
to the trunk. OUT leaves the bias row twice: a Metal5 tab carries C_C's
bottom plate up to the lower M7 track, and a Metal4 trunk at the right edge
brings the drains of M6 up to the same track. nz is a TopMetal1 tab from
C_C's top plate to a via stack on the high end of R_Z.

The ports INP, INN, OUT, IBIAS, VDD and VSS and the inner nets n1, n2, tail
and nz are labelled on metal in the top cell, so benches and faults can probe
them after extraction.

VDD is a 3 um Metal1 strap over the top side of the bias ring, and VSS a 3 um
Metal1 strap under the rings of the mirror and M6. The kit's technology LEF
allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA per Via1 cut
(it names no temperature). The narrowest supply paths are listed below. The
bias ring carries the whole supply current, taken at its worst after
extraction (iq at ff_3v6_125c), and the track under M6 carries the sizing's
200 uA output branch.

==========================================  ======  ========  =============
path                                        width   current   density
==========================================  ======  ========  =============
a side of the bias ring (Metal1)            1 um    231.5 uA  0.23 mA/um
the source track under M6 (Metal3)          0.6 um  200 uA    0.33 mA/um
Via1 cuts from the bias ring to its riser   4 cuts  231.5 uA  58 uA per cut
==========================================  ======  ========  =============

Parasitics
----------

The figures in this section come from local runs on the layout of 6ff76b5:
``signoff extract signoff/ota.toml ota ota_pair ota_mirror`` and
``benches/trace.py``, which reruns one bench with one net's wiring
capacitance taken out of the extracted netlist. The trace below is the loop
bench at ff_3v0_125c, where the phase margin after extraction is tightest. A
capacitor between two named nets counts for both.

======  ==========  =============================================  ================
net     wiring fF   largest parts (fF)                             pm_deg without it
======  ==========  =============================================  ================
n1      95.6        tail 52.5, VSS 21.4, INP 10.0, n2 9.3          66.10 (+1.31)
n2      107.3       tail 54.5, VSS 34.5, n1 9.3, INN 7.7           68.38 (+3.59)
tail    212.1       n2 54.5, n1 52.5, INP 34.0, INN 33.0           66.97 (+2.19)
nz      9.4         VSS 6.4, OUT 2.6                               64.70 (-0.09)
OUT     310.8       VDD 212.4, IBIAS 52.4, VSS 39.7                65.23 (+0.44)
======  ==========  =============================================  ================

The extracted loop gives 64.79 degrees there (64.787 with the trace's own
extraction), against 67.80 on the schematic. Most of n1 and n2 lies inside
the pair (70.6 and 70.0 fF when ``ota_pair`` is extracted alone) and the
mirror adds 8.9 and 36.7 fF. Their large part to ``tail`` is metal over the
pair's n-well, which Magic ties to ``tail``. n2, the mirror's diode node,
still costs the most phase, so a mirror pole with more current or less gate
area is the next lever, and that is a sizing matter.

The tracks got their present widths and spacing on the first draw of the
layout, for the sizing of 993142e (pair 320/2 on 32 fingers per device). The
figures of the rest of this part come from local runs on that layout and were
not rerun on the present one. The first draw failed two rows after
extraction: 58.995 degrees at ff_3v0_m40c (and three more ff corners) and
9.973 MHz at ss_3v0_125c. The layout was then mended step by step, each step
checked with a local run of the loop bench on the extracted netlist
(``signoff sim``).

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
the pair's well on ``tail`` is in no netlist that sign-off simulates. The kit
has no diode for a plain n-well, and the nearest model is the n-well to
substrate junction of ``isolbox`` in ``diodes.lib``, whose area term stands
for a buried layer rather than an n-well floor.

``benches/well_diode.py`` measures the well in ``ota_pair.gds`` and runs the
slew bench at ss_3v0_125c on the schematic with and without that junction
(``isolbox`` from ``tail`` to VSS with the well's area and perimeter). In a
local run on the layout of 6ff76b5 the well is one polygon of 2013.6 um2
with a perimeter of 185.8 um. It holds 103.8 fF at the 1.564 V that ``tail``
sits at before the rising step, and 90.0 fF at 2.563 V after it.

=================  =======  =========  ========
V/us               without  with well  change
=================  =======  =========  ========
sr_rise_vus        7.921    7.577      -4.3 %
sr_fall_vus        8.658    9.217      +6.5 %
sr_rise_phase_vus  7.379    7.136      -3.3 %
sr_fall_phase_vus  9.685    9.671      -0.1 %
=================  =======  =========  ========

The rising edge must charge the well from the tail current and the falling
edge gets the well's charge back, so sign-off's figures after extraction read
the rising edge about 4 % high and its slewing phase about 3 % high. Taking
those shares off the extracted figures at this corner still leaves 7.2 V/us
for slew_rise and 6.9 V/us for slew_rise_phase.

Rows after extraction
---------------------

Every binding row and our own two slewing-phase rows hold after extraction
at all 9 corners. The table gives each row at its worst corner after
extraction, beside the schematic figure at the same corner. The extracted
column is from the CI run on a fresh clone of 6ff76b5 and the schematic one
from a local run of ``signoff sim --schematic`` on 6ff76b5.

===============  ============  ==========  ===========  ==========
row              worst corner  schematic   extracted    limit
===============  ============  ==========  ===========  ==========
dc_gain          ff_3v0_125c   72.47 dB    72.36 dB     >= 70
ugf              ss_3v0_125c   11.38 MHz   11.10 MHz    >= 10
phase_margin     ff_3v0_125c   67.80 deg   64.79 deg    >= 60
slew_rise        ss_3v0_125c   7.921 V/us  7.539 V/us   >= 5
slew_fall        ss_3v6_125c   8.652 V/us  9.072 V/us   >= 5
slew_rise_phase  ss_3v0_125c   7.379 V/us  7.158 V/us   >= 5
slew_fall_phase  ss_3v0_125c   9.685 V/us  9.488 V/us   >= 5
hd3              ss_3v0_125c   -66.78 dBc  -66.33 dBc   <= -60
iq               ff_3v6_125c   231.2 uA    231.5 uA     <= 800
===============  ============  ==========  ===========  ==========

The stretch rows hold too, with an offset from -2.58 to 2.52 mV (3 sigma of
40 samples at tt), psrr 119.5 dB at ss_3v0_m40c and an area of 15521 um2.

Extraction takes 3.0 degrees of phase margin at ff_3v0_125c and 0.29 MHz of
UGF at ss_3v0_125c, which leaves 4.79 degrees and 1.10 MHz over the limits.
The sizer keeps 6 degrees of phase margin over the limit for the layout's
parasitics (``design/ota/choices.toml``). With 3 degrees, a first re-sizing
(M6 95/1 on 38 fingers, R_Z 7 kOhm) was predicted at 63.16 degrees at
ff_3v0_m40c, but a local sign-off run of its layout read 58.79 degrees there,
so it was never committed.
