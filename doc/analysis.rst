=============================================
Reverse-direction analysis of the input pair
=============================================

In a Miller amplifier the whole current in the compensation capacitor C_C is
delivered by the input pair. The pair therefore cannot sit balanced while the
output moves, and the error voltage across it grows with the signal frequency.
The pair's transfer curve turns that error into a third harmonic, an excess
phase that depends on amplitude, and a slew limit. ``truslew.equations`` puts
numbers on these effects, first for the bipolar pair of Barrie Gilbert's
column "Are Op Amps Really Linear?" and then for the MOS pairs that we
actually build.

The column's argument
---------------------

The column works backwards. It assumes that the output is a perfect sinusoid
``E sin wt`` and asks what input the amplifier needs to produce it. The
forward problem leads to a transcendental equation, while the reverse one
only needs the pair's inverse transfer curve.

The capacitor current is ``I_ac = E w C_C cos wt`` (equation (3) of the
column), and the pair's mirror must supply it. The column writes the two
collector currents as ``(1 + X) I_T/2`` and ``(1 - X) I_T/2``, so that
``I_ac = X I_T`` (equation (11)). X is the modulation factor. It is zero when
the pair is balanced and reaches 1 when the whole tail current I_T flows in
one side. From the exponential law the pair needs the input (equation (9))::

    DV = VT ln((1 + X)/(1 - X)) = 2 VT arctanh(X)

With the small-signal unity-gain frequency ``w1 = I_T/(2 VT C_C)`` the
modulation factor becomes::

    X = (w/w1) (E/(2 VT)) cos wt

The input is the feedback fraction of the output plus this error voltage,
``V_IN = (E/G) sin wt + DV``. Expanding arctanh to its cubic term and
splitting ``cos^3 = (3/4) cos + (1/4) cos 3`` gives the column's two results.
The third harmonic, referred to the input's fundamental, is equation (19)::

    HD3 = G (1/48) (E/VT)^2 (w/w1)^3

The cubic term also adds to the quadrature part of the fundamental, so the
phase of the input against the output is equation (17)::

    phi = arctan( G (w/w1) (1 + (1/16) (w/w1)^2 (E/VT)^2) )

Without the bracket this is the linear phase of equation (8). The excess
grows with the square of the amplitude, which is the amplitude-to-phase
conversion that the column warns about.

Once X reaches 1 the pair is fully switched and the capacitor is charged by
I_T alone. The slew rate is then ``I_T/C_C = 2 w1 VT``, and for a given w1 it
can only be raised by raising w1.

The MOS pair
------------

The same argument carries over to the square-law pair. With each device at
I_T/2 and overdrive Vov at balance, and ``u = DV/Vov``, the pair gives::

    X = u sqrt(1 - u^2/4)

The pair is fully switched at ``u = sqrt(2)``, where X reaches 1. Solving for
u gives the exact inverse and its series, which sympy derives in the module::

    DV = Vov sign(X) sqrt(2 (1 - sqrt(1 - X^2)))
       = Vov (X + X^3/8 + 7 X^5/128 + ...)

The pair's gm into the mirror is I_T/Vov, so ``w1 = I_T/(Vov C_C)`` and
``X = (w/w1) (E/Vov) cos wt``. Vov takes the place of 2 VT, and the cubic
coefficient is 1/8 in place of 1/3. Following the same steps as the column
gives::

    HD3   = G (1/32) (E/Vov)^2 (w/w1)^3
    phi   = arctan( G (w/w1) (1 + (3/32) (w/w1)^2 (E/Vov)^2) )
    slew  = I_T/C_C = w1 Vov

For the same w1 a MOS pair therefore slews faster than a bipolar one by the
ratio Vov/(2 VT), and its third harmonic falls with the square of Vov.

In weak inversion the MOS pair follows the exponential law with a slope
factor n, so every bipolar result holds with VT replaced by n VT. The module
computes this form by calling the bipolar one with n VT.

The factors 1/48 and 1/32 come straight from the series. For the bipolar
pair the cubic coefficient 1/3 is multiplied by the third-harmonic share 1/4
of ``cos^3``, and by a further 1/4 because X carries ``E/(2 VT)``. For the
MOS pair the coefficient 1/8 is multiplied by 1/4 alone. The phase factors
1/16 and 3/32 follow in the same way from the fundamental share 3/4. The
tests take these coefficients from sympy and hold the closed forms to them.

Exact evaluation
----------------

