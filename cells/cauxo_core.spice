* cauxo_core: sustaining amplifier with its 5-bit tail DAC
* Drawn by layout/core.tcl. These are exactly the devices that LVS compares, with no wire
* loads, because every bench simulates the extraction of the drawn core.
.subckt cauxo_core vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine

* input pair, one row of 16 fingers of 25/0.5, A B B A A B B A by finger pairs, merged as LVS merges them
* W/L = 400 gives gm >= 2.2 mS at 155 uA (ss, 85 C) and gm/ID near 20 at the calibrated 50 uA a side
* lvt keeps the tail node near 0.27 V at ss, -40 C, which the DAC needs
* M1 takes both end strips of the row, so it carries more of the tail's junction
XM1 n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=29 as=36.25 pd=202.32 ps=252.9
XM2 xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=29 as=29 pd=202.32 ps=202.32

* mirror load, four fingers of 20/0.5 as A B B A, merged
* lvt with L = 0.5 leaves M1 0.49 V of VDS at ss, -40 C, 1.6 V, and puts the mirror pole near 0.8 GHz
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=5.8 pd=81.16 ps=40.58
XM4 xout n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcm decoupling, about 4 pF against the 10 kOhm of the reference, in five pieces
* the kit's MIM generator draws at most 30 um a side
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
XCvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
XCvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
XCvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=26.4

* reference diode, one unit always on and three more in the fine range
* with four units sharing iref, every DAC unit carries a quarter of its current
XR0 tref iref vss cauxo_core_unit
XF0 tfine iref vss cauxo_core_unit
XF1 tfine iref vss cauxo_core_unit
XF2 tfine iref vss cauxo_core_unit

* tail DAC, group k holds 2^k units of 10 uA, one instance a drawn unit
XU0_0 t0 iref vss cauxo_core_unit
XU1_0 t1 iref vss cauxo_core_unit
XU1_1 t1 iref vss cauxo_core_unit
XU2_0 t2 iref vss cauxo_core_unit
XU2_1 t2 iref vss cauxo_core_unit
XU2_2 t2 iref vss cauxo_core_unit
XU2_3 t2 iref vss cauxo_core_unit
XU3_0 t3 iref vss cauxo_core_unit
XU3_1 t3 iref vss cauxo_core_unit
XU3_2 t3 iref vss cauxo_core_unit
XU3_3 t3 iref vss cauxo_core_unit
XU3_4 t3 iref vss cauxo_core_unit
XU3_5 t3 iref vss cauxo_core_unit
XU3_6 t3 iref vss cauxo_core_unit
XU3_7 t3 iref vss cauxo_core_unit
XU4_0 t4 iref vss cauxo_core_unit
XU4_1 t4 iref vss cauxo_core_unit
XU4_2 t4 iref vss cauxo_core_unit
XU4_3 t4 iref vss cauxo_core_unit
XU4_4 t4 iref vss cauxo_core_unit
XU4_5 t4 iref vss cauxo_core_unit
XU4_6 t4 iref vss cauxo_core_unit
XU4_7 t4 iref vss cauxo_core_unit
XU4_8 t4 iref vss cauxo_core_unit
XU4_9 t4 iref vss cauxo_core_unit
XU4_10 t4 iref vss cauxo_core_unit
XU4_11 t4 iref vss cauxo_core_unit
XU4_12 t4 iref vss cauxo_core_unit
XU4_13 t4 iref vss cauxo_core_unit
XU4_14 t4 iref vss cauxo_core_unit
XU4_15 t4 iref vss cauxo_core_unit

* switch bank, 2/0.15 for every 10 uA unit, as in the reference, so each unit sees the same drop
* drawn one device a group, t3 and t4 as two and four devices of 8 um
XSR0 iref vdd tref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSF0 iref fine tfine vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS0_0 tail d0 t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_0 tail d1 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_0 tail d2 t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3_0 tail d3 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3_1 tail d3 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4_0 tail d4 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4_1 tail d4 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4_2 tail d4 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4_3 tail d4 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cauxo_core

* DAC unit, a 10 uA source of 8/1
* W/L = 8/1 puts VDS,sat near 0.1 V, inside the 0.27 V that the tail node keeps at ss, -40 C
* drawn as two fingers of 4/1 sharing the drain
.subckt cauxo_core_unit out gate vss
XMu out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends cauxo_core_unit
