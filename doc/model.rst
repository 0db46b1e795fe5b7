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
tt       1.8      27        12.25     14.17    13.93    2.461          343.1
ss_cold  1.6      -40       13.74     15.68    15.43    2.130          345.8
ff_hot   1.98     85        10.84     12.75    12.51    2.851          340.2
=======  =======  ========  ========  =======  =======  =============  =========

Rloss falls with the code, about as gm does. Worked by hand at tt, the (gm·C0)² term of the
Pierce network, which K·gm leaves out, makes up about half of it at coarse 31 and a sixth at
coarse 10. The rest is the loss of the core's output conductance, Rf and the detector's input,
and whatever else separates the .ac from the DC transfer. The table gives some of the codes, from
the same runs.


=======  =========  =======  ==========  ===========  ===========  =================
Corner   Code       gm (mS)  K gm (Ohm)  -Re Z (Ohm)  Rloss (Ohm)  I1 at 0.85 V (uA)
=======  =========  =======  ==========  ===========  ===========  =================
tt       coarse 31  3.170    780         628          151.8        407
tt       coarse 20  2.185    538         463          75.1         266
tt       coarse 12  1.400    344         307          37.4         163
tt       coarse 10  1.192    293         263          30.2         137
tt       coarse 8   0.978    241         217          23.8         110
tt       fine 28    0.872    215         194          20.9         98
tt       fine 14    0.471    116         104          12.0         51
tt       fine 4     0.155    38          31           7.6          16
ss_cold  coarse 31  3.345    712         587          125.2        368
ss_cold  coarse 20  2.298    489         426          63.1         239
ss_cold  coarse 12  1.468    313         280          32.2         145
ss_cold  coarse 10  1.249    266         240          26.1         121
ss_cold  coarse 8   1.024    218         197          20.6         97
ss_cold  fine 28    0.901    192         174          17.9         85
ss_cold  fine 14    0.485    103         94           9.8          43
ss_cold  fine 4     0.157    34          28           5.1          13
ff_hot   coarse 31  2.998    855         665          189.4        437
ff_hot   coarse 20  2.062    588         496          92.3         288
ff_hot   coarse 12  1.319    376         331          45.3         178
ff_hot   coarse 10  1.123    320         284          36.6         150
ff_hot   coarse 8   0.922    263         234          29.1         121
ff_hot   fine 28    0.825    235         210          25.7         109
ff_hot   fine 14    0.448    128         112          15.8         57
ff_hot   fine 4     0.150    43          31           11.6         18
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
tt       0.27        0.792          95.0       coarse 10  366.2
ss_cold  0.22        0.894          82.8       coarse 13  364.1
ff_hot   0.31        0.721          103.1      coarse 8   371.6
=======  ==========  =============  =========  =========  ==============

Warm start and monitor
----------------------

The same crystal and dwell, started again from thermal motion with the cold walk's code as the
warm start, as after a power-down. The warm walk jumps to one code above the start code at the
first ``above`` and ends three dwells later, where the cold walk needs about twenty.


=======  ==============  ==============  =========  ==============
Corner   Cold done (ms)  Warm done (ms)  Warm code  Amplitude (mV)
=======  ==============  ==============  =========  ==============
tt       95.01           13.09           coarse 10  366.2
ss_cold  82.83           13.20           coarse 13  364.1
ff_hot   103.13          13.02           coarse 8   371.6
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
tt       coarse 10       coarse 15        352.5           28.7                 0.00           yes
ss_cold  coarse 13       coarse 20        360.3           37.0                 0.00           yes
ff_hot   coarse 8        coarse 12        356.8           24.6                 0.00           yes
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
10        fine 5     385.6           3.86    205.5      yes
15        fine 7     364.8           3.61    197.3      yes
20        fine 9     351.9           3.45    189.1      yes
25        fine 11    342.8           3.33    180.9      yes
30        fine 14    362.7           3.46    168.7      yes
35        fine 16    353.2           3.35    160.5      yes
40        fine 18    345.6           3.26    152.3      yes
45        fine 21    356.8           3.33    140.0      yes
50        fine 23    349.7           3.25    131.8      yes
55        fine 25    343.7           3.18    123.6      yes
60        fine 28    351.2           3.23    111.4      yes
65        coarse 8   366.0           3.34    103.2      yes
70        coarse 9   380.3           3.43    99.1       yes
75        coarse 9   353.4           3.20    99.1       yes
80        coarse 10  366.2           3.29    95.0       yes
========  =========  ==============  ======  =========  ======

