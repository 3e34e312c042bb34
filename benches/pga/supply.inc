* supply, common-mode target and reference current, the feedback ends tied
* to the outputs, and each output loaded with 1 pF and a 20 nA sink
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ib 10n
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
