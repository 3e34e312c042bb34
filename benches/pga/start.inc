* Newton's iterations start with the outputs and the virtual grounds at vcm,
* and the plates of the switched elements at vcm, where the select and
* parking gates hardly conduct at ss and -40 C. The loop bench moves each
* start to the solution before it.
.param startp=0.6 startn=0.6 startgp=0.6 startgn=0.6
.nodeset v(outp)={startp} v(outn)={startn} v(x0.vgp)={startgp} v(x0.vgn)={startgn}
.nodeset v(x0.rip)=0.6 v(x0.rin)=0.6 v(x0.cip2)=0.6 v(x0.cin2)=0.6 v(x0.cip3)=0.6 v(x0.cin3)=0.6
.nodeset v(x0.fip2)=0.6 v(x0.fin2)=0.6 v(x0.fip3)=0.6 v(x0.fin3)=0.6
.nodeset v(x0.fop2)=0.6 v(x0.fon2)=0.6 v(x0.fop3)=0.6 v(x0.fon3)=0.6

* At ss and -40 C Newton's steps on the many segments of the nulling strings
* ran out to about 1e10 V and left KLU a singular matrix, and the transient
* operating point that ngspice fell back on left a segment cut off. The steps
* are therefore damped, and a shunt of 1 TOhm on every node, 0.6 pA at vcm,
* keeps the matrix regular; it moves the outputs' common mode by about
* 0.2 mV and the supply current by about 0.3 nA.
.options rshunt=1e12 nodedamping=1
