* cauxo_slicer: squares the crystal swing into clk_out
* Drawn by layout/slicer.tcl. These are the devices that LVS compares, with no wire loads,
* because the benches simulate the extraction of the drawn slicer.
.subckt cauxo_slicer vdd vss xin xout vcm ib en bypass clk_out

* mode decode
XLEP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP1 bypass_on_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP2 bypass_on_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN1 bypass_on_n en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN2 nand_mid bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP bypass_on bypass_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN bypass_on bypass_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode and 12.5 uA tail, 2.5 uA units of 2/2
XMb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on xin and xout, each as two fingers of 2/0.2 in A B B A between dummies
* Near weak inversion at 6 uA a side, for the most gm per current. L = 0.2 um was quieter in
* .noise than 0.15 um at the same current, and each gate still loads its crystal node with
* about 10 fF.
XM1 nxin xin tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 nxout xout tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diodes, one a side, and the copies M5 and M6 below, each as two fingers of 0.5/2 in one
* row M4 M3 M6 M5 M5 M6 M3 M4 between dummies, with the two nout drains side by side in the middle
* W/L = 0.5 keeps their gm near a seventh of the pair's, and still leaves M1 about 0.18 V of
* drain at the crossing at ss, -40 C and 1.6 V.
XM3 nxin nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 nxout nxout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* symmetric output stage
* M5 copies the xin side's current into nout, and M6, M7 and M8 copy the xout side's current
* out of it, so both edges of nout are driven by the same 0 to 12.5 uA. The NMOS mirror is lvt
* so that it can run at a large overdrive, and so a low gm, within the headroom of M6.
XM5 nout nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 nmirror nxout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 nout nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay match on nxin
* The pair switches fully, so each mirror gate swings through its whole overdrive at every edge.
* The xout side passes two such gates (nxout, nmirror) and the xin side one, which made nout
* fall 0.7 ns later than it rose (51.2% duty). Two PMOS gate capacitors on nxin give it charge to
* move as well. Drawn, the xout side's wiring delays that edge further, and a square on xin in
* bypass came out at 55.1% at ff_hot with capacitors of the size of M7 and M8, so each is twice
* as wide (54.4% there, 50.1% in normal mode at tt, on the extraction).
XMc1 vdd nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc2 vdd nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* inverter chain to full swing
* The output PMOS is hvt, because it holds clk_out low in power-down and a standard device
* leaked about 0.1 uA there at ff and 85 C.
XMn5 ninv nout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5 ninv nout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn6 clk_out ninv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp6 clk_out ninv vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls
* Every gate node goes to its off rail, nout low so that clk_out is held low. L = 0.5 um keeps
* their leakage in normal mode far below the branch currents.
XPDb ib en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUxin nxin en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUxout nxout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDmirror nmirror en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDout nout en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass threshold
* In bypass xout is switched to vcm, so the slicer compares xin with vcm. We chose this over
* letting xout settle at the mean of xin through Rf, because with the core off nothing else
* sets the DC of the two pins: an AC-coupled clock would leave them to drift with the core
* mirror's leakage towards vdd, where the pair stops working. A DC-coupled square needs no
* settling at all this way.
* Accepted external clocks, from a source that drives the 13.5 pF on xin:
*   a square of full vdd swing with edges of 1 ns or less, DC coupled
*   a sine of at least 0.17 V peak at xin, AC coupled through 100 pF or less
*     (0.2 V peak from 50 Ohm through 100 pF gives 0.17 V at xin)
* A DC-coupled sine would be sliced at vcm, not at its own mean.
* The switches are lvt so that they still conduct at ss, -40 C and 1.6 V with vcm at 0.9 V.
XSON xout bypass_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOP xout bypass_on_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* xin re-centring in bypass
* Rb, about 65 kOhm, brings xin to vcm twenty times faster than Rf alone, so that an AC-coupled
* clock through 100 pF settles within about 45 us at ss, -40 C. In normal mode the open switch
* leaves only its junctions on xin.
XSIN xin bypass_on nrb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP xin bypass_on_n nrb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb nrb vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.75

.ends cauxo_slicer
