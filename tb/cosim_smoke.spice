cauxo search through d_cosim, smoke transient

* Defaults for a run by hand
.param vdd=1.8

* Supply and tie cell
vsupply vdd 0 {vdd}
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Search clock, reset and amplitude flag through their source impedance
vclock clock_source 0 pulse(0 {vdd} 0.5u 100p 100p 0.5u 1u)
rclock clock_source clock_in 1k
vreset reset_source 0 pwl(0 0 2.2u 0 2.2001u {vdd})
rreset reset_source reset_in 1k
vabove above_source 0 pwl(0 {vdd} 41u {vdd} 41.0001u 0)
rabove above_source above_in 1k

* Kit buffers give the bridges real edges
xbclock clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__buf_1
xbreset reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbabove above_in 0 0 vdd vdd above sky130_fd_sc_hd__buf_1

* Logic inputs, dwell = 0
.model sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
asense [tie_lo tie_lo above rst_n clock] [d_dwell1 d_dwell0 d_above d_rst_n d_clock] sense

* Search logic
.model search d_cosim simulation="$ROOT/build/cosim/cauxo_search_cosim.so" delay=100p
asearch [d_dwell1 d_dwell0 d_above d_rst_n d_clock]
+ [d_fine d_weak d_done d_code4 d_code3 d_code2 d_code1 d_code0] search

* Logic outputs into kit buffers
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
adrive [d_fine d_weak d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [fine_in weak_in done_in code4_in code3_in code2_in code1_in code0_in] drive
xbfine fine_in 0 0 vdd vdd fine sky130_fd_sc_hd__buf_1
xbweak weak_in 0 0 vdd vdd weak sky130_fd_sc_hd__buf_1
xbdone done_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_1
xbcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* Wire loads
cw1 clock_in 0 2f
cw2 reset_in 0 2f
cw3 above_in 0 2f
cw4 clock 0 5f
cw5 rst_n 0 5f
cw6 above 0 5f
cw7 tie_lo 0 5f
cw8 tie_hi 0 2f
cw9 fine_in 0 2f
cw10 weak_in 0 2f
cw11 done_in 0 2f
cw12 code4_in 0 2f
cw13 code3_in 0 2f
cw14 code2_in 0 2f
cw15 code1_in 0 2f
cw16 code0_in 0 2f
cw17 fine 0 10f
cw18 weak 0 10f
cw19 done 0 10f
cw20 code4 0 10f
cw21 code3 0 10f
cw22 code2 0 10f
cw23 code1 0 10f
cw24 code0 0 10f

.control
set num_threads=1
save vdd fine weak done code4 code3 code2 code1 code0
tran 20n 60u

* Final levels
let top = length(time) - 1
let half = v(vdd)[top] / 2
let fine_found = v(fine)[top] gt half
let weak_found = v(weak)[top] gt half
let done_found = v(done)[top] gt half
let code_found = 16 * (v(code4)[top] gt half) + 8 * (v(code3)[top] gt half) + 4 * (v(code2)[top] gt half) + 2 * (v(code1)[top] gt half) + (v(code0)[top] gt half)
echo code = $&code_found
echo fine = $&fine_found
echo done = $&done_found
echo weak = $&weak_found
.endc

.end
