============
gm/ID tables
============

The sizer and the predictor do not solve device equations. They read every
small-signal figure of sg13_hv_nmos and sg13_hv_pmos from tables that ngspice writes with the
kit's PSP models. A table holds one finger of one device at one process corner
of cornerMOShv (tt, ss, ff, sf or fs), swept over finger width, temperature,
L, VDS, VSB and VGS. The tables are build products under ``build/tables`` and
are not committed.

The grid
--------

Every table has the same axes, apart from L.

.. list-table::
   :header-rows: 1
   :widths: 20 10 46 14

   * - Axis
     - Column
     - Values
     - Unit
   * - Finger width
     - ``w``
     - 2.5, 5, 10
     - um (stored in m)
   * - Temperature
     - ``temp``
     - -40, 27, 125
     - C
   * - L of sg13_hv_nmos
     - ``l``
     - 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 5, 10
     - um (stored in m)
   * - L of sg13_hv_pmos
     - ``l``
     - 0.4, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10
     - um (stored in m)
   * - VDS
     - ``vds``
     - 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2,
       1.4, 1.6, 1.8, 2.0, 2.25, 2.5, 2.75, 3.0, 3.2, 3.4, 3.6
     - V
   * - VSB
     - ``vsb``
     - 0, 1
     - V
   * - VGS
     - ``vgs``
     - 0 to 3.6 in steps of 20 mV (181 points)
     - V

Each finger width is swept as a device of one finger, so the model's
narrow-width terms are held in the table. At gm/ID = 12 (tt, 27 C, L = 1 um,
VDS = 1.0 V) a 2.5 um finger of sg13_hv_nmos carries 9 % more current per um
than a 10 um finger. The widest finger is 10 um because that is the top of
the model's valid finger width (0.3 to 10 um), and the L values span the
model's valid range of each device. VDS is dense below 0.8 V, where gds
changes fast near the edge of saturation, and reaches 3.6 V, the top of the
supply.

Every length that ``design/ota/choices.toml`` allows is a grid line as well,
which is why sg13_hv_nmos has lines at 0.5 um (M6) and 4 um (the mirror). We
want the sizer to read each chosen length straight off the table rather than
through the cubic in L, so ``truslew size`` refuses a length that lies
between grid lines. Before the 0.5 um line was added, the cubic through 0.45,
0.6, 0.8 and 1 um read ID/W of a 2.5 um finger, M6's finger, at ff, -40 C,
VDS = 1.0 V, VSB = 0 and gm/ID = 12 as 5.29 uA/um, 5.2 % below the 5.58 uA/um
of the grid line. A 10 um finger at the same point read 0.17 % high.

That makes 860,112 grid points per table of sg13_hv_nmos and 703,728 per
table of sg13_hv_pmos. With 15 measured columns stored as 8-byte floats, they
take about 103 MB and 84 MB, and the ten tables about 938 MB.

The columns
-----------

Each grid point stores the operating-point values below. All but ``vth`` and
``vdsat`` belong to the whole finger of the swept width, and the loader
divides them by the finger width when a value per um is asked for.

