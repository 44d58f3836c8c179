============
gm/ID tables
============

The sizer does not solve device equations. It reads every small-signal figure
of sg13_hv_nmos and sg13_hv_pmos from tables that ngspice writes with the
kit's PSP models. A table holds one device at one process corner of
cornerMOShv (tt, ss, ff, sf or fs), swept over temperature, L, VDS, VSB and
VGS for a single device of W = 10 um with one finger. The tables are build
products under ``build/tables`` and are not committed.

The grid
--------

Every table has the same axes, apart from the shortest L.

.. list-table::
   :header-rows: 1
   :widths: 20 10 46 14

   * - Axis
     - Column
     - Values
     - Unit
   * - Temperature
     - ``temp``
     - -40, 27, 125
     - C
   * - L of sg13_hv_nmos
     - ``l``
     - 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10
     - um (stored in m)
   * - L of sg13_hv_pmos
     - ``l``
     - 0.4, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10
     - um (stored in m)
   * - VDS
     - ``vds``
     - 0.3, 1.0, 1.8
     - V
   * - VSB
     - ``vsb``
     - 0, 1
     - V
   * - VGS
     - ``vgs``
     - 0 to 3.6 in steps of 10 mV (361 points)
     - V

That makes 58,482 rows and about 14 MB for each of the ten tables.

The columns
-----------

Each grid point stores the ten operating-point values below. Those marked as
per W = 10 um belong to the whole 10 um device, and the loader divides them by
10 when a value per um is asked for.

.. list-table::
   :header-rows: 1
   :widths: 10 50 8 14

   * - Column
     - Meaning
     - Unit
     - Per W = 10 um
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
     - Total gate capacitance
     - F
     - yes
   * - ``cgs``
     - Gate-source capacitance
     - F
     - yes
   * - ``cgd``
     - Gate-drain capacitance
     - F
     - yes
   * - ``cdd``
     - Drain capacitance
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

The PMOS tables hold positive magnitudes throughout. The deck applies VGS,
VDS and VSB with the sign of the device and writes their magnitudes, and PSP
reports ``ids``, ``vth`` and ``vdss`` of a PMOS as positive values already, so
the same code reads both devices.

Running the sweep
-----------------

``make tables`` starts one ngspice run per device and corner, ten in all, and
runs them in parallel (``-j`` defaults to the number of cores). Each run uses
one ngspice thread and its own folder ``build/tables/DEVICE_CORNER``, where
``tables/run.sh`` fills in the deck ``tables/sweep.sp`` and copies the kit's
``.spiceinit``. A run loads the models once and loops over the grid inside
the ngspice control block. The folder then holds the filled-in deck, the
ngspice log ``sweep.out`` and the table ``table.dat``.

We measured the whole sweep by running ``rm -rf build/tables`` followed by
``make tables`` on this machine's 8 cores. Over three such runs it took 2.86
to 2.94 s of wall clock for all ten tables. The target prints its own time
in whole seconds and showed 2 s. A second ``make tables`` with nothing
changed does nothing.

Note that ngspice exits with status 0 after most errors, so ``run.sh`` also
searches the log and fails the run on an error line. The table only gets its
final name ``table.dat`` after a clean run, so a failed or interrupted run is
repeated by the next ``make tables``. Make only watches ``tables/sweep.sp``
and ``tables/run.sh``, so after a PDK update we remove ``build/tables`` to
force a new sweep.

Using the tables
----------------

``truslew.gmid`` loads one table with ``gmid.load("build/tables", device,
corner)``. ``Table.curve(temp, l_um, vds, vsb)`` returns the curve along VGS
at one bias point. The temperature must be one of the swept values, while L
is interpolated on a log scale and VDS and VSB linearly. A curve gives its
values by gm/ID with ``by_gm_id(gm_id, quantity)`` and by current density
with ``by_density(id_w, quantity)``, and ``max_gm_id()`` returns the largest
gm/ID it reaches. The quantities are the columns above and the following
derived ones.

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
     - Transit frequency gm/(2 pi cgg)
     - Hz
   * - ``gm_w`` and the like
     - A column divided by W
     - unit of the column per um

We size at the design corner by gm/ID, which fixes ID/W. A device of fixed
size and current keeps its density at every other corner while its gm/ID
moves, so the other corners are looked up at the same ID/W (Truslew
architecture, section gm/ID tables, and Design review of the Miller OTA,
finding DR6). For a PMOS pair 2 um long at gm/ID = 19 this gives:

