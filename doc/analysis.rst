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
