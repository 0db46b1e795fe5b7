* cauxo_det: amplitude detector, above is high while the xin amplitude about its mean exceeds vref - vcm
.subckt cauxo_det vdd vss xin vcm vref ib en bypass above

* mode decode, minimum devices
* on is high only with en high and bypass low
XLBP bypass_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN bypass_n bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP1 on_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP2 on_n bypass_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN1 on_n en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN2 nand_mid bypass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOP on on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLON on on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling
* The crest is compared about the mean of xin, not about vcm. Under hard
* steering the core moves the mean of xin by -50 to +75 mV with corner and
* code, which put that much error on the trip. CC and RB re-centre xin on vcm
* with a 2 us time constant, short against an 8 us dwell. 6 pF against about
* 0.1 pF of M1 gate keeps the loss near 1.5%, which the trip bench includes.
* The 6 pF are four 27.5 um squares, because the MIM generator draws at most
* 30 um a side.
XCC1 sense xin sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCC2 sense xin sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCC3 sense xin sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCC4 sense xin sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XRB sense vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=60

* bias diode, 16 units of 0.31 uA from the 5 uA input
* Every NMOS current source below is the same 1/12 um unit, about 0.2 V of
* overdrive, so the tail and feed ratios come from unit counts.
XMD1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD16 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 8 units, 2.5 uA
XMT1 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8 hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed of the PMOS mirror, 7 units, 7/8 of the tail
XMF1 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF5 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 feed ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed cascode, a copy of M2 on vref
* It holds the feed's drain at M2's source voltage, so the tail and the feed
* see the same drain voltage. Without it, channel-length modulation made the
* feed stronger than the tail and moved the trip down by 2 to 7 mV, most
* at ff and 1.98 V.
XMFC mirror vref feed vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS diode, 7 units
* lvt keeps mirror near vdd - 0.9 V at ss and -40 C, which leaves M2 about
* 0.18 V of drain headroom at the trip. 4/20 um units for 0.5% current
* matching at about 0.2 V of overdrive.
XMPD1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD6 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD7 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current-source load of M2, 7 units matched to the diode
XMPL1 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL3 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL4 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL5 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL6 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL7 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak-detecting pair
* 24/1 um keeps both sides in weak inversion (IC about 0.2) at 2.5 uA, with
* 1 mV of offset sigma. MC (6/1 um) holds M1's drain a VGS below vdd, near M2's
* drain at the trip, so that drain-induced barrier lowering favours neither
* side. With M1's drain on vdd the trip sat 4 to 5 mV lower.
XM1 xdrain sense hold vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 compare vref hold vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MC's gate is on, which is vdd in operation. With the detector off it breaks the path from vdd
* through MC, M1 and M2 into compare, which power-down holds at vss.
XMC vdd on xdrain vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold capacitor, 5.4 pF
* 3 to 4 mV of ripple at the trip, and the tail discharges it at 0.46 V/us.
* Four 26 um squares, for the generator's 30 um side.
XCH1 hold vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCH2 hold vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCH3 hold vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCH4 hold vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* comparison filter
* RL returns compare to mirror, which is where compare sits at the trip, so
* RL carries no current there. It sets only the gain (3.6 mV per mV of
* amplitude) and, with CF and the gate of MS, a pole near 190 kHz.
XRL compare rl_end vss sky130_fd_pr__res_xhigh_po w=0.35 l=135

* RL's switch, open when the detector is off
* RL carries no current at the trip, but the hysteresis current flows through it, so the switch
* must stay far below RL. The lvt NMOS does at ss, -40 C and 1.6 V, where the PMOS, with its
* source near vdd - 0.9 V, barely conducts. A standard NMOS there raised the hysteresis until
* above never fell.
XRSN rl_end on mirror vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSP rl_end on_n mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF compare vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* decision stage
* MS is one PMOS diode unit at one feed unit of current, so it switches
* where compare equals mirror.
XMS stage compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK stage ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, 4.5 mV of amplitude
* Four long devices in series make the small current, since the 0.42 um
* width bin stops with a negative Pclm at ss. The switch sits on top and is
* driven from a logic level, because a stack charged from compare, or a
* gate on stage leaking below threshold, moved the falling trip with the
* ramp rate.
XMHS compare above_n hyst1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1 hyst1 ib hyst2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMH2 hyst2 ib hyst3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMH3 hyst3 ib hyst4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMH4 hyst4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* output inverter, drives one gate input
XMIP above stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN above stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hysteresis drive, minimum inverter
XMRP above_n above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN above_n above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down pulls
* The bias diode goes to vss, which cuts every current source, and the PMOS mirror and stage go
* to vdd, so stage holds above low and above_n turns the hysteresis switch on into a stack that
* carries no current. compare goes to vss, with RL's switch open. Pulled to vdd, compare started
* every enable above the trip and raised above for about 3 us while it discharged, so the search
* began its walk at once and stopped at code 31. Standard VT and L = 0.5 um keep the leakage in
* normal mode in the pA range at ff and 85 C, far below the 0.31 uA units.
XPD ib on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUM mirror on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDC compare on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUS stage on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cauxo_det
