* cauxo rneg: negative resistance of core and load at code 31, 16 MHz

* supply and bench references
Vsup vdd 0 {vdd}
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* code 31, coarse range, from a kit tie cell
Xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
Vss vss 0 0

* core, load and bias as in the oscillator
Xbias vdd vss ibias iref idet islc cauxo_bias
Xcore vdd vss xin xout vcm iref code_hi code_hi code_hi code_hi code_hi code_lo cauxo_core
Xload vss xin xout cauxo_load

* detector and slicer bias outputs end in their diodes' worth of load
Rdet idet vss 100k
Rslc islc vss 60k

* pins: 1.5 pF each of pad, ESD and board, and the crystal's C0
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p
C0 xin xout 3p

* test current across the crystal's terminals
Iac xout xin dc 0 ac 1

.option num_threads=1

.control
op
let vxin_dc = v(xin)
let vxout_dc = v(xout)
let vtail_dc = v(xcore.tail)
print vxin_dc vxout_dc vtail_dc
ac lin 3 15.9meg 16.1meg
let zx = v(xin) - v(xout)
let rneg_all = -real(zx)
let rneg_ohm = rneg_all[1]
print rneg_ohm
.endc
