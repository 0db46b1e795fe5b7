cauxo
=====

cauxo is a 16 MHz Pierce crystal oscillator for a microcontroller's main clock, built on SKY130 with
1.8 V devices for a supply of 1.6 to 1.98 V and −40 to 85 C. A five-transistor amplifier sustains the
crystal. Its tail is a 5-bit binary-weighted current DAC that starts at full scale (310 µA), so the
crystal starts fast. Once the detector reports that the gate amplitude has passed the reference, a
search in SystemVerilog walks the code down one step a dwell, steps back up at the first low reading
and sets `done`. Past |Vid| = √2·Vov the pair steers its whole tail to one side, so the tail alone
sets the amplitude and nothing clamps the crystal. A differential slicer squares the clock.

For crystals of low resistance one coarse step is larger than the amplitude window, so the search
goes on in a fine range (a quarter of the coarse unit) when `above` is still high at coarse code 7.
When `above` never rises within 16384 search clocks, the search stops at code 31 with `weak` set,
which is how a missing, shorted or too lossy crystal is reported.

```
                       crystal (off chip)
     xin o------------[ Rm Lm Cm || C0 ]------------o xout
         |                                          |
         +------------------ Rf --------------------+      cauxo_load
         |                                          |
        C1 12 pF                                   C2 12 pF
         |                                          |
         |    +--------------------------------+    |
         +--->| -  cauxo_core                  |----+
   vcm ------>| +  NMOS pair, PMOS mirror,     |
              |    5-bit tail DAC, fine range  |
              +--------------------------------+
                 ^ iref          ^ d[4:0], fine
 ibias -> cauxo_bias -> core, detector and slicer currents
                                 |
 xin (AC coupled), vcm, vref -> cauxo_det -> above -> cauxo_search (rtl/) -> d[4:0], fine, done, weak
 xin, xout -> cauxo_slicer -> clk_out
```

| Cell | File | Contents |
| --- | --- | --- |
| cauxo_core | cells/cauxo_core.spice | NMOS pair (lvt, W/L = 400), PMOS lvt mirror, tail DAC of 31 units of 10 µA, fine range |
| cauxo_load | cells/cauxo_load.spice | Rf of about 1 MΩ (xhigh_po), C1 and C2 of 12 pF (MIM) |
| cauxo_bias | cells/cauxo_bias.spice | mirrors of the 10 µA bench current |
| cauxo_det | cells/cauxo_det.spice | AC-coupled weak-inversion peak detector, filtered 7/8 comparison, hysteresis |
| cauxo_slicer | cells/cauxo_slicer.spice | NMOS pair on xin and xout, mirror load, inverter chain |
| cauxo_search | rtl/cauxo_search.sv | the search, synchronous to the search clock |
| cauxo | cells/cauxo.spice | top level, instances only |

Results
-------

RESULTS_TABLE

Every figure above comes from the schematic (kit transistors, junction areas and estimated wire
loads), none from a drawn layout or the model, which are not built yet. The osc bench uses a
time-scaled crystal with Q = 100 (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF) so that a dwell of 8
search clocks is long enough for the envelope to settle. The phase-noise floor is an estimate from
`.noise` at the operating point after the walk, because ngspice has no periodic noise analysis.

With the crystal taken out (`make weak`, tt) NOCRYSTAL_RECORD

Usage
-----

Two commands do all the set-up on a fresh machine, from the project's root:

    make tb       # the whole oscillator at tt, its figures, and doc/plots/osc_tt.png
    make check    # everything CI runs: build, tests, signoff run, and the open items

`make corners` runs the rneg, det and osc benches at every corner, `make mc` the osc and det benches
with 30 mismatch samples at tt and 1.6 V, and `make weak` the no-crystal run. `make model`, `make
core` and `make digital` stop with a message, because the model, the drawn core and the flow are not
built yet.

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys, and `signoff`, the sign-off command of this machine. `signoff run` runs every bench
at every corner and mismatch sample that the specification names and holds each figure to its row.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on signoff/pending, which lists every row not met yet and every part not built yet, each
with its reason. `.ci/run` installs what is missing (make, patch, and numpy, scipy, pytest and
matplotlib from pip) and runs `make check`.

CI_TIME

Layout
------

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, and the top level |
| rtl/ | cauxo_search.sv |
| tb/ | the d_cosim wrapper and the logic bench |
| benches/ | ngspice decks and their post scripts |
| cauxo/ | raw-file reader and measurements (Python) |
| tests/ | pytest cases and planted faults |
| signoff/ | configuration, locked limits and pending list |
| doc/ | design review, failures, plots |
