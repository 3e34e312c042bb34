v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 0 -110 0 -130 {}
L 4 0 110 0 130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
B 5 -102.5 -52.5 -97.5 -47.5 {name=fbp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=fbn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcm dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=phi dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=gain0 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=gain1 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=gain2 dir=in}
T {inp} -75 -90 0 0 0.2 0.2 {vcenter=true}
T {inn} -75 -70 0 0 0.2 0.2 {vcenter=true}
T {fbp} -75 -50 0 0 0.2 0.2 {vcenter=true}
T {fbn} -75 -30 0 0 0.2 0.2 {vcenter=true}
T {vcm} -75 -10 0 0 0.2 0.2 {vcenter=true}
T {ibias} -75 10 0 0 0.2 0.2 {vcenter=true}
T {phi} -75 30 0 0 0.2 0.2 {vcenter=true}
T {gain0} -75 50 0 0 0.2 0.2 {vcenter=true}
T {gain1} -75 70 0 0 0.2 0.2 {vcenter=true}
T {gain2} -75 90 0 0 0.2 0.2 {vcenter=true}
T {outp} 75 -10 0 1 0.2 0.2 {vcenter=true}
T {outn} 75 10 0 1 0.2 0.2 {vcenter=true}
T {vdd} 0 -100 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} -80 120 0 0 0.2 0.2 {vcenter=true}
T {@name} -80 -120 0 0 0.2 0.2 {vcenter=true}
