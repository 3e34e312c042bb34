* the twelve-tone stimulus of the tran and gains benches: the pga with its
* loads and phi held closed for the first {hold}, as the sequencer holds it
* after reset, and then clocked at 50 kHz, closed for 333 ns in every 20 us.
* The deck sets the gain code's pins.
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
.include $ROOT/benches/pga/supply.inc
.include $ROOT/benches/pga/twelve_tones.inc
* both phi sources are pulses, whose corners are the simulator's breakpoints;
* phi is the greater of the two
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vhold hold 0 pulse({vdd} 0 {hold} 1n 1n 1 2)
bphi phi 0 v = max(v(hold), v(clock))
* KLU factors the extracted netlist's matrix about a hundred times faster
* than the default solver. In scratch runs of the extracted pga, the default
* reltol of 1e-3 moved the figures at tt by 0.0005 dB, 0.12 % and 0.01 %
* against 1e-4, and the trapezoidal rule lost its time step at a clock edge
* at ff, -40 C and 1.32 V at -6 dB, where Gear's second order ran through
.options klu method=gear maxord=2
.include $ROOT/benches/pga/start.inc
.include $ROOT/benches/pga/start_ota.inc
.param hold=0.5m
