known waveforms for the measurement tests
* growing: 3 mV at 16 MHz growing as exp(t / 2 us), so 300 mV at 2 us * ln(100)
vgrow grow 0 sin(0.9 3m 16meg 0 -500k)
vsteady steady 0 sin(0.9 0.37 16meg)
* clock: edges of 1 ns, high from 0.5 ns to 29.75 ns of every 62.5 ns, so 46.8 %
vclk clk 0 pulse(0 1.8 0 1n 1n 28.25n 62.5n)

.control
set num_threads=1
tran 1n 12u
write waves.raw v(grow) v(steady) v(clk)
.endc
.end