The closed forms keep only the cubic term and neglect the quadrature part of
the fundamental, so we also evaluate the reverse direction without
truncation. One period of X is sampled, the exact inverse of the pair
(arctanh or the square-law root) turns it into DV, and ``(E/G) sin wt`` is
added. An FFT of that input then gives the third harmonic against the full
fundamental, and the fundamental's phase against the output. Like the
column's equation (19), this HD3 is referred to the input.

At small amplitude the exact values and the closed forms agree closely, and
the tests compare them at one point for each pair law. Near the slew limit
the series no longer holds. The peak modulation ``(w/w1) E/(2 VT)`` then
approaches 1, arctanh rises much faster than its cubic term, and the exact
HD3 is several times the one from equation (19). When the peak of X reaches
1 the output can no longer be a sinusoid at all, and the module raises an
``AnalysisError`` instead of returning a number.

Reproduced figures
------------------

Every figure below was printed by ``truslew equations`` (run as
``python -m truslew.cli equations``), with VT computed at 27 C
(25.86 mV), G = 10 and w = w1/100. The tests hold the closed forms to the
column's five figures within 2 %.

.. table:: Third harmonic, bipolar pair

   =====  ==========  ========  =====  ===========  ========  =====
   E (V)  Column (%)  Eq. (19)  Exact  Column sim   Eq. (19)  Exact
                      (%)       (%)    (dBc)        (dBc)     (dBc)
   =====  ==========  ========  =====  ===========  ========  =====
   2.0    0.125       0.125     0.140  -55.6        -58.1     -57.1
   4.0    0.500       0.498     0.907  -42.0        -46.1     -40.9
   5.0    0.780       0.779     3.101  -34.6        -42.2     -30.2
   =====  ==========  ========  =====  ===========  ========  =====

.. table:: Phase of the input against the output, in degrees

   =====  ======  ========  =====  ======
   E (V)  Column  Eq. (17)  Exact  Linear
   =====  ======  ========  =====  ======
   2.0    6.01    5.92      5.94   5.71
   5.0    9.14    7.03      9.04   5.71
   =====  ======  ========  =====  ======

.. table:: Other figures of the column

   ==========================================  ======  =====================
   Case                                        Column  Ours
   ==========================================  ======  =====================
   HD3 of the bare pair at 18 mV (%)           1       1.009 (series),
                                                       0.979 (exact tanh)
   Slew of a 1 MHz amplifier, 2 w1 VT (V/us)   0.325   0.325
   ==========================================  ======  =====================

Equation (19) reproduces the column's three HD3 figures. The exact values
lie near the column's simulated ones (-57.1, -40.9 and -30.2 dBc against
-55.6, -42.0 and -34.6 dBc), and at 5 V the exact HD3 of 3.101 % shows how
far the series has drifted from the 0.779 % of equation (19).

The column's phases are the exception. Its own equation (17) gives 5.92 and
7.03 degrees, not the 6.01 and 9.14 degrees that its text quotes. Our exact
evaluation gives 5.94 and 9.04 degrees, close to the quoted values, so those
were probably not obtained from the truncated series. Both sets are printed
side by side, and neither gates anything.

The OTA
-------

The bipolar figures prove the method, but they do not size our amplifier. In
the PMOS-input Miller OTA the second stage, not the input pair, sets HD3 at
the specification's point, and the pair sits in moderate inversion, where
neither the square law nor the exponential law holds. The predictor therefore
works the reverse direction numerically (``hd3_terms`` in
``truslew.predict``), with two terms. The pair term inverts the pair's
transfer curve from the gm/ID tables, and the second-stage term follows M6
through the output swing. The hd3 row is the sum of the two terms in
magnitude. The sizing document describes both terms (section HD3) and holds
them against the hd3 bench (section HD3 against the bench).

The slewing phase
-----------------

The column's slew limit, ``I_T/C_C``, is the slope that the output keeps once
the pair has switched. Our slew bench steps the follower's input by 1 V into
10 pF and 10 kOhm and reads two figures from each edge: the 20 to 80 %
average that the specification's rows use, and the slope over the 20 ns
before the last crossing of the 80 % level, which our own rows
slew_rise_phase and slew_fall_phase hold to 5 V/us. The two differ because
each edge starts with a phase that the pair does not set.

