cauxo search through d_cosim, transient walk then held code for .ac and .noise

.param vdd=1.8
.options sparse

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

* Logic outputs
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
adrive [d_fine d_weak d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [fine_bridge weak_in done_in code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge] drive

* Hold path of the lines that set the tail. The bridge drives the buffer through
* rlink during the walk. Afterwards rlink opens and vhold takes over through
* rhold, because d_cosim drops its outputs to zero at every new operating point.
rlink_fine fine_bridge fine_in 1
rlink_code4 code4_bridge code4_in 1
rlink_code3 code3_bridge code3_in 1
rlink_code2 code2_bridge code2_in 1
rlink_code1 code1_bridge code1_in 1
rlink_code0 code0_bridge code0_in 1
vhold_fine fine_level 0 0
vhold_code4 code4_level 0 0
vhold_code3 code3_level 0 0
vhold_code2 code2_level 0 0
vhold_code1 code1_level 0 0
vhold_code0 code0_level 0 0
rhold_fine fine_level fine_in 1e12
rhold_code4 code4_level code4_in 1e12
rhold_code3 code3_level code3_in 1e12
rhold_code2 code2_level code2_in 1e12
rhold_code1 code1_level code1_in 1e12
rhold_code0 code0_level code0_in 1e12

* Output buffers
xbfine fine_in 0 0 vdd vdd fine sky130_fd_sc_hd__buf_1
xbweak weak_in 0 0 vdd vdd weak sky130_fd_sc_hd__buf_1
xbdone done_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_1
xbcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* Code-dependent load: bit k switches 2^k unit devices onto node load
vload load_supply 0 {vdd}
rload load_supply load 100k
iprobe 0 load dc 0 ac 1
xunit0 load code0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1 load code1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2 load code1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3 load code2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4 load code2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5 load code2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit6 load code2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit7 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit8 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit9 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit10 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit11 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit12 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit13 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit14 load code3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit15 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit16 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit17 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit18 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit19 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit20 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit21 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit22 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit23 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit24 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit25 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit26 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit27 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit28 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit29 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit30 load code4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cw20 code4 0 30f
cw21 code3 0 20f
cw22 code2 0 15f
cw23 code1 0 10f
cw24 code0 0 10f
cw25 load 0 20f

.control
set num_threads=1
save vdd fine weak done code4 code3 code2 code1 code0
tran 20n 60u

* Walk result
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

* Hold the tail lines at their final levels
foreach line fine code4 code3 code2 code1 code0
  let level = (v($line)[top] gt half) * v(vdd)[top]
  alter rlink_$line = 1e12
  alter rhold_$line = 1
  alter vhold_$line dc = $&level
end

* Operating point at the held code
save all
op
let half = v(vdd) / 2
let code_held = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let fine_held = v(fine) gt half
echo held_code = $&code_held
echo held_fine = $&fine_held

* Small-signal runs at the held code
ac dec 1 1k 1k
let load_ohm = mag(v(load))
echo load_ohm = $&load_ohm
noise v(load) iprobe dec 1 1k 10k
let load_noise = noise1.onoise_spectrum[0]
echo load_noise = $&load_noise
.endc

.end
