* cauxo_bias: bench current mirrored to the core, detector and slicer
* Drawn by layout/bias.tcl. These are the devices that LVS compares, with no wire loads,
* because the benches simulate the extraction of the drawn bias cell.
.subckt cauxo_bias vdd vss ibias en bypass iref idet islc

* mode decode, minimum devices
* refon is high in normal mode alone, so iref and idet are cut both by a power-down and by bypass
XLEP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP bypass_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN bypass_n bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP1 refon_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP2 refon_n bypass_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN1 refon_n en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN2 nand_mid bypass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLRP refon refon_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLRN refon refon_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input diode, 10 uA from the bench
* The NMOS units are drawn in one row, MN0a MN1a MN0b between dummies, and the PMOS units
* in another, MP1a MP2 MP0a MP3 MP1b between dummies.
* two 2/4 um units: long L for output resistance
* At L = 2 um the mirrors' drain voltages put every output 2.7% high at tt, because the sink's
* drain sits at pgate and each output at its load, and the slicer then drew more than its 25 uA.
* At L = 4 um the error is about 0.5%.
* It stays on in power-down, so the integrator's current still flows to vss.
XMN0a ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0b ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate switch of the sink
* We switch the sink's gate, not its drain. A drain switch sat in saturation under the body
* effect, took 0.17 V from the sink's drain at tt and lost 0.9% of every output. The gate
* switch carries no current, so the sink sees the same drain as before. Both halves are lvt,
* because at ss, -40 C and 1.6 V the gate sits near 0.87 V and standard devices left it 1 us
* to settle after en rose. The pull-down holds the gate at vss in power-down.
XSGN ibias en sinkgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP ibias en_n sinkgate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGD sinkgate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink into the PMOS diode, one unit, 5 uA
* Half the input current is enough to set pgate, and it saves 5 uA of the supply.
XMN1a pgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, one 5 uA unit of 4/4 um
* lvt keeps VSG near 1.04 V at ss, -40 C and 1.6 V (an op of this cell), and the outputs there
* stay within 1.5% of their currents in the bias bench
XMP0a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode pull-up in power-down
* Standard VT and L = 0.5 um keep every pull in this cell below 5 pA off at ff and 85 C.
XPU0 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate switch of the core and detector outputs
* Again the gate is switched, so iref and idet keep their value and lose no headroom. In bypass
* the pull-up holds their gates at vdd while pgate still feeds the slicer's output. The NMOS is
* lvt for ss, -40 C, where pgate sits near 0.56 V. The PMOS is standard VT with L = 0.5 um,
* because an lvt one leaked 80 nA into pgate in bypass at ff and 85 C and took 1.6% from islc.
XTGN pgate refon refgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP pgate refon_n refgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1 refgate refon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core reference, 10 uA
XMP1a iref refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b iref refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector, 5 uA
XMP2 idet refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slicer, 5 uA, on in bypass too
XMP3 islc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pull-downs
* Each output drives a mirror gate in its load, which is held at vss while the output is cut.
XPD1 iref refon_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 idet refon_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 islc en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cauxo_bias