``make slew-phases`` runs the slew bench on the schematic at ss_3v0_125c,
ss_3v0_m40c and ff_3v0_m40c with a 0 V source in series with the drain of
each device, the gates of M1, M2 and M6 and C_C, and prints the mean currents
and slopes over each phase window (build/slew_phases). It does so twice: for
the sizing of d8d9e53 (pair 320/2, C_C 1.8 pF, I_T 20 uA, I6 175 uA) and for
the present one. The figures of d8d9e53's sizing and of the sizing of 6ff76b5
(pair 160/1, C_C 1.6 pF, I6 200 uA) come from a local run on 6ff76b5, those
of the present sizing from the run named with them. The measured C_C includes the corner's
cap_cmim, so it reads 1.98 pF for d8d9e53's sizing at the ss corners and 1.62
pF at ff_3v0_m40c.

.. figure:: slew_d8d9e53_rise.png

   Rising edge of the sizing of d8d9e53, generated by benches/slew_phases.py.

Rising edge
~~~~~~~~~~~

The step pulls n1 down through the pair and the mirror, so M6 turns off and M7
alone charges CL and C_C. In d8d9e53's sizing M6 stays under a tenth of M7's
current from about 3 ns to 33, 35 and 40 ns after the edge, and OUT climbs at
14.2 to 14.9 V/us, to 38 to 49 % of the step. M7 gives 164 to 167 uA, and the
load resistor returns 31 to 35 uA while OUT is below VCM. The ratio ``(I7 - I6
- I_load)/(CL + C_C)`` gives 16.6 V/us, more than the measured slope, because
n1 falls in this phase and C_C sees a larger swing than OUT. Once n1 recovers,
M6 comes back at 110 to 123 uA and the output stalls. The slowest 5 ns slope
is 3.1 to 3.8 V/us, 53 to 64 ns after the edge.

Only then does the pair-limited slewing phase follow. At ss_3v0_125c the mean
currents over its window are:

===================  =========  =========
current              d8d9e53    6ff76b5
===================  =========  =========
M5 before the edge   20.07 uA   20.07 uA
M5 in the window     18.44 uA   18.09 uA
M1                   12.35 uA   15.71 uA
M2 (the off device)  0.72 uA    0.59 uA
M2's gate            5.57 uA    2.02 uA
C_C                  11.27 uA   14.97 uA
OUT slope            5.07 V/us  7.38 V/us
===================  =========  =========

The tail node follows OUT at 5.1 V/us, so the off device's gate, which holds
1.09 pF in d8d9e53's sizing, takes 5.6 uA of the tail current. What M1 passes
reaches n1 through the mirror and C_C takes what M2 and M6's gate leave. n1
also keeps falling at 0.5 to 1.0 V/us, so the output moves at the C_C current
over C_C less the fall of nz: ``11.27/1.98 - 0.62 = 5.07 V/us``. The column's
``I_T/C_C`` gives 10.1 V/us at this corner, twice the slope.

M5 loses 1.4 to 1.9 uA during the edge, and the split of its change shows
that its gate does this, not its drain. M7's drain rises by 1 V and its
overlap capacitance lifts IBIAS by 7 to 9 mV, which only M8's diode pulls
back. M5 stays in saturation over the whole window (VSD 0.40 to 0.62 V
against a saturation voltage of 0.14 to 0.20 V). Settled at the top of the
step its VSD is 0.21 V at ss_3v0_m40c against 0.14 V, so the input range
leaves it 70 mV there.

The sizing of 6ff76b5 had a quarter of the pair's gate area, and the off
gate held 0.28 pF. The tail took 2.0 uA, C_C received 15.0 uA and the
slewing phase read 7.38, 7.71 and 8.90 V/us. The M7 phase ended after 8 to
14 ns at 8 to 20 % of the step, and no stall followed it.

The present sizing keeps the pair of 6ff76b5 (160/1 um) with an I_T of
30 uA, an I6 of 375 uA and a C_C of 2.2 pF. Its figures and plots below come
from a local run of ``make slew-phases`` on the working tree after cf6b15f,
on the schematic. The script of cf6b15f stopped on this sizing, because it
needed M6 to fall below a tenth of M7's current after the rising edge. The
script of that run leaves the markers of M7's lone phase blank where M6
never does.

On the rising edge M5 gives only 22.6 to 24.3 uA in the slewing phase,
against 30 uA at rest, because IBIAS rises by 15 to 20 mV and M5's VSD falls
to 0.39 to 0.58 V. What M1 and M2 leave of it, 1.8 to 2.1 uA, charges the
tail node (0.23 to 0.24 pF). The off gate of M2 draws 2.0 to 2.4 uA of that
(0.26 to 0.28 pF), and M1's gate gives a little back. C_C receives 19 to
21 uA and the slewing phase reads 7.74, 7.88 and 8.95 V/us.

