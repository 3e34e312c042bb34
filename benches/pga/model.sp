pga verilog-a model, gain and pass band at 12 dB, twelve tones

* the tran bench's supply, loads and twelve tones on the model, which has
* no strings, so phi stays low
n0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga_model
.model pga_model pga
.param vdd=1.2
.include supply.inc
.include twelve_tones.inc
vphi phi 0 0

* code 0, 12 dB
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0

.control
save v(inp) v(inn) v(outp) v(outn)
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata tones.txt vin vout
.endc
.end