.. code-block:: python

   from truslew import gmid

   tt = gmid.load("build/tables", "sg13_hv_pmos", "tt")
   pair = tt.curve(27, 2, 1.0)
   density = pair.by_gm_id(19, "id_w")          # 2.494e-08 A/um
   pair.by_gm_id(19, "vgs")                     # 0.650 V

   ss = gmid.load("build/tables", "sg13_hv_pmos", "ss")
   ss.curve(125, 2, 1.0).by_density(density, "gm_id")   # 14.38

At ff, -40 C the same density gives a gm/ID of 23.76.

A lookup outside the swept range raises ``gmid.TableError`` and is never
extrapolated. This applies to L, VDS and VSB, to a temperature that was not
swept, and to a gm/ID or ID/W beyond the ends of the curve. It matters most
for lookups by gm/ID away from the design corner. At ss, 125 C a PMOS 3 um
long tops out at gm/ID = 17.79 in our tables (the design review's probe
found 17.7), so the lookup below is refused:

.. code-block:: python

   ss.curve(125, 3, 1.0).by_gm_id(20, "id_w")
   # TableError: ... at 125 C, L = 3 um, VDS = 1 V, VSB = 0 V:
   # gm/ID = 20 is outside the swept range 0.3282 to 17.79

Lookups by gm/ID only use the part of a curve from the peak of gm/ID towards
higher VGS. gm/ID first rises in weak inversion and then falls, so values
just below the peak occur twice along VGS.

Largest gm/ID
-------------

The tables below give the largest gm/ID of each device at tt, VDS = 1.0 V and
VSB = 0. They were written by ``python tables/summary.py`` from the tables of
``make tables``.

.. include:: tables_max_gmid.rst

The figure shows both devices at tt, 27 C, VDS = 1.0 V and VSB = 0 for the
shortest L and for 1, 2 and 5 um. It was drawn by ``python tables/plot.py``
from the tables of ``make tables``.

.. figure:: tables_gmid.png
   :alt: gm/ID against ID/W, fT and gm/gds against gm/ID for both devices

   gm/ID against ID/W, fT against gm/ID and gm/gds against gm/ID at tt,
   27 C, VDS = 1.0 V, VSB = 0 (solid sg13_hv_nmos, dashed sg13_hv_pmos),
   from ``python tables/plot.py``.

Both scripts need numpy and matplotlib and must run again whenever the
tables change.

Second simulation
-----------------

The check at tt, 27 C, L = 1 um, VDS = 1.0 V and gm/ID = 12 against a direct
operating point is run by ``truslew tables-check`` in CI. For each device the
command finds the VGS at which gm/ID is 12 in a 1 mV DC sweep of the simulated
device, runs an ``op`` there and compares ID/W, gm/gds and fT with the table
within 1 %.

The specified device is W = 5 um in 2 fingers. Its 2.5 um fingers are
narrower than the table's 10 um finger, and the model's narrow-width terms
move it by more than 1 %, so both devices miss. The misses stay in the
pending list under ``truslew:miss/tables-point-*``. A second case with
W = 20 um in 2 fingers, whose fingers equal the table's, agrees within
0.21 %. The table and its lookup are therefore right, and the difference is
the finger width. The sizer will have to look a device up at its own finger
width, or keep fingers near 10 um.

The figures below were printed by ``truslew tables-check`` on the tables of
``make tables``.

.. table:: Second simulation at tt, 27 C, L = 1 um, VDS = 1.0 V, gm/ID = 12, two fingers

   ============  ======  ===========  ==========  ==========  =======
   device        W (um)  quantity     table       op          error
   ============  ======  ===========  ==========  ==========  =======
   sg13_hv_nmos  5       ID/W (A/um)  9.297e-07   1.012e-06   8.90 %
   sg13_hv_nmos  5       gm/gds       112.89      104.96      7.02 %
   sg13_hv_nmos  5       fT (Hz)      7.228e+08   8.003e+08   10.72 %
   sg13_hv_nmos  20      ID/W (A/um)  9.297e-07   9.277e-07   0.21 %
   sg13_hv_nmos  20      gm/gds       112.89      112.89      0.00 %
   sg13_hv_nmos  20      fT (Hz)      7.228e+08   7.223e+08   0.07 %
   sg13_hv_pmos  5       ID/W (A/um)  2.675e-07   2.760e-07   3.21 %
   sg13_hv_pmos  5       gm/gds       874.66      825.77      5.59 %
   sg13_hv_pmos  5       fT (Hz)      1.878e+08   1.922e+08   2.34 %
   sg13_hv_pmos  20      ID/W (A/um)  2.675e-07   2.669e-07   0.20 %
   sg13_hv_pmos  20      gm/gds       874.66      874.78      0.01 %
   sg13_hv_pmos  20      fT (Hz)      1.878e+08   1.877e+08   0.06 %
   ============  ======  ===========  ==========  ==========  =======
