Benches
=======

The sized OTA is measured by testbenches drawn in xschem around its symbol
(``design/ota/ota.sym``). ``make benches`` netlists every schematic under
``benches/`` with xschem into ``build/benches/NAME.spice``, and
``signoff run signoff/ota.toml`` runs each deck at the 9 corners of the
specification and at the two crossings of its ranges that we added where rows
bind (see the document Corner crossings). Sign-off supplies the models, the temperature, ``.param vdd``
and the OTA's netlist, and drops the copy of the OTA that xschem expands into
the deck. Every row is held on the netlist that Magic extracts from the
layout, with wiring resistance and capacitance (the layout document).

Every bench has the same surroundings, which belong to the bench and never to
the cell:

========  ====================================================
node      source or load
========  ====================================================
VDD       ``{vdd}`` of the corner (3.0, 3.3 or 3.6 V)
VCM       ``{vdd/2}``
IBIAS     an ideal 10 uA sink to VSS
VSS       ground
OUT       10 kOhm in parallel with 10 pF, returned to VCM
========  ====================================================

The measurements sit in an ngspice control block on each schematic, and every
figure is printed as ``name = number``.

========  =====================================================  ==========================================
bench     circuit                                                prints
========  =====================================================  ==========================================
loop      unity feedback through INN, Tian's probe in the loop    dc_gain_db, ugf_mhz, pm_deg,
                                                                  gain_300k_db
slew      unity-gain follower, 1 V steps about VCM, 1 ns edges    sr_rise_vus, sr_fall_vus,
                                                                  sr_rise_phase_vus, sr_fall_phase_vus
supply    follower at VCM, operating point                        iq_ua
hd3       non-inverting gain of 10, 2 Vpp out at 100 kHz          hd3_dbc, hd2_dbc, e_out_v
psrr      follower at VCM, 1 V of AC on VDD                       psrr_db
offset    follower at VCM, operating point of a mismatch sample   vos_mv
========  =====================================================  ==========================================

Shunt resistance
----------------

``[spice]`` in ``signoff/ota.toml`` sets ``rshunt = 1e12`` for every bench,
and the open-loop deck of ``truslew predict-check``
(``tests/cases/open_loop_gain.sp``) sets the same option. The 1 TOhm from
every node to ground gives ngspice a DC path through the compensation node
nz. With the wire from R_Z to n1 open, nz has no other DC path and the run
would stop on a singular matrix (Design review of the Miller OTA, finding
DR5). Even with the chosen sizing intact, ngspice reported nz as singular at
ss_3v0_125c before gmin stepping found the operating point, and our ngspice
runner refuses any log with that warning. When ``truslew predict-check``
still ran decks of its own for the loop, slew and supply current, the shunt
moved none of their figures at tt and ff_3v0_m40c in the fourth digit.

At tt the shunt moves no figure by more than 1e-4 of its value, except the
systematic offset of 11 uV, which moves by 0.05 uV (the bench tests of
6949d61 for the first six rows and of ce47c92 for the last three, run with
``pytest -s``). Both runs predate the re-sizing of 6ff76b5, so the figures
are those of the previous sizing:

============  ===========  ===========
figure        with         without
============  ===========  ===========
dc_gain_db    75.2555      75.2558
ugf_mhz       16.0654      16.0655
pm_deg        73.2633      73.2629
sr_rise_vus   7.87174      7.87181
sr_fall_vus   10.0916      10.0916
iq_ua         205.760      205.755
hd3_dbc       -70.1046     -70.1042
psrr_db       123.389      123.396
vos_mv        0.0109433    0.0108902
============  ===========  ===========

The loop bench
--------------

The loop is closed from OUT to INN through a 0 V source, VPROBE, and a current
source, IPROBE, pushes into INN. The deck runs two AC analyses from 1 Hz to
1 GHz at 20 points per decade: the first with 1 V on VPROBE, the second with
1 A on IPROBE. With :math:`T_v = -v_{out}/v_{inn}` from the first run and
:math:`T_i = i_{probe}/(1 - i_{probe})` from the second, Middlebrook's
combination gives the loop gain

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

