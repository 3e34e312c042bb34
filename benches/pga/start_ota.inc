* Newton's iterations start at the OTA's inner nodes near the levels that
* they take at every corner. Their names are the schematic's, which signoff
* translates in the decks that it runs and benches/pga/decks.py in those of
* the command benches.
.param start1p={vdd - 0.32} start1n={vdd - 0.32} startzp={vdd - 0.32} startzn={vdd - 0.32}
.param startcm={vdd - 0.45} startco={vdd - 0.45} starttail=0.5 startctp=0.37 startctn=0.37
.nodeset v(x0.xota.n1p)={start1p} v(x0.xota.n1n)={start1n} v(x0.xota.zp)={startzp} v(x0.xota.zn)={startzn}
.nodeset v(x0.xota.cmfb)={startcm} v(x0.xota.cmo)={startco} v(x0.xota.tail)={starttail}
.nodeset v(x0.xota.ctailp)={startctp} v(x0.xota.ctailn)={startctn}
