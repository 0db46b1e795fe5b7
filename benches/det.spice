cauxo detector threshold and settling near the trip

* bias and references
Vdd vdd 0 {vdd}
Ibias vdd nbias 10u
Rbias vdd nbias 10meg
Xbias vdd 0 nbias vdd 0 iref idet islc cauxo_bias
Rref_load iref 0 50k
Rslc_load islc 0 50k
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k

* xin drive
* The source amplitude follows a piecewise-linear envelope whose levels and
* times are rewritten between the three runs below. The 200 Ohm source and
* 13.8 pF load stand in for the crystal and the gate node (MIM, pin, wiring).
.param f0=16e6
.param l0=0.40 l1=0.40 l2=0.29
.param t0=1u t1=1.5u t2=4u t3=26u t4=27u
Venv env 0 PWL(0 {l0} {t0} {l0} {t1} {l1} {t2} {l1} {t3} {l2} {t4} {l2})
Bxin xin_src 0 V = v(vcm) + v(env)*sin(2*pi*f0*time)
Rxin xin_src xin 200
Cxin xin 0 13.8p

* detector and its load
Vdet_supply vdd vdd_det 0
Vdet_bias idet ib_det 0
Xdet vdd_det 0 xin vcm vref ib_det vdd 0 above cauxo_det
Xload above 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1

* fundamentals of xin and vcm about vcm's DC level
* The detector's input network puts a few mV of the drive on vcm. The detector
* does not see that ripple, so the gate amplitude is taken about the source.
Bxin_sin xin_sin 0 V = (v(xin)-v(vcm_src))*sin(2*pi*f0*time)
Bxin_cos xin_cos 0 V = (v(xin)-v(vcm_src))*cos(2*pi*f0*time)
Bvcm_sin vcm_sin 0 V = (v(vcm)-v(vcm_src))*sin(2*pi*f0*time)
Bvcm_cos vcm_cos 0 V = (v(vcm)-v(vcm_src))*cos(2*pi*f0*time)
Bwindow window 0 V = 1

.csparam vhalf={vdd/2}
.csparam period={1/f0}
.option num_threads=1
.save v(above) v(env) v(xin) v(vcm) v(xdet.hold)
.save v(xin_sin) v(xin_cos) v(vcm_sin) v(vcm_cos) v(window)
.save i(vdet_supply) i(vdet_bias)

.control
* coarse ramp, 5 mV/us down from 0.40 V
tran 1n 27u 0 3n
meas tran t_coarse when v(above)=$&vhalf fall=1 from=4u
meas tran a_coarse find v(env) at=t_coarse
let fine_high = a_coarse + 0.06
let fine_start = a_coarse + 0.024
let fine_stop = a_coarse + 0.002
set fine_high = $&fine_high
set fine_start = $&fine_start
set fine_stop = $&fine_stop
destroy all

* fine ramp, 0.37 mV/us through the coarse trip
* Lag puts the coarse trip 6 to 12 mV low, so the fine ramp starts 24 mV
* above it, after 2 us at 60 mV above it so that above is high before the
* ramp, and 10 us at the ramp's first level. The extracted detector, started
* 30 and 14 mV above its trip with 4 us of settling, fell back low during
* that start and never rose again. A trip outside the ramp fails the
* measure. On the schematic, halving the earlier rate of 0.25 mV/us (run
* with reltol 1e-4 and 1 ns steps) raised the trip by 0.18 to 0.21 mV at tt,
* ss_cold and ff_hot.
alterparam l0 = $fine_high
alterparam l1 = $fine_start
alterparam l2 = $fine_stop
alterparam t0 = 2u
alterparam t1 = 2.5u
alterparam t2 = 12.5u
alterparam t3 = 72.5u
alterparam t4 = 73u
reset
tran 1n 73u 0 3n
meas tran t_trip when v(above)=$&vhalf fall=1 from=14.5u to=72.5u
meas tran a_source find v(env) at=t_trip

* gate amplitude and vcm ripple over four periods about the trip
* A window outside the run integrates to zero, so the division fails there.
let t_from = t_trip - 2*period
let t_to = t_trip + 2*period
meas tran xin_sin_integral integ v(xin_sin) from=$&t_from to=$&t_to
meas tran xin_cos_integral integ v(xin_cos) from=$&t_from to=$&t_to
meas tran vcm_sin_integral integ v(vcm_sin) from=$&t_from to=$&t_to
meas tran vcm_cos_integral integ v(vcm_cos) from=$&t_from to=$&t_to
meas tran window_length integ v(window) from=$&t_from to=$&t_to
let a_gate = 2*sqrt(xin_sin_integral^2 + xin_cos_integral^2)/window_length
let vcm_ripple = 2*sqrt(vcm_sin_integral^2 + vcm_cos_integral^2)/window_length
let t_before = t_trip - 4*period
meas tran hold_max max v(xdet.hold) from=$&t_before to=$&t_trip
meas tran hold_min min v(xdet.hold) from=$&t_before to=$&t_trip
let error_mv = (a_gate - 0.345)*1000
let trip_mv = a_gate*1000
let vcm_ripple_mv = vcm_ripple*1000
let hold_ripple_mv = (hold_max - hold_min)*1000
let gain = a_gate/a_source
let dwell_high = (a_gate + 0.005)/gain
let dwell_low = (a_gate - 0.005)/gain
let dwell_start = dwell_high + 0.03
set error_mv = $&error_mv
set trip_mv = $&trip_mv
set vcm_ripple_mv = $&vcm_ripple_mv
set hold_ripple_mv = $&hold_ripple_mv
set dwell_high = $&dwell_high
set dwell_low = $&dwell_low
set dwell_start = $&dwell_start
destroy all

* dwell test: 5 mV above the trip, then 5 mV below, each settled for 6 us
* and then watched for one 8 us dwell
alterparam l0 = $dwell_start
alterparam l1 = $dwell_high
alterparam l2 = $dwell_low
alterparam t0 = 2u
alterparam t1 = 2.5u
alterparam t2 = 16.5u
alterparam t3 = 17u
alterparam t4 = 31u
reset
tran 1n 31u 0 3n
meas tran supply_a avg i(vdet_supply) from=8.5u to=16.5u
meas tran bias_a avg i(vdet_bias) from=8.5u to=16.5u
let points = length(time)
let level = v(above) gt vhalf
let toggle = abs(level[1,points-1] - level[0,points-2])
let later = time[1,points-1]
let in_high = (later ge 8.5u) and (later le 16.5u)
let in_low = (later ge 23u) and (later le 31u)
let edges_near_trip = mean(toggle*(in_high + in_low))*length(toggle)
let supply_ua = (supply_a + bias_a)*1e6

echo "error_mv = $error_mv"
echo "trip_mv = $trip_mv"
echo "vcm_ripple_mv = $vcm_ripple_mv"
echo "edges_near_trip = $&edges_near_trip"
echo "hold_ripple_mv = $hold_ripple_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