which holds whatever the impedances on either side of the probe. dc_gain_db is
:math:`|T|` at 1 Hz, ugf_mhz the first 0 dB crossing, and pm_deg is 180 degrees
plus the phase there. The phase is unwrapped from 1 Hz up (ngspice's ``cph``),
so a loop that has passed -180 degrees at its crossing reads a negative margin
and never a large positive one. gain_300k_db is :math:`|T|` at 300 kHz, which
no row holds. The corner crossings run the hd3 bench where it is least.

Two loops print no figure, so their rows fail. If the phase at 1 Hz is more
than 20 degrees away from 0, the inputs are swapped or the compensation path
is open, and the deck prints only that phase. A loop that never crosses 0 dB
in the sweep fails its measure, which voids the run.

The slew bench
--------------

VIN on INP steps from VCM - 0.5 V to VCM + 0.5 V at 0.5 us and back at 1.5 us,
and the transient runs to 2.5 us with a 1 ns maximum step. The output step of
each edge is taken from the settled output 10 ns before each edge and at the
end. If either output step is not between 0.9 and 1.1 V the output has not
followed the input, and the deck prints no figure.

The deck prints two figures for each edge. The average (sr_rise_vus and
sr_fall_vus, which the specification's slew rows read) runs from the first
crossing of the edge's 20 % level to the last crossing of its 80 % level, and
both crossings are searched within that edge's microsecond. The slewing phase
(sr_rise_phase_vus and sr_fall_phase_vus, which our own rows slew_rise_phase
and slew_fall_phase read) is the slope over the 20 ns before that last 80 %
crossing, from the output 20 ns earlier up to the 80 % level. It leaves out
M7's fast start and any stall on the rising edge and the early dip on the
falling one. An edge whose last 80 % crossing comes within 40 ns of its input
step has no slewing phase to speak of, so the deck gives the average for both
figures and says so in its log.

The falling edge is not monotonic. When VIN drops, the step couples through
C_C and M6 pulls OUT down within a few nanoseconds. With the previous sizing
(pair 320/2 um, C_C 1.8 pF) the output at tt dropped from 2.15 V to 1.475 V in
about 4 ns, came back to 1.654 V, and only then slewed at about 7.2 V/us. A
first-crossing measure of such an edge would read hundreds of V/us. Taking the
first crossing of the start level and the last of the end level can only
lengthen the span, but the span still contains the fast drop, so the average
(10.09 V/us at tt then) lies above the slope of the slewing part. A synthetic
edge that drops to 1.5 V, comes back to 1.65 V and slews at 5 V/us reads
8.10 V/us. That case is a listed miss
(``truslew:miss/bench-slew-dip-halfway-back``), and it is why the slewing
phase is printed as well.

The rising edge had two parts as well. At tt it first dipped to 1.09 V,
climbed at about 15 V/us to 1.66 V while the step pumped charge through the
pair, and only then slewed at about 5.2 V/us, from 1.7 to 2.0 V. Both
waveforms are those of the slew bench at tt at commit f14c191, with the
previous sizing. The edges of the present sizing, with their dip, fast start
and slewing phase metered device by device, are in the analysis document
(section The slewing phase).

The supply bench
----------------

The follower sits at VCM and the deck prints the operating point's
``-i(VDD)`` in uA. The 10 uA that IBIAS draws through M8 comes from VDD, so
the bias branch is included.

The hd3 bench
-------------

The OTA is a non-inverting amplifier with a gain of 10. RF = 90 kOhm runs from
OUT to INN and RG = 10 kOhm from INN to VCM, beside the usual load. VIN drives
INP with a sine about VCM whose amplitude is E RG/(RF + RG), with E = 1 V, so
OUT swings 2 Vpp at 100 kHz. The tone (``fin``), E (``eout``), RF and RG are
parameters of the deck, so the same bench can run away from the
specification's point.

The time step and the settling time follow from the closed loop's bandwidth.
With a feedback factor of 0.1 that bandwidth is a tenth of the UGF, from
1.07 MHz at ss_3v0_125c to 2.2 MHz at ss_3v6_m40c, so the loop's time constant
lies between 72 and 150 ns. The transient starts from the operating point with
the sine at zero phase and keeps nothing of its first 2 periods (20 us, over
130 time constants). It then records 8 periods at 512 samples each, with an
internal step of at most 10 ns (a seventh of the shortest time constant) and
reltol = 1e-5. ``linearize`` puts the record on the sample grid, and
``wrdata`` writes it with 15 digits per value to ``hd3.dat`` in the run folder.
The tone goes beside it in ``hd3_tone.txt``.

The times are worked out by ``.param`` lines and given to a ``.tran`` line,
not to a ``tran`` command in the control block, because a number substituted
into a control command keeps only six digits. A sample step of 19.5313 ns in
place of 19.53125 ns made the record 8.00002 periods long, and
``benches/fft.py`` refused it.

Sign-off runs ``benches/fft.py`` after each run of the deck, as the bench's
post script. The script checks that the samples are evenly spaced, that the
record holds a whole number of periods to within a thousandth of a sample, and
that there are at least 32 samples per period. It then takes one FFT of the
whole record, without a window. Because the sampling is coherent, the
fundamental falls exactly in bin 8 and its second and third harmonics in bins
16 and 24, so no harmonic leaks into another. It prints hd3_dbc and hd2_dbc
against the fundamental, and e_out_v, the fundamental's peak amplitude at OUT.
A missing, garbled or incoherent record makes the script exit with an error
and print nothing, so the row fails. hd3_dbc is negative by nature, so
``signoff/ota.toml`` lists it (with hd2_dbc) under ``as_printed``.

The psrr bench
--------------

The follower sits at VCM and VDD carries 1 V of AC on top of its DC value,
while VCM and IBIAS stay still. In a follower OUT/VDD is the supply gain
:math:`A_{dd}` over :math:`1 + A`, where :math:`A` is the loop gain, so the
deck prints psrr_db = -20 log10 \|OUT/VDD\| at 1 kHz. A good rejection is a
large positive number. An OUT that never answers has no AC at all, and the deck
then prints no figure.

Note that IBIAS is an ideal sink in every bench, so the gates of M5, M7 and M8
follow VDD exactly and the figure is optimistic. With IBIAS drawn through
220 kOhm to ground instead, the same bench read 95.75 dB at tt in place of
123.39 dB, still well above the 60 dB of the stretch row
(``tests/test_bench_psrr.py``, run with ``pytest -s`` on a clean clone of
fec9a39).

The offset bench
----------------

The follower is driven at INP by VIN, which sits at VCM, and the deck prints
vos_mv = OUT - VCM in mV from the operating point. That is the input offset to
within 1/A. Sign-off runs the deck 40 times at tt, each run with the kit's
mismatch libraries (``mos_tt_mismatch`` and the like) and its own seed from 1
to 40, and the stretch row takes 3 sigma about the mean. Without mismatch the
deck gives the systematic offset alone (11 uV at tt).

An OTA whose OUT is dead reads as no offset at all, because the load holds OUT
on VCM. The deck therefore raises VIN by 100 mV for a second operating point
and prints vos_mv only if OUT follows within 1 %.

Figures after extraction
------------------------

The CI run on a fresh clone of cf6b15f gave these figures on the extracted
netlist at the 9 corners of the specification and at the two crossings of
our own (ss_rbcs_cwcs_3v0_125c and ff_rwcs_cbcs_3v6_m40c, see Corner
crossings). Every binding row and both of our slewing-phase rows keep at
least 10 % of their limit at all 11. The layout document gives each row's
worst corner beside the schematic and the prediction (section Rows after
extraction).

=====================  =========  =========  =========  =========  =========  =========  =========
corner                 dc_gain    ugf        pm         slew_rise  slew_fall  hd3        iq
                       (dB)       (MHz)      (deg)      (V/us)     (V/us)     (dBc)      (uA)
=====================  =========  =========  =========  =========  =========  =========  =========
tt                     79.92      18.90      79.60      8.91       12.57      -82.47     421.28
ss_3v0_m40c            81.28      25.88      79.97      8.18       11.91      -81.92     420.24
ss_3v0_125c            77.49      12.73      83.86      8.20       10.94      -73.80     420.25
ss_3v6_m40c            81.59      26.18      79.89      8.25       11.95      -85.66     421.82
ss_3v6_125c            77.88      12.83      84.00      8.26       10.98      -79.28     421.49
ff_3v0_m40c            81.12      24.74      72.54      9.63       14.28      -83.50     421.20
ff_3v0_125c            77.23      14.01      72.46      9.71       13.06      -75.56     421.15
ff_3v6_m40c            81.42      24.95      72.61      9.71       14.34      -86.88     422.82
ff_3v6_125c            77.59      14.09      72.59      9.78       13.10      -80.63     422.41
ss_rbcs_cwcs_3v0_125c  77.49      11.68      79.68      8.23       10.63      -73.79     420.25
ff_rwcs_cbcs_3v6_m40c  81.42      29.57      70.65      9.74       14.86      -86.88     422.82
limit                  >= 70      >= 10      >= 60      >= 5       >= 5       <= -60     <= 800
=====================  =========  =========  =========  =========  =========  =========  =========

The DC gain at ff_3v0_125c, 7.23 dB above its limit, is the tightest figure,
then the UGF at ss_rbcs_cwcs_3v0_125c, 1.68 MHz above it. The two crossings
set the worst UGF, phase margin (70.65 degrees at ff_rwcs_cbcs_3v6_m40c),
falling slew and HD3.

=====================  ===============  ===============
corner                 slew_rise_phase  slew_fall_phase
                       (V/us)           (V/us)
=====================  ===============  ===============
tt                     8.82             13.17
ss_3v0_m40c            8.23             12.23
ss_3v0_125c            8.04             11.59
ss_3v6_m40c            8.29             12.30
ss_3v6_125c            8.09             11.64
ff_3v0_m40c            9.50             14.77
ff_3v0_125c            9.38             13.87
ff_3v6_m40c            9.57             14.85
ff_3v6_125c            9.44             13.93
ss_rbcs_cwcs_3v0_125c  8.06             11.56
ff_rwcs_cbcs_3v6_m40c  9.56             14.87
limit                  >= 5             >= 5
=====================  ===============  ===============

The rising slewing phase is slowest at ss_3v0_125c (8.04 V/us) and the
falling one at ss_rbcs_cwcs_3v0_125c (11.56 V/us). The rising phase lies
within 0.35 V/us of the rising average at every corner, while the falling
phase lies up to 0.93 V/us above the falling average, because the falling
average starts inside the edge's dip (the analysis document, section The
slewing phase).

The hd2 and e_out columns below are not in ``values.csv``. They come from the
hd3 bench's post log of the same CI run.

=====================  =========  =========  =========  =========
corner                 hd3        hd2        e_out      psrr
                       (dBc)      (dBc)      (V)        (dB)
=====================  =========  =========  =========  =========
tt                     -82.47     -70.71     0.9972     118.67
ss_3v0_m40c            -81.92     -72.08     0.9975     115.45
ss_3v0_125c            -73.80     -67.28     0.9950     115.60
ss_3v6_m40c            -85.66     -71.58     0.9976     119.72
ss_3v6_125c            -79.28     -66.26     0.9951     119.43
ff_3v0_m40c            -83.50     -74.43     0.9982     117.65
ff_3v0_125c            -75.56     -69.47     0.9964     117.69
ff_3v6_m40c            -86.88     -73.98     0.9982     121.34
ff_3v6_125c            -80.63     -68.50     0.9965     121.04
ss_rbcs_cwcs_3v0_125c  -73.79     -67.28     0.9951     115.60
ff_rwcs_cbcs_3v6_m40c  -86.88     -73.99     0.9982     121.34
limit                  <= -60     none       none       >= 60
=====================  =========  =========  =========  =========


HD3 is worst at ss_rbcs_cwcs_3v0_125c, 13.79 dB inside its limit, and
ss_3v0_125c reads the same within 0.01 dB, since the third harmonic does not
depend on R_Z at 100 kHz. The second harmonic is not a row of the
specification, but it is the larger one at every corner and reaches
-66.26 dBc at ss_3v6_125c. The psrr stretch row is met by 55.45 dB or more at
every corner.

The offset stretch row takes the 40 samples at tt. The 3-sigma band about
their mean runs from -2.22 to +2.01 mV, so the mean is -0.10 mV and the
standard deviation 0.71 mV. Sign-off judges the upper end, 2.01 mV, against
the 5 mV limit. The lower end is within 5 mV in magnitude as well.

Second simulations
------------------

Each kind of figure is compared at tt with a second simulation of the same
netlist (``tests/test_bench_loop.py`` and ``tests/test_bench_slew.py``, run
with ``pytest -s`` on a clean clone of 6949d61). These runs, like those of
ce47c92 below, predate the re-sizing of 6ff76b5, so their figures are those of
the previous sizing.

The loop figures are held against an open-loop AC run with the loop broken at
INN (``tests/cases/open_loop.sp``). A 1 GH inductor closes the loop at DC, INN
is driven through 1 F, so :math:`T = -v_{out}`, and a second OTA hangs its INN
on OUT as the closed loop's INN would. A swapped injection or a wrapped phase
would move these figures far outside the tolerances.

============  ========  =========  ==========  =========
figure        probe     open loop  difference  tolerance
============  ========  =========  ==========  =========
dc_gain_db    75.2555   75.2554    +0.0001 dB  0.5 dB
ugf_mhz       16.0654   16.0847    -0.12 %     3 %
pm_deg        73.263    73.166     +0.10 deg   2 deg
============  ========  =========  ==========  =========

The open loop needs both details. Without the second OTA on OUT it read 2.3 %
and 1.9 degrees away from the probe, and driven at INP with INN at AC ground
(the open-loop deck of ``truslew predict-check``) 5.4 % and 1.8 degrees
away, because M1's gate no longer loads OUT and half the signal skips the
mirror.

The slew figures are held against the slope of the same transient between its
30 % and 70 % levels, read from the waveform in Python. A tolerance of 20 %
still catches swapped edges (the falling figure is 32 % above the rising
edge's 30 to 70 % slope).

============  =======  ===========  ==========  =========
figure        bench    30 to 70 %   difference  tolerance
============  =======  ===========  ==========  =========
sr_rise_vus   7.872    7.625        +3.2 %      20 %
sr_fall_vus   10.092   8.796        +14.7 %     20 %
============  =======  ===========  ==========  =========

The falling edge differs most because its fast drop covers most of the 20 %
to 30 % band, as described above.

The figures of the three newer benches are compared at tt in
``tests/test_bench_hd3.py``, ``tests/test_bench_psrr.py`` and
``tests/test_bench_offset.py``, run with ``pytest -s`` on a clean clone of
ce47c92.

============  ===========  ==================================  ==========  =========
figure        bench        second simulation                   difference  tolerance
============  ===========  ==================================  ==========  =========
hd3_dbc       -70.105      -70.105, ngspice's ``fourier``      0.000 dB    1 dB
psrr_db       123.389      123.388, two open-loop AC runs      +0.001 dB   0.1 dB
vos_mv        1.05611      1.05611, OUT - VCM of the follower  0.0 uV      1 uV
vos_mv        1.05611      1.05629, open loop                  -0.017 %    1 %
============  ===========  ==================================  ==========  =========

ngspice's ``fourier`` reads the last period of the same transient at
2048 points, against the FFT of 8 periods in ``benches/fft.py``. The record's
floor, the median of the FFT bins between the first ten harmonics, lies at
-179 dBc, 109 dB below the third harmonic. Halving the largest step to 5 ns
moved hd3_dbc from -70.1046 to -70.1044 dBc, doubling the settling time to
4 periods moved it by less than 0.0001 dB.

The psrr figure is held against the textbook ratio of the differential gain to
the supply gain. Both come from AC runs of the open loop of
``tests/cases/psrr_open_loop.sp``, broken at INN like the loop's open loop,
with 1 V of AC first on the input and then on VDD. At 1 kHz the OTA has a
differential gain of 74.62 dB and a supply gain of -48.77 dB, so the ratio is
123.39 dB. The follower reads \|1 + A\| where the ratio has \|A\|, which at
75 dB of gain differs by 0.002 dB. Both figures are positive, as a good
rejection must be.

The offset is held on mismatch sample 3 (seed 3), which sign-off also draws.
Our own follower deck writes OUT and VCM at the operating point and the
difference is taken in Python, and an open-loop deck
(``tests/cases/offset_open_loop.sp``) holds INN at VCM and searches INP for the
point where OUT reaches VCM. The open loop differs from the follower by the
offset over the gain and by the common-mode shift over the CMRR, each well
under 0.1 %. Every deck prints the drawn threshold shift of all 161 devices of
the OTA, and the tests require the same draw in all three, because the draw
follows the order of the instances in the deck.

Tests of the measurements
-------------------------

The bench tests run the xschem netlist of each bench, as sign-off assembles
it, around synthetic OTAs made of ideal elements, and hold the printed figures
against the exact response.

========================================  ===========================================
case                                      result
========================================  ===========================================
two poles                                 dc gain, UGF and margin of the exact loop
three poles, past -180 at crossover       -28.1 degrees, as the exact loop
three crossings, later margin larger      the first crossing (89.8 degrees)
three crossings, later margin smaller     the first crossing (52.2 degrees)
loop above 0 dB up to 1 GHz               the measure fails
loop below 0 dB at 1 Hz                   the measure fails
inputs swapped                            no figure
edges of 4 and 9 V/us, both orders        each edge within 1 %
edges of 4.95 and 5.05 V/us               under and over the limit
ringing across the 80 % level             reads low
edge reaching 40 % and coming back        the measure fails
output that never moves                   the measure fails
stuck output with 10 mV glitches          no figure
falling dip back to the top               reads low
falling dip back halfway                  reads high, listed miss
tone with HD3 of -59.9 and -60.1 dBc      within 0.1 dB, each on its side of the limit
tone with HD2 alone                       HD3 below -120 dBc
tone at 500 kHz                           HD3 within 0.1 dB
psrr of 80 dB, flat or with a pole        within 0.01 dB of the exact follower
psrr of 59.9 and 60.1 dB                  each on its side of the limit
supply gain above the loop gain           a negative figure
OUT floating or stuck                     no psrr figure
offset of +1.5 and -1.5 mV                read with its sign
offset of 4.95 and 5.05 mV                under and over the limit
OUT floating                              no offset figure
========================================  ===========================================

``benches/fft.py`` has tests of its own (``tests/test_fft.py``) on synthetic
records: a third harmonic of -59.9 and -60.1 dBc reads within 0.1 dB of
each, HD2 and HD3 of -50 and -70 dBc read in their own bins in both orders,
and a record with only HD2 reads HD3 below -200 dBc. A record of 8.25 periods,
one cut short by a sample, one whose tone is 1 % off, one with 16 samples per
period or with uneven samples is refused, and so is a missing, binary or
garbled record or tone file.

Run times
---------

Each run of a deck is one ngspice process with one thread. The table gives
the median processor time in seconds of ``signoff sim signoff/ota.toml BENCH --corner
CORNER --schematic`` on one core, over three runs after a warm-up, at
ce47c92. It includes about half a second of sign-off's own work per call.

=======  ========  ============  ============  ===========================
bench    tt        ss_3v0_125c   ff_3v0_m40c   runs in ``signoff run``
=======  ========  ============  ============  ===========================
loop     1.2       1.0           0.8           11
slew     3.8       4.0           4.0           11
supply   0.9       1.1           0.9           11
hd3      15.8      15.1          15.3          11
psrr     0.9       0.9           0.8           11
offset   33.3                                  40 samples at tt, one call
=======  ========  ============  ============  ===========================

The hd3 bench dominates, at about 170 s of processor time over the 11
corners, and the offset bench's 40 samples take about 0.8 s each. Each fault
runs the loop or the slew bench again at every corner. With the two
crossings added, sign-off took 740 s in the CI run of cf6b15f (426 s for the
specification's benches, 313 s for the faults), against 685 s in the CI run
of 07b8293 at 9 corners (432 s and 252 s), both on 2 cores.

Faults
------

The sizing faults patch the loader of ``design/ota/sizing.toml``
(``tests/faults``), and their build is ``make netlist layout benches``, which
never runs the sizer, so each fault is judged on the extracted netlist of the
layout it implies. The layout fault patches the top cell's script to leave
out the via stack under the low end of R_Z, which opens the compensation node
in the layout alone. In the CI run on a fresh clone of cf6b15f six of the seven
entries were caught:

=====================  ====================  =========================================================
fault                  entry                 caught by
=====================  ====================  =========================================================
tail halved            spec:ugf              6.40 MHz at ss_rbcs_cwcs_3v0_125c, 6 of 11 corners outside
tail halved            spec:slew_rise        4.40 V/us at ss_3v0_125c, 6 of 11 outside
tail halved            spec:slew_fall        not caught, 5.007 V/us at ss_rbcs_cwcs_3v0_125c
tail halved            spec:slew_rise_phase  4.33 V/us at ss_3v0_125c, 6 of 11 outside
C_C cut to a third     spec:phase_margin     25.03 deg at ff_3v0_m40c, all 11 outside
nz opened              lvs:ota               n1 split from the low end of R_Z
nz opened              spec:phase_margin     -26.29 deg at ss_3v6_m40c, all 11 outside
=====================  ====================  =========================================================

The halved tail leaves the falling edge at 5.007 V/us at its worst corner,
above the 5 V/us limit. The present sizing slews that edge at 10.63 V/us
there, more than twice the limit, so half of the tail current is not enough
to fail it. The predictor expected it to pass (5.88 to 6.16 V/us at the ss
corners with the layout's parasitics, in ``sizing.toml``). The entry stands in the pending
list as ``ota:faults:tail_halved_slew_fall`` and sign-off ends in SIGNOFF OPEN,
because we do not make the design slower so that the fault fails it. In the
sizing of 91bdf64 it was caught at two corners (4.82 V/us), with 10.60 V/us on
the healthy edge. A deleted guard ring is not planted yet, because
it needs the guard-ring check of our rule scripts. It stands in the pending
list as ``truslew:faults/guard_ring``.