.. list-table::
   :header-rows: 1
   :widths: 10 50 8 14

   * - Column
     - Meaning
     - Unit
     - Per finger
   * - ``id``
     - Drain current
     - A
     - yes
   * - ``gm``
     - Gate transconductance
     - S
     - yes
   * - ``gds``
     - Output conductance
     - S
     - yes
   * - ``gmb``
     - Bulk transconductance
     - S
     - yes
   * - ``cgg``
     - Intrinsic gate capacitance, dQg/dVg
     - F
     - yes
   * - ``cgs``
     - Intrinsic gate-source capacitance, -dQg/dVs
     - F
     - yes
   * - ``cgd``
     - Intrinsic gate-drain capacitance, -dQg/dVd
     - F
     - yes
   * - ``cdd``
     - Intrinsic drain capacitance, dQd/dVd
     - F
     - yes
   * - ``cdg``
     - Intrinsic drain-gate transcapacitance, -dQd/dVg
     - F
     - yes
   * - ``cgsol``
     - Gate-source overlap capacitance
     - F
     - yes
   * - ``cgdol``
     - Gate-drain overlap capacitance
     - F
     - yes
   * - ``cjd``
     - Drain junction capacitance
     - F
     - yes
   * - ``cjs``
     - Source junction capacitance
     - F
     - yes
   * - ``vth``
     - Threshold voltage
     - V
     - no
   * - ``vdsat``
     - Saturation voltage (PSP's ``vdss``)
     - V
     - no

PSP reports the overlaps and the junctions apart from the intrinsic
capacitances, so a circuit model must add them itself. For example, a 10 um
finger of sg13_hv_nmos 1 um long at VGS = 0 (tt, 27 C, VDS = 1.0 V) shows
``cgs`` and ``cgd`` below 0.1 fF, while ``cgsol`` is 3.9 fF. The predictor
adds ``cgsol``, ``cgdol`` and ``cjd`` to its nodal model in this way.

The PMOS tables hold positive magnitudes throughout. The deck applies VGS,
VDS and VSB with the sign of the device and writes their magnitudes, and PSP
reports ``ids``, ``vth`` and ``vdss`` of a PMOS as positive values already, so
the same code reads both devices.

Running the sweep
-----------------

``make tables`` starts one ngspice run per device and corner, ten in all and
ten more for the post-layout tables below, and runs them in parallel
(``JOBS`` defaults to the number of cores). Each run uses one ngspice thread
and its own folder ``build/tables/DEVICE_CORNER``, where
``tables/run.sh`` fills in the deck ``tables/sweep.sp`` and runs it through
the project's ngspice runner (``python -m truslew.spice``), which places the
kit's ``.spiceinit`` beside it. A run loads the models once and loops over the grid inside
the ngspice control block. For each finger width and L it alters the device
and resets the circuit, and at each temperature, VDS and VSB it runs a DC
sweep of VGS, 4,752 sweeps for sg13_hv_nmos and 3,888 for sg13_hv_pmos.
Every sweep is appended to one binary rawfile.

When ngspice is done, ``run.sh`` calls ``python -m truslew.gmid pack``, which
reads the rawfile, checks that it fills the grid, and writes two files:

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - File
     - Contents
   * - ``table.npy``
     - The measured columns as one array of 8-byte floats, indexed by finger
       width, temperature, L, VDS, VSB, VGS and column (shape 3 x 3 x 11 x 24
       x 2 x 181 x 15 for sg13_hv_nmos, with 9 L lines for sg13_hv_pmos)
   * - ``grid.json``
     - The device, the corner, the values of each axis and the names of the
       measured columns

The rawfile is then removed, and the folder keeps the filled-in deck, the
ngspice log ``sweep.out`` and the two files above.

Post-layout tables
~~~~~~~~~~~~~~~~~~

Magic writes every device of an extracted netlist with ``pre_layout=0``. The
kit then shortens the overlap length ``lov`` (from 63.9 to 53.9 nm for
sg13_hv_nmos and from 34.7 to 10.7 nm for sg13_hv_pmos), drops the fringe
term ``cfrw`` of sg13_hv_nmos and moves ``dlq`` of sg13_hv_pmos by -100 nm,
since it expects the extraction to bring that charge as wiring. The drain
current does not change, but the overlap capacitances do. So ``make tables``
sweeps sg13_hv_nmos and sg13_hv_pmos a second time at all five corners with
``pre_layout=0`` into ``build/tables/post``, ten tables more, and
``grid.json`` records the setting. sf and fs are among them because the
crossings of the specification's ranges predict the slew figures with the
layout's parasitics at those corners as well. The predictor reads these
tables whenever it adds the layout's parasitics (see the sizing document,
section Sizing against the extracted block). Before they existed, the
prediction with the extracted wiring read the phase margin of the sizing of
6ff76b5 1.5 to 2.1 degrees below the loop bench after extraction. With them
it reads 0.6 to 0.9 degrees above.

A full sweep of the present grid, with the post-layout tables then at tt, ss
and ff only, took 56 s of wall clock with ``make tables JOBS=8`` on a machine
with 8 cores (timed by the shell). With the post-layout tables at all five
corners, the CI run on a fresh clone of cf6b15f printed 257 s, held to cores
0 and 1 of a machine that other jobs were loading. Without the post-layout
tables it took 71 s with ``JOBS=4``, as printed by the target itself. Before
sg13_hv_nmos gained the lines at 0.5 and 4 um, it took 56 s with ``JOBS=6``
on 8 cores, and 154 s in ``.ci/run`` on a fresh clone of commit 414f580 held
to two cores with ``taskset -c 0,1``. A second ``make tables`` with nothing
changed does nothing.

