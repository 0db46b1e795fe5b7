Envelope model
==============

.. This file is written by benches/model_record.py through ``make model``. Edit the script, not
   this file.

The model follows the gate amplitude A of the oscillator through its whole calibration, which is
far too long for a transistor run with a real crystal. The crystal is a motional arm (Rm, Lm, Cm)
with C0 across the pins, and the amplifier is described by its fundamental output current. The
envelope obeys

.. math::

   \frac{dA}{dt} = A\,\frac{R_{neg}(A, code) - R_m}{2 L_m},
   \qquad R_{neg}(A, code) = \left(K - \frac{R_{loss}(code)}{g_m(code)}\right) G_1,
   \qquad G_1 = \frac{I_1(A, code)}{A},

   K = \frac{C_1 C_2}{\omega^2 \left(C_1 C_2 + C_0 (C_1 + C_2)\right)^2}

with C0 = 3 pF and ω = 2π·16 MHz. G1 is the amplifier's describing-function transconductance,
which equals the small-signal gm at A → 0, where Rneg = K·gm − Rloss is the −Re Z of the .ac.
The loss is taken to scale with G1, because a fixed loss per code did not follow the
transistors (see the last section). A twin of the search (cauxo/model.py, ``SearchTwin``) follows
rtl/cauxo_search.sv clock by clock: code 31 until the synchronised ``above`` is first high, one
step down for each high sample at the end of a dwell, fine code 28 after coarse 7, one step back
and ``done`` at the first low sample, ``done`` at code 1, and ``weak`` after 16384 clocks without
``above``. It also follows the warm start and the monitor after ``done``. ``above`` is A against the detector's trip amplitude at each search clock. The
calibrated amplitude is the amplitude at which Rneg(A, code) = Rm at the code where the walk
stops. A full-Q crystal starts from its thermal motional current √(kT/Lm), which gives the gate
amplitude Im·C2 / (ω(C1C2 + C0(C1 + C2))).

Fit
---

Every parameter comes from block runs at the corner, which the ``model_sweep`` and ``model``
benches make before they run the model (benches/model.py). The fit of a corner is a JSON file in
the bench's run folder (model_fit.json), which the model reads back.

=====================  ==================================================================
Parameter              Block run
=====================  ==================================================================
I1(A, code)            DC transfer of the core (benches/model_core.spice) with xout held at
                       its operating level and xin ramped over vcm ± 0.9 V at 1 V/ms. The
                       fundamental of the output current for a sine about vcm is a Fourier
                       sum over 256 points.
C1, C2                 .ac of load, core, detector and slicer at coarse 10, each pin driven
                       in turn (benches/model_fit.spice), plus 1.5 pF of pin each
Rloss(code)            K·gm − (−Re Z), where −Re Z is from an .ac of core and load at the code
                       with C0 in place and no motional arm, as in the rneg bench, and gm is
                       I1/A at 1 mV
trip amplitude         falling trip of the detector (benches/model_det.spice), the det bench's
                       circuit and ramps over 0.70 to 0.15 V of amplitude
=====================  ==================================================================

The fitted values at the three corners follow, from the run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model`` at each corner.


=======  =======  ========  ========  =======  =======  =============  =========
Corner   vdd (V)  temp (C)  MIM (pF)  C1 (pF)  C2 (pF)  K (1e5 Ohm/S)  trip (mV)
=======  =======  ========  ========  =======  =======  =============  =========
tt       1.8      27        12.25     14.42    13.94    2.430          351.0
ss_cold  1.6      -40       13.74     15.93    15.45    2.104          353.7
ff_hot   1.98     85        10.84     12.99    12.52    2.813          349.7
=======  =======  ========  ========  =======  =======  =============  =========

Rloss falls with the code, about as gm does. Worked by hand at tt, the (gm·C0)² term of the
Pierce network, which K·gm leaves out, makes up about half of it at coarse 31 and a sixth at
coarse 10. The rest is the loss of the core's output conductance, Rf and the detector's input,
and whatever else separates the .ac from the DC transfer. The table gives some of the codes, from
the same runs.


=======  =========  =======  ==========  ===========  ===========  =================
Corner   Code       gm (mS)  K gm (Ohm)  -Re Z (Ohm)  Rloss (Ohm)  I1 at 0.85 V (uA)
=======  =========  =======  ==========  ===========  ===========  =================
tt       coarse 31  3.107    755         610          145.6        397
tt       coarse 20  2.141    520         446          73.7         260
tt       coarse 12  1.370    333         295          38.0         159
tt       coarse 10  1.167    284         252          31.2         134
tt       coarse 8   0.957    233         208          25.1         108
tt       fine 28    0.852    207         185          22.2         96
tt       fine 14    0.460    112         98           13.6         50
tt       fine 4     0.151    37          28           9.3          15
ss_cold  coarse 31  3.334    701         577          124.3        367
ss_cold  coarse 20  2.290    482         418          63.7         238
ss_cold  coarse 12  1.463    308         274          33.3         144
ss_cold  coarse 10  1.244    262         235          27.3         120
ss_cold  coarse 8   1.021    215         193          21.8         97
ss_cold  fine 28    0.897    189         170          19.1         85
ss_cold  fine 14    0.483    102         91           11.0         43
ss_cold  fine 4     0.156    33          27           6.2          13
ff_hot   coarse 31  2.900    816         647          169.1        421
ff_hot   coarse 20  1.993    561         479          81.8         277
ff_hot   coarse 12  1.274    358         319          39.5         171
ff_hot   coarse 10  1.085    305         273          31.6         144
ff_hot   coarse 8   0.890    250         226          24.7         117
ff_hot   fine 28    0.796    224         202          21.6         104
ff_hot   fine 14    0.432    121         109          12.4         55
ff_hot   fine 4     0.145    41          32           8.7          18
=======  =========  =======  ==========  ===========  ===========  =================

