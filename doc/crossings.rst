Corner crossings
================

The specification binds every row at 9 corners. At each of them the
transistors and the passives move together, ss with rppd and cap_cmim at wcs
and ff with both at bcs. The ranges of the specification allow more than
that, since rppd, cap_cmim and the two transistor types vary apart and the
supply and temperature are ranges, not points. We run the OTA once at every
crossing of those ranges, find where each row is worst, and keep the
crossings that bind as corners of sign-off.

The crossings
-------------

A crossing takes one value from each of these:

===========  ====================================================
range        values
===========  ====================================================
MOS          tt, ss, ff, sf, fs (sections of ``cornerMOShv.lib``)
rppd         typ, wcs, bcs (``cornerRES.lib``)
cap_cmim     typ, wcs, bcs (``cornerCAP.lib``)
supply       3.0, 3.3, 3.6 V
temperature  -40, 27, 125 C
===========  ====================================================

That gives 405 crossings. ``truslew crossings generate`` writes
``signoff/crossings.toml``, which includes ``signoff/ota.toml`` and adds every
crossing whose conditions no corner there has already. A crossing is named by
its five values, for example ``ss_rbcs_cwcs_3v0_125c`` for ss transistors,
rppd at bcs, cap_cmim at wcs, 3.0 V and 125 C. The generator refuses a corner
that the kit's corner files lack, and a test holds the committed file to a
fresh one.

``make crossings`` runs outside CI on the extracted netlist, with ``signoff
sim`` and one ngspice thread per run:

- the loop and supply benches at all 405 crossings, which give DC gain, UGF,
  phase margin, supply current and the loop gain at 300 kHz,
- the slew bench, both figures of both edges, at the three crossings of least
  UGF, the three of least phase margin and the three of least predicted value
  for each slew figure (``truslew predict`` with the layout's wiring), and at
  every corner of ``signoff/ota.toml``,
- the hd3 bench at the three crossings with the least loop gain at 300 kHz,
  where the loop suppresses the least distortion, and at every corner of
  ``signoff/ota.toml``.

It writes ``doc/crossings.csv`` with every figure of every crossing (an empty
field where a bench did not run there) and the tables below.

What the crossings found
------------------------

The first run was on the sizing that was signed off at the 9 corners (380.3
uA, R_Z 4 kOhm and C_C 3.2 pF), a local run of ``make crossings`` on the
tree of 07b8293 with the crossings code added. No row missed its limit at
any crossing, but two rows came close to it where the passives cross:

============  ======================  ==========  ====================
row           crossing                figure      at the 9 corners
============  ======================  ==========  ====================
ugf           ss_rbcs_cwcs_3v0_125c   10.30 MHz   11.70 MHz, ss_3v0_125c
phase_margin  ff_rwcs_cbcs_3v6_m40c   63.47 deg   69.44 deg, ff_3v0_m40c
============  ======================  ==========  ====================

Both come from the compensation. The loop crosses 0 dB near gm1/C_C, and
R_Z sets a left-half-plane zero at 1/(C_C (R_Z - 1/gm6)) that lifts the gain
just below the crossing. At the specification's slow corner a high C_C comes
with a high R_Z, whose zero lies lower and gives back part of the UGF that
the larger C_C takes. With rppd at bcs and cap_cmim at wcs the large C_C
stays and the zero moves up, so the UGF falls by 12 % on slow, hot
transistors. The prediction with parasitics gives 10.37 MHz there against
11.82 MHz at ss_3v0_125c, the same fall. The phase margin is the mirror
image: with rppd at wcs and cap_cmim at bcs the small C_C pushes the crossing
up towards the output pole while the high R_Z adds lift, on fast, cold
transistors.

Neither was a miss, but both fell inside the 10 % that we hold at the 9
corners (3 % of the UGF limit and 6 % of the phase margin's). Both crossings
became corners of ``signoff/ota.toml``, so that the sizer's targets and
sign-off hold there too, and ``truslew size`` searched again with the same
margins. The document Sizing the Miller OTA gives the new sizing and its
passes (section The passes).

The table below is the run of the new sizing. Every row keeps at least 10 %
of its limit at every crossing, and the worst crossing of each row is either
one of the 9 corners or one of the two crossings that sign-off now runs.

.. include:: crossings_table.rst

The run of cf6b15f took 419 s with six ngspice runs at a time (``make
crossings JOBS=6``). The slew bench ran at 18 corners and the hd3 bench at 12.
The three crossings of least loop gain at 300 kHz all have cap_cmim at wcs,
ss transistors, 3.0 V and 125 C, because that gain is set by gm1 and C_C and
not by R_Z.

The rising edge is slowest at ss_3v0_m40c, one of the specification's
corners, although the prediction chose hot crossings for it. So we ran the
slew bench once more at the other eight passive crossings of ss, 3.0 V and
-40 C (``signoff sim`` on the tree of cf6b15f). The least of them was 8.19
V/us at ss_rtyp_cwcs_3v0_m40c, above the 8.18 V/us of ss_3v0_m40c.
