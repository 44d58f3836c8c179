Layout
======

The OTA's layout is drawn from ``design/ota/sizing.toml`` on every run and
never committed. Magic's SG13G2 generators draw one unit of each device, and
``truslew.layout`` places and wires the units with klayout.db into
``build/ota/ota.gds``. The matched pair and the mirror are also written as
cells of their own (``ota_pair.gds``, ``ota_mirror.gds``), and the top cell
places exactly those cells.

.. figure:: floorplan.png

   Floorplan of ``ota`` for the present sizing (191.6 x 97.2 um,
   18618 um2), drawn from the GDS by ``doc/floorplan.py`` (``make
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
ota_bias       M7, M5, M8: 150 + 12 + 4 fingers of 10/1   n-well, n+ ring and channel tap on VDD
               um in two rows of 85 facing one channel,
               M8 central, M5 beside it, M7 outside
ota_m6         M6: 28 fingers of 5/1 um in one row        p+ ring on VSS
R_Z            rppd, 1 x 15.25 um, ``bar 0``              EXTBlock over its implant, added to
                                                          Magic's GDS
C_C            cap_cmim, 38.245 x 38.245 um, ``guard 0``  bottom plate (Metal5) on OUT, top plate
                                                          (TopMetal1) on nz
=============  =========================================  ======================================

Dummies tie every terminal to their group's rail (``tail``, VSS or VDD), so
LVS drops them. Each bias row holds half of every device, 75 fingers of M7, 6
of M5 and 2 of M8, with M7 and M5 split evenly to both sides of M8, so all
three share one centroid. When a half is odd, as M7's 75 are, the placer puts
its extra finger left in one row and right in the other.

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

R_Z must stand clear of C_C's plates, because its via stack from Metal2 to
TopMetal1 would otherwise cross the Metal5 bottom plate and short nz to OUT.
The present C_C (2.2 pF, 39.45 um across) is narrower than the mirror it sits
over (41.38 um), but C_C with R_Z and a gap on each side of it still reaches
further than the mirror and one gap. M6 therefore sits 3.5 um further right
than the mirror alone would put it, and R_Z stands in the gap between them.
The bias row sits above whichever of the pair, R_Z and C_C reaches highest,
which is now C_C.

The ports INP, INN, OUT, IBIAS, VDD and VSS and the inner nets n1, n2, tail
and nz are labelled on metal in the top cell, so benches and faults can probe
them after extraction.

VDD is a 3 um Metal1 strap over the top side of the bias ring, and VSS a 3 um
Metal1 strap under the rings of the mirror and M6. The kit's technology LEF
allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA per Via1 cut
(it names no temperature). The narrowest supply paths are listed below. The
bias ring carries the whole supply current, taken at its worst after
extraction (iq at ff_3v6_m40c), and the track under M6 carries the sizing's
375 uA output branch.

==========================================  ======  ========  =============
path                                        width   current   density
==========================================  ======  ========  =============
a side of the bias ring (Metal1)            1 um    422.8 uA  0.42 mA/um
the source track under M6 (Metal3)          0.6 um  375 uA    0.63 mA/um
Via1 cuts from the bias ring to its riser   4 cuts  422.8 uA  106 uA per cut
==========================================  ======  ========  =============

Parasitics
----------

The wiring of the present layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make parasitics`` extracts the whole OTA (``signoff extract signoff/ota.toml
ota``) and ``truslew parasitics`` sums the netlist's capacitors by net. Magic
splits a net into pieces named ``NET__...``, so a capacitor belongs to the net
before the double underscore, VSS and VDD count as ground, and a piece of metal
that Magic ties to 0 through 1 TOhm or more floats and is left out. The result is
``design/ota/parasitics.toml``, an input of the sizer. It names the sizing it
was extracted from, and sign-off holds it equal to a fresh copy written under
``build/parasitics`` from the layout of every CI run, so a stale file fails
CI. The table gives the present figures.

======  ==========  ======  ==================================
net     wiring fF   ground  largest couplings (fF)
======  ==========  ======  ==================================
n1      128.6       49.2    tail 52.5, INP 10.0, n2 9.3
n2      107.3       34.5    tail 54.5, n1 9.3, INN 7.7
tail    229.5       40.0    n2 54.5, n1 52.5, INP 34.0
nz      10.1        6.8     OUT 3.1
OUT     578.2       494.2   IBIAS 70.1, n1 6.5, tail 4.4
IBIAS   402.1       321.2   OUT 70.1, tail 10.8
======  ==========  ======  ==================================

The wiring along the R_Z and C_C branch adds 33.2 Ohm to R_Z (16.7 Ohm on
n1 from R_Z's pin to the device pins, 13.5 Ohm on nz between the passives
and 3.0 Ohm on OUT), each worked out as the resistance from the passive's pin
to the other pins of its net tied together.

The pair's well is not in that netlist (below). ``truslew parasitics`` takes
its drawn area and perimeter from ``ota_pair.gds``, 2013.6 um2 and 185.8 um,
and the predictor values it from the kit's n-well junction at ``tail``'s
voltage. That gives 123 fF at tt (``tail`` at 2.32 V), 112 fF at
ff_rwcs_cbcs_3v6_m40c, where the phase margin binds, and 95.5 fF at
ss_rbcs_cwcs_3v0_125c, where the UGF binds.

The layout of 6ff76b5
~~~~~~~~~~~~~~~~~~~~~

The figures in the rest of this section come from local runs on the layout of 6ff76b5:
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

Every binding row and our own two slewing-phase rows keep at least 10 % of
their limit after extraction at all 11 corners of sign-off, the
specification's 9 and the two crossings of its ranges where rows bind
(ss_rbcs_cwcs_3v0_125c and ff_rwcs_cbcs_3v6_m40c). The table gives each row at
its worst corner after extraction, beside the schematic figure, the
prediction with the layout's parasitics and the pair's well (``sizing.toml``,
written by ``truslew size``), and the margin after extraction in % of the
limit. The extracted column is from the CI run on a fresh clone of cf6b15f
and the schematic one from a local run of ``signoff sim --schematic`` of the
loop, slew, supply and hd3 benches on the same tree.

===============  =====================  ===========  ==========  ===========  ======
row              worst corner           schematic    predicted   extracted    margin
===============  =====================  ===========  ==========  ===========  ======
dc_gain          ff_3v0_125c            77.47 dB     77.47 dB    77.23 dB     10.3 %
ugf              ss_rbcs_cwcs_3v0_125c  11.57 MHz    11.78 MHz   11.68 MHz    16.8 %
phase_margin     ff_rwcs_cbcs_3v6_m40c  75.24 deg    70.36 deg   70.65 deg    17.8 %
slew_rise        ss_3v0_m40c            7.901 V/us   7.811 V/us  8.181 V/us   63.6 %
slew_fall        ss_rbcs_cwcs_3v0_125c  10.69 V/us   11.99 V/us  10.63 V/us   113 %
slew_rise_phase  ss_3v0_125c            7.739 V/us   7.936 V/us  8.041 V/us   60.8 %
slew_fall_phase  ss_rbcs_cwcs_3v0_125c  12.35 V/us   12.30 V/us  11.56 V/us   131 %
hd3              ss_rbcs_cwcs_3v0_125c  -74.58 dBc   -73.49 dBc  -73.79 dBc   23.0 %
iq               ff_3v6_m40c            420.8 uA     420.8 uA    422.8 uA     47.1 %
===============  =====================  ===========  ==========  ===========  ======

The stretch rows hold too, with an offset from -2.22 to 2.01 mV (3 sigma of
40 samples at tt), psrr 115.5 dB at ss_3v0_m40c and an area of 18618 um2.

The predicted rising edge reads below the bench because the prediction holds
the pair's well and sign-off's netlist does not. Without the well (``truslew
predict --parasitics design/ota/parasitics.toml --no-well``, run locally) the
predictor gives 8.144 V/us for slew_rise at ss_3v0_m40c, 8.134 V/us for
slew_rise_phase at ss_3v0_125c and 71.57 degrees of phase margin at
ff_rwcs_cbcs_3v6_m40c.

Extraction takes 4.6 degrees of phase margin at ff_rwcs_cbcs_3v6_m40c and
0.24 dB of DC gain at ff_3v0_125c from the schematic, and it adds 0.10 MHz of
UGF at ss_rbcs_cwcs_3v0_125c. Two effects pull against each other, as local
runs of the open-loop deck of ``truslew predict-check``
(``tests/cases/open_loop_gain.sp``) at ff_rwcs_cbcs_3v6_m40c show. That deck
reads 75.69 degrees on the schematic and 72.44 on the extracted netlist. With
every wiring capacitor taken out of the extracted netlist it reads 75.66, and
with the capacitors kept but ``pre_layout=0`` taken off the devices 71.44.
The wiring thus costs about 3.2 degrees, and the kit's ``pre_layout=0``,
which Magic writes on every extracted device and which takes overlap charge
off the devices, gives about 1.0 back (see the tables document, section
Post-layout tables).