M6 no longer turns off at every corner. At ss_3v0_125c it falls no lower
than 81 uA, 23 % of M7, 5.8 ns after the edge, so that corner has no M7
phase. At the two -40 C corners M6 stays below a tenth of M7 for only about
2 ns (3.7 to 6.0 ns after the edge), while OUT climbs at 30 V/us to 9 to 10 %
of the step. A shallow stall (6.10 to 8.70 V/us over 5 ns, 15.5 to 20.3 ns
after the edge) follows at every corner before the line sets in. At
ss_3v0_125c the stall is searched for from M6's least current on.

.. figure:: slew_rise.png

   Rising edge of the present sizing on the schematic, generated by benches/slew_phases.py.

Falling edge
~~~~~~~~~~~~

The falling step turns M2 fully on as the tail follows the input down, and the
tail's charge runs into n1, which drives M6 to 2.7 to 7.1 mA for a few ns in
d8d9e53's sizing. OUT drops by 0.58 to 0.87 V within 5 to 7 ns and then comes
back by 0.13 to 0.34 V before the slewing phase sets in. The bench's 20 to 80
% span begins inside that dip, which is why the average (8.7 to 11.7 V/us)
reads above the slewing phase (6.6 to 8.0 V/us).

In the slewing phase M2 carries 14.6 to 15.3 uA into n1, and C_C takes it. M1
is off, but its gate is OUT, which falls away from the tail, so M1's gate
capacitance (1.04 to 1.15 pF) draws 6.9 to 8.2 uA of the tail current. M5
rises to 21.6 to 22.2 uA, because OUT's fall pulls IBIAS down by 7 to 10 mV.
The slope is close to ``I5/(C_C + C_gs1)``, 6.9 V/us against the measured 6.6
V/us at ss_3v0_125c. In the sizing of 6ff76b5 M1's gate held 0.28 to 0.31 pF
and drew 2.9 to 3.6 uA, the dip was 0.31 to 0.42 V, and the slewing phase
read 9.69, 10.31 and 12.31 V/us.

In the present sizing M5 rises to 37 to 40 uA, M1's gate draws 3.8 to 4.9
uA, C_C takes 31 to 33 uA, and the slewing phase reads 12.40, 13.35 and
16.27 V/us. M6 peaks at 1.3 to 2.2 mA, and OUT drops by 0.26 to 0.32 V within
5.5 to 7.9 ns. It then comes back by only 5 to 47 mV, so the 20 to 80 %
average (10.96, 12.04 and 14.38 V/us) now reads below the slewing phase.

.. figure:: slew_fall.png

   Falling edge of the present sizing on the schematic, generated by benches/slew_phases.py.

The laws in the predictor
~~~~~~~~~~~~~~~~~~~~~~~~~

``truslew predict`` follows these findings. For each edge it works out the
charge that the tail current must deliver as the output moves from 0 to 100 %
of the step. That charge includes C_C against n1's drift, the tail node, and
the gate of the off device integrated from the gm/ID tables. M5's current
falls with the droop of IBIAS through M7's and M5's overlap capacitances, and
M8's gm restores it. Dividing by the tail current gives the time at which the
pair has paid for each point of the edge, and R_Z moves it by the drop of the
C_C current. The edge starts with a ramp at M7's limit, ``(I6 -
I_load)/(CL + C_C)``, or at M6's on the falling side, joins the pair's line
where the two meet, and on the rising side lags the line by the Miller loop's
time constant ``1/(2 pi UGF)``. Both bench figures are read from that
trajectory as the bench reads them, and each is the least of the pair's line
and the output stage's limit.

The rising delay (8 ns) and the falling delay (2 ns) of the ramps are fixed
numbers that were set against the bench of d8d9e53's sizing, not modelled.
The laws leave out the falling edge's dip and the output's return after it.

After extraction, and with the layout's parasitics in the prediction, the
rising slewing phase of the present sizing agrees with the bench within 1.2 %
at every corner and the falling one reads 4.3 to 6.6 % high (``truslew
bench-check --netlist layout --parasitics`` on the figures of the CI run on
a fresh clone of cf6b15f). On 13 sizings on the schematic (``make
slew-study`` in the same CI run) the median error of the slewing phases is
2.35 % on the rising edge and 3.37 % on the falling one, while the falling
average, which starts inside the dip, has a median error of 12.05 %. The document Sizing gives the comparison in full
(section Slew against the bench), and every miss stands in the pending list
with both values.
