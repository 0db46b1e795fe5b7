* cauxo_bias: bench current mirrored to the core, detector and slicer
.subckt cauxo_bias vdd vss ibias iref idet islc

* input diode, 10 uA from the bench
* two 2/2 um units: long L for output resistance, about 0.15 V of overdrive
XMN0a ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0b ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink into the PMOS diode, 10 uA
XMN1a pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1b pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, two 5 uA units
* lvt keeps VSG near 0.6 V at ss and -40 C, so the outputs still have headroom at 1.6 V
XMP0a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core reference, 10 uA
XMP1a iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector, 5 uA
XMP2 idet pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slicer, 10 uA
XMP3a islc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3b islc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_ibias ibias vss 5f
Cw_pgate pgate vss 8f
Cw_iref iref vss 10f
Cw_idet idet vss 10f
Cw_islc islc vss 10f
.ends cauxo_bias