Start-up and calibration
------------------------

With the full-Q crystal (Rm 80 Ω, Cm 7 fF, C0 3 pF) and dwell 4096 at 1 MHz, the model starts at
code 31 from thermal motion. Start-up is the time to 90% of the calibrated amplitude, and done is
the end of the whole calibration. The specification's stretch row asks for a start-up of at most
2 ms.

.. image:: plots/model_startup.png


=======  ==========  =============  =========  =========  ==============
Corner   Start (uV)  Start-up (ms)  Done (ms)  Code       Amplitude (mV)
=======  ==========  =============  =========  =========  ==============
tt       0.26        0.832          91.0       coarse 11  384.4
ss_cold  0.22        0.908          82.9       coarse 13  355.9
ff_hot   0.31        0.741          103.2      coarse 8   357.0
=======  ==========  =============  =========  =========  ==============

Warm start and monitor
----------------------

The same crystal and dwell, started again from thermal motion with the cold walk's code as the
warm start, as after a power-down. The warm walk jumps to one code above the start code at the
first ``above`` and ends three dwells later, where the cold walk needs about twenty.


=======  ==============  ==============  =========  ==============
Corner   Cold done (ms)  Warm done (ms)  Warm code  Amplitude (mV)
=======  ==============  ==============  =========  ==============
tt       90.95           13.13           coarse 11  384.4
ss_cold  82.86           13.23           coarse 13  355.9
ff_hot   103.16          13.04           coarse 8   357.0
=======  ==============  ==============  =========  ==============

Below, the crystal's Rm rises by half, from 80 to 120 Ω, just as the cold calibration ends. The
amplitude decays at the found code until the monitor sees two low samples in a row and restarts
at code 31 with the found code as the warm start. The warm walk then steps up from one above the
old code until ``above`` is high again. The change-to-done time runs from the old ``done`` to the
new one, and ``done`` low is how long ``done`` was low in between (zero when ``above`` came back
within 1024 search clocks of the restart).


=======  ==============  ===============  ==============  ===================  =============  ======
Corner   Code at 80 Ohm  Code at 120 Ohm  Amplitude (mV)  Change to done (ms)  done low (ms)  Window
=======  ==============  ===============  ==============  ===================  =============  ======
tt       coarse 11       coarse 16        359.2           28.7                 0.00           yes
ss_cold  coarse 13       coarse 21        369.5           41.1                 0.00           yes
ff_hot   coarse 8        coarse 13        369.6           28.7                 0.00           yes
=======  ==============  ===============  ==============  ===================  =============  ======

Amplitude against crystal Rm
----------------------------

The same crystal with Rm from 10 to 80 Ω, dwell 4096 at 1 MHz. Margin is Rneg at the calibrated
code in the small-signal limit, over Rm. The window is 300 to 450 mV. The row ``model_window``
holds the model's calibrated amplitude to it for Rm 20 to 80 Ω at every corner, because the fine
range serves crystals down to 20 Ω and the row amplitude_low_esr meets 20 Ω on transistors.

.. image:: plots/model_amplitude_rm.png


At tt, from the fit of ``make model`` (its run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model``, corner tt):

========  =========  ==============  ======  =========  ======
Rm (Ohm)  Code       Amplitude (mV)  Margin  Done (ms)  Window
========  =========  ==============  ======  =========  ======
10        fine 5     350.9           3.54    205.5      yes
15        fine 8     391.2           3.83    193.2      yes
20        fine 10    367.6           3.58    185.1      yes
25        fine 12    352.4           3.40    176.9      yes
30        fine 15    367.1           3.49    164.6      yes
35        fine 17    355.0           3.36    156.4      yes
40        fine 20    364.4           3.41    144.1      yes
45        fine 22    354.5           3.31    135.9      yes
50        fine 25    361.2           3.34    123.7      yes
55        fine 27    352.9           3.25    115.5      yes
60        coarse 8   379.8           3.46    103.2      yes
65        coarse 9   392.6           3.54    99.1       yes
70        coarse 9   362.9           3.29    99.1       yes
75        coarse 10  374.6           3.36    95.0       yes
80        coarse 11  384.4           3.42    91.0       yes
========  =========  ==============  ======  =========  ======

