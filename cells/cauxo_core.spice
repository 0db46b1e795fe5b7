* cauxo_core: sustaining amplifier with its 5-bit tail DAC
.subckt cauxo_core vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine

* input pair, drawn as 8 fingers of 25/0.5 a side and merged here, as LVS merges them
* W/L = 400 gives gm >= 2.2 mS at 155 uA (ss, 85 C) and gm/ID near 20 at the calibrated 50 uA a side
* lvt keeps the tail node near 0.27 V at ss, -40 C, which the DAC needs
XM1 n1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=30 as=34 pd=124 ps=140
XM2 xout xin tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=30 as=34 pd=124 ps=140

* mirror load, two fingers of 20/0.5 a side, merged
* lvt with L = 0.5 leaves M1 0.49 V of VDS at ss, -40 C, 1.6 V, and puts the mirror pole near 0.8 GHz
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=5.8 as=11.6 pd=20.6 ps=41.2
XM4 xout n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=5.8 as=11.6 pd=20.6 ps=41.2

* reference diode, one unit always on and three more in the fine range
* with four units sharing iref, every DAC unit carries a quarter of its current
XR0 iref iref vdd vss cauxo_core_unit1
XR1 iref iref fine vss cauxo_core_unit3

* tail DAC, bit k switches 2^k units of 10 uA
* Each group is drawn as 2^k unit cells and written here as one device of 2^k times the width,
* which LVS merges to the same and which draws the group's mismatch from the same area.
XU0 tail iref d0 vss cauxo_core_unit1
XU1 tail iref d1 vss cauxo_core_unit2
XU2 tail iref d2 vss cauxo_core_unit4
XU3 tail iref d3 vss cauxo_core_unit8
XU4 tail iref d4 vss cauxo_core_unit16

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

* DAC unit groups: 10 uA sources of 8/1 a unit and their switches of 2/0.15 a unit
* W/L = 8/1 puts VDS,sat near 0.1 V, inside the 0.27 V that the tail node keeps at ss, -40 C
* the switch is in every unit and in the reference so that the mirror sees the same drop
.subckt cauxo_core_unit1 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_mid mid vss 3f
.ends cauxo_core_unit1

.subckt cauxo_core_unit2 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
Cw_mid mid vss 6f
.ends cauxo_core_unit2

.subckt cauxo_core_unit3 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.74 ps=49.74
Cw_mid mid vss 9f
.ends cauxo_core_unit3

.subckt cauxo_core_unit4 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=66.32 ps=66.32
Cw_mid mid vss 12f
.ends cauxo_core_unit4

.subckt cauxo_core_unit8 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=132.64 ps=132.64
Cw_mid mid vss 24f
.ends cauxo_core_unit8

.subckt cauxo_core_unit16 out gate en vss
XMsw out en mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=73.28 ps=73.28
XMu mid gate vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=265.28 ps=265.28
Cw_mid mid vss 48f
.ends cauxo_core_unit16
