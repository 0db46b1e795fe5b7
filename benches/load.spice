* cauxo load: feedback resistor at DC and load capacitance of each pin at 16 MHz

.include $ROOT/cells/cauxo_load.spice

* One copy of the load for each driven pin, the other pin held at vcm. The xin copy also sets
* 0.1 V across Rf for its DC figure.
Vss vss 0 0
Vxin_c1 xin_c1 0 dc 1.0 ac 1
Vxout_c1 xout_c1 0 dc 0.9 ac 0
Xload_c1 vss xin_c1 xout_c1 cauxo_load
Vxin_c2 xin_c2 0 dc 0.9 ac 0
Vxout_c2 xout_c2 0 dc 0.9 ac 1
Xload_c2 vss xin_c2 xout_c2 cauxo_load

.option num_threads=1

.control
op
let rf_mohm = 0.1 / i(vxout_c1) / 1e6
print rf_mohm

* The pin's capacitance includes Rf's and the wiring's coupling to the held pin, as the
* crystal's terminal sees it.
ac lin 1 16meg 16meg
let omega = 2 * pi * 16e6
let c1_pf = -imag(i(vxin_c1)) / omega * 1e12
let c2_pf = -imag(i(vxout_c2)) / omega * 1e12
print c1_pf c2_pf
.endc
