=====================
rppd and cap_cmim
=====================

The predictor takes the nulling resistor R_Z (the kit's rppd) and the Miller
capacitor C_C (cap_cmim) at the res and cap corner of each corner of the
specification, at -40, 27 or 125 C. These values come from ngspice and are
never typed in. They are build products under ``build/passives`` and are not
committed.

What is measured
----------------

``tables/passives.sp`` is run once per passive corner of the kit (typ, bcs and
wcs), each run in its own folder ``build/passives/<corner>``. The run loads
``.lib cornerRES.lib res_<corner>`` and ``.lib cornerCAP.lib cap_<corner>``
once and steps the drawn sizes below and the temperature (-40, 27 and 125 C)
inside one ngspice session.

.. table:: Sizes and measurements of the passive runs

   ========  ==================  ===================  =====================================
   device    W (um)              L (um)               measurement
   ========  ==================  ===================  =====================================
   rppd      1, 2                2, 5.5, 10, 20       V/I of an operating point at 10 mV,
                                                      body (b = 0) tied to the low end
   cap_cmim  7, 20, 43.2, 70     7, 20, 43.2, 70      Im(I)/(2 pi f V) of an AC point at
                                                      1 MHz and 1 V
   ========  ==================  ===================  =====================================

The kit's minimum for rppd is 0.5 um in W and L, and the widths stay near the
1 um of R_Z for the reason given below. The capacitor sizes lie inside the 7
to 75 um that the kit's model file gives for its MIM capacitors, and under
the 8 pF of the kit's layout generator. The 55 mOhm in series with the plate
moves the capacitance by about 1e-12.

Each run writes ``rppd.dat`` (columns ``temp_c w_um l_um r_ohm``) and
``cap_cmim.dat`` (``temp_c w_um l_um c_farad``), one row per size and
temperature.

The fit
-------

``truslew.passives`` fits each corner and temperature by least squares on the
relative error::

    R = sheet * L / W + 2 * head / W            (Ohm, with W and L in um)
    C = area * W * L + perimeter * 2 * (W + L)  (fF, with W and L in um)

The sheet is in Ohm/sq, the head (one end) in Ohm*um, the area in fF/um2 and
the perimeter in fF/um. The misfit column is the largest relative misfit over
the measured sizes.

The capacitor form is the kit's own, so it fits to rounding. The resistor
form is not quite the kit's. The kit's rppd conducts over W + 0.012 um (6 nm
in the subcircuit and 6 nm more in the r3_cmc model), which a term in 1/W
cannot follow over all widths. The fitted sheet is therefore 0.9 % below the kit's
rsh_rppd, and the fit is 0.3 % high at W = 1 um and 0.3 % low at 2 um. A
design resistor outside 1 to 2 um wide carries a larger error. At the kit's
minimum of 0.5 um the fit reads 1.4 % high, and at 4 um 0.6 % low.

The table
---------

The fit below was printed by ``python -m truslew.passives --out
build/passives`` (which ``make passives`` runs) and is kept in
``build/passives/fit.txt``.

.. table:: Fitted rppd and cap_cmim at each passive corner and temperature

   ======  ========  =========  =========  ==========  =========  ==========  ==========
   corner  temp (C)  sheet      head       R misfit    area       perimeter   C misfit
                     (Ohm/sq)   (Ohm*um)   (%)         (fF/um2)   (fF/um)     (%)
   ======  ========  =========  =========  ==========  =========  ==========  ==========
   typ     -40       255.206    37.228     0.294       1.49965    0.03999     0.0000
   typ     27        257.679    35.001     0.294       1.50000    0.04000     0.0000
   typ     125       262.961    31.742     0.295       1.50056    0.04001     0.0000
   bcs     -40       229.686    37.228     0.293       1.34969    0.03999     0.0000
   bcs     27        231.911    35.001     0.294       1.35000    0.04000     0.0000
   bcs     125       236.665    31.742     0.294       1.35050    0.04001     0.0000
   wcs     -40       280.727    37.228     0.294       1.64962    0.03999     0.0000
   wcs     27        283.446    35.001     0.295       1.65000    0.04000     0.0000
   wcs     125       289.258    31.742     0.295       1.65061    0.04001     0.0000
   ======  ========  =========  =========  ==========  =========  ==========  ==========

The sheet rises with temperature (170 ppm/K in the kit) and the head falls
(-950 ppm/K), so a short resistor moves less with temperature than a long
one. The res corners move only the sheet. The cap corners scale only the
area, by 0.9 and 1.1. The perimeter term of 40 aF/um is the same at every
corner, and the capacitor moves by less than 0.05 % between -40 and 125 C.

For the chosen sizing in ``design/ota/sizing.toml`` (rppd 1 x 15.25 um,
cap_cmim 46.135 x 46.135 um), ``passives.load()`` on this fit gives R_Z from
3577 Ohm (bcs, -40 C) through 4000 Ohm (typ, 27 C) to 4475 Ohm (wcs, 125 C),
and C_C from 2.881 pF (bcs) through 3.200 pF (typ) to 3.519 pF (wcs). R_Z
lies between the measured strips of 10 and 20 um.

Use
---

``passives.load()`` reads all three corners and returns a ``Passives``.
``resistance(res_corner, temp, w_um, l_um)`` gives Ohm and
``capacitance(cap_corner, temp, w_um, l_um)`` gives farad, and
``sheet``, ``head``, ``area`` and ``perimeter`` take a corner and a
temperature. A corner or a temperature that was not swept, a size below the
kit's minimum, and a missing, garbled or incomplete file each raise
``PassiveError`` with a one-line message that names the file. Nothing is
extrapolated in corner or temperature.

``tests/test_passives.py`` holds the fit to the checks below, at the sizes of
the first cut (rppd 1 x 5.5 um, cap_cmim 43.2 x 43.2 um).

.. table:: Checks of the fit in ``tests/test_passives.py``

   ===================================================  ==========================  =========
   check                                                against                     tolerance
   ===================================================  ==========================  =========
   R and C of the first cut's sizes at typ, 27 C        a separate ngspice run      0.5 %
   sheet and area of each corner at 27 C                rsh_rppd and cap_carea of   1 %
                                                        the kit's corner libraries
   R and C of each corner at 27 C                       the order bcs < typ < wcs   none
   ===================================================  ==========================  =========
