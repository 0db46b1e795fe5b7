* cauxo_slicer: squares the crystal swing into clk_out
.subckt cauxo_slicer vdd vss xin xout ib clk_out

* bias diode and 40 uA tail, 10 uA units of 4/1
* W/L = 4 keeps VDS,sat near 0.15 V, below the 0.2 V tail node at ss, -40 C
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMta tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtc tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtd tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair on xin and xout
* small lvt devices, so the crystal nodes see about 10 fF each and the pair switches fully at 0.3 V
XM1 nxin xin tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 nxout xout tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diodes, one a side
XM3 nxin nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nxout nxout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* symmetric output stage
* M5 copies the xin side's current into nout and M6, M7 and M8 copy the xout side's current out
* of it, so both edges of nout are driven by the same 0 to 40 uA and nout balances near mid-supply,
* where the first inverter trips. A single mirror balanced at its diode's level, vdd - VSG, about
* 0.5 V above that trip, which put +0.3 to +4 points on the duty (most at 1.98 V and 85 C).
* The NMOS mirror is half the PMOS width for about the same strength, and keeps its pole above 3 GHz.
XM5 nout nxin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 nmirror nxout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 nout nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverter chain to full swing
XMn5 ninv nout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp5 ninv nout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 clk_out ninv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp6 clk_out ninv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_ib ib vss 5f
Cw_tail tail vss 5f
Cw_nxin nxin vss 3f
Cw_nxout nxout vss 3f
Cw_nmirror nmirror vss 3f
Cw_nout nout vss 3f
Cw_ninv ninv vss 3f
Cw_clk_out clk_out vss 10f
Cw_xin xin vss 10f
Cw_xout xout vss 10f
.ends cauxo_slicer
