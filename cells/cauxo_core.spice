* cauxo_core: sustaining amplifier with its 5-bit tail DAC
.subckt cauxo_core vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine

* input pair, 8 fingers of 25/0.5 a side
* W/L = 400 gives gm >= 2.2 mS at 155 uA (ss, 85 C) and gm/ID near 20 at the calibrated 50 uA a side
* lvt keeps the tail node near 0.27 V at ss, -40 C, which the DAC needs
XM1a n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1b n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1c n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1d n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1e n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1f n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1g n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1h n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2a xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2b xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2c xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2d xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2e xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2f xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2g xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2h xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load, 2 fingers of 20/0.5 a side
* lvt with L = 0.5 leaves M1 0.49 V of VDS at ss, -40 C, 1.6 V, and puts the mirror pole near 0.8 GHz
XM3a n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3b n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4a xout n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4b xout n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference diode, one unit always on and three more in the fine range
* with four units sharing iref, every DAC unit carries a quarter of its current
XR0 iref iref vdd vss cauxo_core_unit
XR1 iref iref fine vss cauxo_core_unit
XR2 iref iref fine vss cauxo_core_unit
XR3 iref iref fine vss cauxo_core_unit

* tail DAC, bit k switches 2^k units of 10 uA
XU0 tail iref d0 vss cauxo_core_unit
XU1a tail iref d1 vss cauxo_core_unit
XU1b tail iref d1 vss cauxo_core_unit
XU2a tail iref d2 vss cauxo_core_unit
XU2b tail iref d2 vss cauxo_core_unit
XU2c tail iref d2 vss cauxo_core_unit
XU2d tail iref d2 vss cauxo_core_unit
XU3a tail iref d3 vss cauxo_core_unit
XU3b tail iref d3 vss cauxo_core_unit
XU3c tail iref d3 vss cauxo_core_unit
XU3d tail iref d3 vss cauxo_core_unit
XU3e tail iref d3 vss cauxo_core_unit
XU3f tail iref d3 vss cauxo_core_unit
XU3g tail iref d3 vss cauxo_core_unit
XU3h tail iref d3 vss cauxo_core_unit
XU4a tail iref d4 vss cauxo_core_unit
XU4b tail iref d4 vss cauxo_core_unit
XU4c tail iref d4 vss cauxo_core_unit
XU4d tail iref d4 vss cauxo_core_unit
XU4e tail iref d4 vss cauxo_core_unit
XU4f tail iref d4 vss cauxo_core_unit
XU4g tail iref d4 vss cauxo_core_unit
XU4h tail iref d4 vss cauxo_core_unit
XU4i tail iref d4 vss cauxo_core_unit
XU4j tail iref d4 vss cauxo_core_unit
XU4k tail iref d4 vss cauxo_core_unit
XU4l tail iref d4 vss cauxo_core_unit
XU4m tail iref d4 vss cauxo_core_unit
XU4n tail iref d4 vss cauxo_core_unit
XU4o tail iref d4 vss cauxo_core_unit
XU4p tail iref d4 vss cauxo_core_unit

* vcm decoupling, 4 pF against the 10 kOhm of the reference
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimated wire loads
Cw_xin xin vss 60f
Cw_xout xout vss 80f
Cw_n1 n1 vss 30f
Cw_tail tail vss 120f
Cw_vcm vcm vss 20f
Cw_iref iref vss 60f
Cw_d0 d0 vss 10f
Cw_d1 d1 vss 15f
Cw_d2 d2 vss 20f
Cw_d3 d3 vss 30f
Cw_d4 d4 vss 50f
Cw_fine fine vss 10f
.ends cauxo_core

* DAC unit: 10 uA current source and its switch
* W/L = 8/1 puts VDS,sat near 0.1 V, inside the 0.27 V that the tail node keeps at ss, -40 C
* the switch is drawn in every unit and in the reference so that the mirror sees the same drop
.subckt cauxo_core_unit out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_mid mid vss 3f
.ends cauxo_core_unit
