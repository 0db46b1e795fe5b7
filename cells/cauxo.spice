* cauxo: top level of the oscillator IP
.subckt cauxo vdd vss xin xout vcm vref ibias d0 d1 d2 d3 d4 fine en bypass above clk_out
Xbias vdd vss ibias en bypass iref idet islc cauxo_bias
Xcore vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine cauxo_core
Xload vss xin xout cauxo_load
Xdet vdd vss xin vcm vref idet en bypass above cauxo_det
Xslicer vdd vss xin xout vcm islc en bypass clk_out cauxo_slicer
.ends cauxo