At tt the window holds from 10 to 80 Ohm.


At ss_cold, from the fit of ``make model`` (its run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model``, corner ss_cold):

========  =========  ==============  ======  =========  ======
Rm (Ohm)  Code       Amplitude (mV)  Margin  Done (ms)  Window
========  =========  ==============  ======  =========  ======
10        fine 6     345.6           4.25    201.5      yes
15        fine 9     348.2           4.16    189.2      yes
20        fine 12    348.1           4.06    176.9      yes
25        fine 15    347.2           3.98    164.6      yes
30        fine 18    346.1           3.91    152.4      yes
35        fine 22    361.9           4.01    136.0      yes
40        fine 25    358.6           3.94    123.7      yes
45        fine 28    355.7           3.87    111.4      yes
50        coarse 8   366.6           3.95    103.2      yes
55        coarse 9   373.6           3.98    99.2       yes
60        coarse 10  379.2           4.00    95.1       yes
65        coarse 10  348.6           3.69    95.1       yes
70        coarse 11  354.8           3.72    91.0       yes
75        coarse 12  359.9           3.74    86.9       yes
80        coarse 13  364.1           3.75    82.8       yes
========  =========  ==============  ======  =========  ======

At ss_cold the window holds from 10 to 80 Ohm.


At ff_hot, from the fit of ``make model`` (its run ``signoff sim signoff/cauxo.toml model_sweep --samples 0 --out build/model``, corner ff_hot):

========  ========  ==============  ======  =========  ======
Rm (Ohm)  Code      Amplitude (mV)  Margin  Done (ms)  Window
========  ========  ==============  ======  =========  ======
10        fine 4    366.0           3.12    209.5      yes
15        fine 6    390.6           3.26    201.3      yes
20        fine 7    342.0           2.87    197.3      yes
25        fine 9    355.3           2.94    189.1      yes
30        fine 11   362.2           2.97    180.9      yes
35        fine 13   365.9           2.98    172.7      yes
40        fine 14   342.1           2.80    168.6      yes
45        fine 16   346.1           2.81    160.4      yes
50        fine 18   348.9           2.82    152.2      yes
55        fine 20   350.6           2.82    144.1      yes
60        fine 22   351.8           2.82    135.9      yes
65        fine 24   352.4           2.81    127.7      yes
70        fine 26   352.7           2.80    119.5      yes
75        fine 28   352.7           2.79    111.3      yes
80        coarse 8  371.6           2.92    103.1      yes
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
tt       364.6             coarse 10  366.2       coarse 10  0.4        366.2
ss_cold  369.2             coarse 13  364.1       coarse 13  1.4        364.1
ff_hot   396.0             coarse 9   371.6       coarse 8   6.2        417.5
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

The model's trip has no hysteresis, so its twin never takes the monitor's extra step after
``done``, which the search takes when the detector's hysteresis keeps ``above`` low at the found
code. Where the transistors take it, their code ends one above the model's, as it can at ff_hot,
and model_amplitude then differs by about one step.

The scaling is found, not derived. Both the (gm·C0)² term and the phase of the pair's current
through its tail and mirror nodes grow with the transconductance, which is why a loss in
proportion to G1 follows the transistors better than a fixed one, but no run has split Rloss into
its parts. The margin in the sweep uses the small-signal −Re Z and so does not depend on the form.