Note that ngspice exits with status 0 after most errors, so the runner also
searches the log and fails the run on an error line. The packed table is
written under a temporary name and only gets its final name ``table.npy``
after a clean run, so a failed or interrupted run is repeated by the next
``make tables``. Make only watches ``tables/sweep.sp``, ``tables/run.sh`` and
the runner, so after a PDK update or a change to the packed format we remove
``build/tables`` to force a new sweep.

Using the tables
----------------

``truslew.gmid`` loads one table with ``gmid.load("build/tables", device,
corner)``. It reads ``grid.json``, checks that it names the device, the corner
and the measured columns and that the array has the shape of the grid, and
memory-maps ``table.npy``. Only the finger width and temperature that a lookup
uses are read into memory.

``Table.curve(temp, l_um, vds, vsb, finger_um)`` returns the curve along VGS
of one finger at one bias point. The axes are treated as follows:

- The finger width and the temperature must be swept values exactly. Any
  other value is an error that names the swept values, and widths are never
  interpolated.
- L is interpolated by a cubic through the four nearest grid lines on a
  log-L scale.
- VDS is interpolated by a cubic through the four nearest grid lines.
- VSB must lie on one of its grid lines (0 or 1 V). A VSB between them is an
  error, because a mix of the two lines at equal VGS blends curves whose
  thresholds lie about 0.4 V apart. At VSB = 0.2 V a PMOS at gm/ID = 12 would
  read ID/W 70 % and fT 67 % too low.

In L and VDS every column except ``vth`` and ``vdsat`` is interpolated
on a log scale wherever the neighbouring grid values are all positive, and
linearly elsewhere. On a grid line the curve equals that line of the table. At the
bottom of the sweep the leakage current or gm of a neighbouring grid line can
change sign, and a linear mix there would show a false gm/ID peak. Those VGS
points are marked as not clean (``Curve.clean``) and are left out of the
lookups by gm/ID and by density.

A curve gives its values in these ways:

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Method
     - What it returns
   * - ``by_gm_id(gm_id, quantity)``
     - Finds the VGS at which gm/ID takes the value, then reads the quantity
       there, log-linearly between the two neighbouring VGS points (linearly
       for ``vgs``, ``vth`` and ``vdsat``)
   * - ``by_density(id_w, quantity)``
     - The quantity at a current density ID/W, interpolated linearly against
       log ID/W
   * - ``at_vgs(vgs, quantity)``
     - The quantity at a gate voltage inside the sweep
   * - ``max_gm_id()``
     - The largest gm/ID of the curve
   * - ``smooth_vgs(densities)``
     - VGS at each density from a polynomial fit of log ID/W, for the
       distortion estimate

The density lookup is piecewise linear in VGS, and its kinks would show as
false harmonics in a distortion estimate. ``smooth_vgs`` therefore fits a
polynomial of degree 5 in VGS to log ID/W over the sweep points around the
densities (three more on each side) and inverts it by Newton steps.

The quantities are the columns above and the following derived ones.

.. list-table::
   :header-rows: 1
   :widths: 12 50 10

   * - Quantity
     - Meaning
     - Unit
   * - ``vgs``
     - Gate-source voltage
     - V
   * - ``id_w``
     - Current density ID/W
     - A/um
   * - ``gm_id``
     - gm/ID
     - 1/V
   * - ``gm_gds``
     - Intrinsic gain gm/gds
     - 1
   * - ``ft``
     - Transit frequency gm/(2 pi cgg), from the intrinsic ``cgg``
     - Hz
   * - ``gm_w`` and the like
     - A column divided by the finger width
     - unit of the column per um

A device of several fingers is looked up at its finger width, and its totals
are the values of one finger times the number of fingers. The input pair of
the first cut (560 um in 56 fingers) is therefore looked up at
``finger_um = 10``.

We size at the design corner by gm/ID, which fixes ID/W. A device of fixed
size and current keeps its density at every other corner while its gm/ID
moves, so the other corners are looked up at the same ID/W (Design review of
the Miller OTA, finding DR6). For a PMOS pair 2 um long at gm/ID = 19 this
gives:

.. code-block:: python

   from truslew import gmid

   tt = gmid.load("build/tables", "sg13_hv_pmos", "tt")
   pair = tt.curve(27, 2, 1.0, 0, 10)
   density = pair.by_gm_id(19, "id_w")          # 2.481e-08 A/um
   pair.by_gm_id(19, "vgs")                     # 0.650 V

   ss = gmid.load("build/tables", "sg13_hv_pmos", "ss")
   ss.curve(125, 2, 1.0, 0, 10).by_density(density, "gm_id")   # 14.39

At ff, -40 C the same density gives a gm/ID of 23.77.

A lookup outside the swept range raises ``gmid.TableError`` and is never
extrapolated. This applies to L, VDS and VSB, to a VSB between its grid
lines, to a finger width or temperature that was not swept, and to a gm/ID or ID/W beyond the ends of the
curve. It matters most for lookups by gm/ID away from the design corner. At
ss, 125 C a PMOS finger of 10 um and 3 um long tops out at gm/ID = 17.79 in
our tables (the design review's probe found 17.7), so the lookup below is
refused:

.. code-block:: python

   ss.curve(125, 3, 1.0, 0, 10).by_gm_id(20, "id_w")
   # TableError: ... at 125 C, W = 10 um per finger, L = 3 um, VDS = 1 V, VSB = 0 V:
   # gm/ID = 20 is outside the swept range 0.3282 to 17.79

   tt.curve(27, 2, 1.0, 0, 7)
   # TableError: ...: finger width 7 um is not one of the swept finger widths 2.5, 5, 10 um

   tt.curve(27, 2, 1.0, 0.2, 10)
   # TableError: ...: VSB = 0.2 V lies between the grid lines 0 and 1 V, and the tables hold VSB only on their grid lines

Lookups by gm/ID only use the part of a curve from the peak of gm/ID towards
higher VGS. gm/ID first rises in weak inversion and then falls, so values
just below the peak occur twice along VGS.

The predictor reads the tables in this way for each device at each corner
(the sizing document, :doc:`sizing`).

Test excerpt
------------

The loader tests in ``tests/test_gmid.py`` run on a text excerpt of the tt
tables of both devices in ``tests/cases/gmid_excerpt`` and need no sweep,
apart from one test that checks the finger widths, the VDS range and the
overlap capacitances of the tables of ``make tables``. When no ``table.npy`` is present, ``gmid.load`` reads the text table
``table.dat`` in the same folder. The excerpt holds the points below, with the
measured columns rounded to five significant digits (about 830 kB per
device).

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Axis
     - Values
   * - Finger width
     - 2.5 and 10 um
   * - Temperature
     - 27 and 125 C
   * - L
     - the shortest L, 1 and 2 um
   * - VDS
     - 0.3 and 1.0 V
   * - VSB
     - 0 and 1 V
   * - VGS
     - 0 to 1.8 V

It is cut from the tables of ``make tables`` by ``python tables/excerpt.py
build/tables tests/cases`` and must be cut again whenever the sweep changes.

Largest gm/ID
-------------

The tables below give the largest gm/ID of each device at tt, VDS = 1.0 V and
VSB = 0 for a 10 um finger. They were written by ``python tables/summary.py``
from the tables of ``make tables``. The values are the same, to the digit
shown, as those of the earlier tables, which swept VGS in 10 mV steps.

.. include:: tables_max_gmid.rst

The figure shows both devices at tt, 27 C, VDS = 1.0 V and VSB = 0 for the
shortest L and for 1, 2 and 5 um, each with a 10 um finger. It was drawn by
``python tables/plot.py`` from the present tables, at commit 74bfa11, after
``pip install -e '.[doc]'`` added matplotlib to the virtual environment.

.. figure:: tables_gmid.png
   :alt: gm/ID against ID/W, fT and gm/gds against gm/ID for both devices

   gm/ID against ID/W, fT against gm/ID and gm/gds against gm/ID at tt,
   27 C, VDS = 1.0 V, VSB = 0 (solid sg13_hv_nmos, dashed sg13_hv_pmos),
   from ``python tables/plot.py``.

Both scripts must run again whenever the tables change.

Second simulation
-----------------

``truslew tables-check`` holds the tables against direct operating points of
the kit's models and runs in CI. Every case is a device of two fingers at tt,
27 C, VSB = 0 and gm/ID = 12. Three cases take one swept finger width each
(fingers of 2.5, 5 and 10 um in W = 5, 10 and 20 um) at L = 1 um and
VDS = 1.0 V. Five more, with 10 um
fingers, place VDS between grid lines (0.45, 0.9 and 2.6 V at L = 1 um) or L
between grid lines (1.25 and 2.5 um at VDS = 1.0 V).

For each case the command looks the point up in the table, then sweeps VGS of
the simulated device in 1 mV steps over 0.25 V either side of the table's VGS
to find where gm/ID is 12. It runs an ``op`` there and compares ID/W, gm/gds
and fT with the table, with the tolerances below. gm/gds gets more room
between VDS grid lines, because there it rests on the cubic in VDS.

.. table:: Tolerances of ``truslew tables-check``

   ===========================================  ===========
   figure                                       tolerance
   ===========================================  ===========
   gm/ID of the simulated operating point       0.2 % of 12
   ID/W and fT                                  1 %
   gm/gds, VDS on a grid line                   1 %
   gm/gds, VDS between grid lines               2 %
   ===========================================  ===========

A case that misses fails the command unless it is listed in
``signoff/pending`` as ``truslew:miss/tables-point-DEVICE-wW-ngN``, with
``-lL`` or ``-vdsV`` added for the cases off L = 1 um or VDS = 1.0 V.

Narrow fingers are swept now, and the check passes at every finger width. The
earlier tables held one 10 um finger only, and a device of 2.5 um fingers
missed them by up to 10.7 % (fT of sg13_hv_nmos), because the model's
narrow-width terms move it. Those two misses have left the pending list.

The figures below were printed by ``truslew tables-check --out /tmp/docs_tc``
at commit f7393dd (``git rev-parse --short HEAD``) on the tables of ``make
tables``. The command also prints the table and simulated values behind each
error.

.. list-table:: Second simulation at tt, 27 C, VSB = 0, gm/ID = 12, two fingers
   :header-rows: 1
   :widths: 16 8 8 8 10 10 10 8

   * - Device
     - W (um)
     - L (um)
     - VDS (V)
     - ID/W error
     - gm/gds error
     - fT error
     - Result
   * - sg13_hv_nmos
     - 5
     - 1
     - 1.0
     - 0.17 %
     - 0.01 %
     - 0.09 %
     - pass
   * - sg13_hv_nmos
     - 10
     - 1
     - 1.0
     - 0.16 %
     - 0.01 %
     - 0.09 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 1
     - 1.0
     - 0.15 %
     - 0.01 %
     - 0.08 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 1
     - 0.45
     - 0.10 %
     - 0.17 %
     - 0.07 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 1
     - 0.9
     - 0.14 %
     - 0.02 %
     - 0.08 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 1
     - 2.6
     - 0.12 %
     - 0.02 %
     - 0.07 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 1.25
     - 1.0
     - 0.05 %
     - 0.05 %
     - 0.01 %
     - pass
   * - sg13_hv_nmos
     - 20
     - 2.5
     - 1.0
     - 0.12 %
     - 0.03 %
     - 0.06 %
     - pass
   * - sg13_hv_pmos
     - 5
     - 1
     - 1.0
     - 0.08 %
     - 0.06 %
     - 0.03 %
     - pass
   * - sg13_hv_pmos
     - 10
     - 1
     - 1.0
     - 0.09 %
     - 0.07 %
     - 0.03 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 1
     - 1.0
     - 0.09 %
     - 0.07 %
     - 0.03 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 1
     - 0.45
     - 0.09 %
     - 0.23 %
     - 0.04 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 1
     - 0.9
     - 0.09 %
     - 0.03 %
     - 0.03 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 1
     - 2.6
     - 0.08 %
     - 0.01 %
     - 0.03 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 1.25
     - 1.0
     - 0.11 %
     - 0.11 %
     - 0.05 %
     - pass
   * - sg13_hv_pmos
     - 20
     - 2.5
     - 1.0
     - 0.04 %
     - 0.02 %
     - 0.02 %
     - pass

The largest error is 0.23 %, on gm/gds of sg13_hv_pmos at VDS = 0.45 V.
After sg13_hv_nmos gained the lines at 0.5 and 4 um, the command printed the
same errors, to the digit shown, for every case.