At tt the window holds from 10 to 80 Ohm.


At ss_cold, from the fit of ``make model`` (its run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model``, corner ss_cold):

========  =========  ==============  ======  =========  ======
Rm (Ohm)  Code       Amplitude (mV)  Margin  Done (ms)  Window
========  =========  ==============  ======  =========  ======
10        fine 7     389.4           4.71    197.4      yes
15        fine 10    374.2           4.42    185.1      yes
20        fine 13    365.3           4.23    172.8      yes
25        fine 16    359.3           4.10    160.6      yes
30        fine 19    354.9           3.99    148.3      yes
35        fine 23    367.9           4.06    131.9      yes
40        fine 26    362.8           3.97    119.6      yes
45        coarse 8   399.2           4.29    103.3      yes
50        coarse 8   357.5           3.86    103.3      yes
55        coarse 9   364.7           3.89    99.2       yes
60        coarse 10  370.3           3.91    95.1       yes
65        coarse 11  374.7           3.92    91.0       yes
70        coarse 12  378.2           3.92    86.9       yes
75        coarse 13  380.9           3.92    82.8       yes
80        coarse 13  355.9           3.67    82.9       yes
========  =========  ==============  ======  =========  ======

At ss_cold the window holds from 10 to 80 Ohm.


At ff_hot, from the fit of ``make model`` (its run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model``, corner ff_hot):

========  ========  ==============  ======  =========  ======
Rm (Ohm)  Code      Amplitude (mV)  Margin  Done (ms)  Window
========  ========  ==============  ======  =========  ======
10        fine 4    377.4           3.21    209.6      yes
15        fine 6    391.1           3.27    201.4      yes
20        fine 8    392.0           3.25    193.2      yes
25        fine 9    349.5           2.90    189.1      yes
30        fine 11   354.0           2.92    180.9      yes
35        fine 13   356.1           2.91    172.7      yes
40        fine 15   356.8           2.90    164.5      yes
45        fine 17   356.8           2.89    156.4      yes
50        fine 19   356.3           2.87    148.2      yes
55        fine 21   355.5           2.85    140.0      yes
60        fine 23   354.5           2.84    131.8      yes
65        fine 25   353.4           2.82    123.6      yes
70        fine 27   352.1           2.80    115.4      yes
75        coarse 8  382.9           3.01    103.1      yes
80        coarse 8  357.0           2.82    103.2      yes
========  ========  ==============  ======  =========  ======

At ff_hot the window holds from 10 to 80 Ohm.


Against the transistors
-----------------------

The ``model`` bench runs the osc deck at the corner (Q = 100 crystal, Rm 80 Ω, dwell 8 at 1 MHz)
and lets the transistors find their own code, then the model with the same crystal, dwell and
clock. Its figure amp_error_pct is the row model_amplitude (at most 10%). The table is read from
the run ``signoff sim signoff/cauxo.toml model --samples 0 --out build/model_compare``, which covers every corner.


=======  ================  =========  ==========  =========  =========  ===============================
Corner   Transistors (mV)  Code       Model (mV)  Code       Error (%)  Model at transistors' code (mV)
=======  ================  =========  ==========  =========  =========  ===============================
tt       382.8             coarse 11  349.7       coarse 10  8.7        384.4
ss_cold  388.2             coarse 14  355.9       coarse 13  8.3        382.9
ff_hot   377.1             coarse 9   357.0       coarse 8   5.3        401.0
=======  ================  =========  ==========  =========  =========  ===============================

Limits of the model
-------------------

The first form of the model kept Rloss in full at large amplitude, Rneg = K·G1 − Rloss(code).
In the model bench's run named above, made with that form, its own steady amplitude at the code
where the transistors stopped was 291.5, 277.7 and 300.3 mV at tt, ss_cold and ff_hot, against 365.0, 369.6 and 358.6 mV on transistors, so its walk stopped
three to seven codes higher (coarse 13, 20 and 10 against 10, 13 and 8). The calibrated
amplitudes still agreed within 6.3%, because the walk stops where the amplitude crosses the trip
whatever code that takes. With the loss scaled by G1, the same fits give the transistors' own
codes at all three corners. The last column of the table above is the model's steady amplitude at
the transistors' code, which is the direct test of Rneg(A, code).

The model bench takes the model's amplitude at ``done``, and the osc bench takes the transistors'
after the monitor's first sample, which steps the code up once when ``above`` is low at the found
code, as it can be inside the detector's hysteresis. Where the transistors take that step, their
code ends one above the model's and model_amplitude differs by about one step.

The scaling is found, not derived. Both the (gm·C0)² term and the phase of the pair's current
through its tail and mirror nodes grow with the transconductance, which is why a loss in
proportion to G1 follows the transistors better than a fixed one, but no run has split Rloss into
its parts. The margin in the sweep uses the small-signal −Re Z and so does not depend on the form.

