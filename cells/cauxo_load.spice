* cauxo_load: feedback resistor and the two load capacitors
.subckt cauxo_load vss xin xout

* Rf, four 44 um segments of 2 kOhm/sq poly, 1.3 MOhm at tt in the kit's model (the load bench)
* high enough that its loss across the crystal stays near 1% of the negative resistance
* The layout's two dummy segments have both ends on vss, so LVS drops them and they are not written.
XRf1 xout rf1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
XRf2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
XRf3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
XRf4 rf3 xin vss sky130_fd_pr__res_xhigh_po w=0.35 l=44

* C1 on xin and C2 on xout, 12 pF each as eight 1.5 pF MIM units, top plate on the signal
XC1a xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1b xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1c xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1d xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1e xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1f xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1g xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1h xin vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2a xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2b xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2c xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2d xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2e xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2f xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2g xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2h xout vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends cauxo_load
