* the twelve-tone stimulus of the tran and gains benches: the pga with its
* loads, twelve tones of {amplitude} a side from 100 Hz to 20 kHz, whole
* periods in the 10 ms window that follows 4 ms of settling, and phi held
* closed for the first {hold}, as the sequencer holds it after reset, and
* then clocked at 50 kHz, closed for 333 ns in every 20 us. The deck sets
* the gain code's pins.
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ib 10n
btones tones 0 v = sin(628.3185*time) + sin(1256.637*time) + sin(1884.956*time) + sin(3141.593*time)
+ + sin(5026.548*time) + sin(8168.141*time) + sin(12566.37*time) + sin(20106.19*time)
+ + sin(31415.93*time) + sin(50265.48*time) + sin(80424.77*time) + sin(125663.7*time)
einp inp vcm tones 0 {amplitude}
einn inn vcm tones 0 {-amplitude}
* both phi sources are pulses, whose corners are the simulator's breakpoints;
* phi is the greater of the two
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vhold hold 0 pulse({vdd} 0 {hold} 1n 1n 1 2)
bphi phi 0 v = max(v(hold), v(clock))
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
* KLU factors the extracted netlist's matrix about a hundred times faster
* than the default solver. In scratch runs of the extracted pga, the default
* reltol of 1e-3 moved the figures at tt by 0.0005 dB, 0.12 % and 0.01 %
* against 1e-4, and the trapezoidal rule lost its time step at a clock edge
* at ff, -40 C and 1.32 V at -6 dB, where Gear's second order ran through
.options klu method=gear maxord=2
.param hold=0.5m settle=4m window=10m amplitude=1m
.csparam stop={settle + window} start={settle}
