* {{ generated }}
.subckt pga_ota vdd vss inp inn outp outn vcm cms ibias

* bias reference and current sinks
{{ mos("xmref", "ibias ibias vss vss", sink, sink.fingers.ref) }}
{{ mos("xmtail", "tail ibias vss vss", sink, sink.fingers.tail) }}
{{ mos("xmsinkp", "outp ibias vss vss", sink, sink.fingers.sink) }}
{{ mos("xmsinkn", "outn ibias vss vss", sink, sink.fingers.sink) }}
{{ mos("xmctail", "ctail ibias vss vss", sink, sink.fingers.cmfb_tail) }}

* input pair
{% for unit in range(pair.units) -%}
{{ mos("xm1_%d" % unit, "n1p inn tail vss", pair, pair.fingers) }}
{{ mos("xm2_%d" % unit, "n1n inp tail vss", pair, pair.fingers) }}
{% endfor %}
* first-stage loads steered by the cmfb
{{ mos("xm3", "n1p cmfb vdd vdd", load, load.fingers.load) }}
{{ mos("xm4", "n1n cmfb vdd vdd", load, load.fingers.load) }}

* second stage
{{ mos("xm9", "outp n1n vdd vdd", second, second.fingers) }}
{{ mos("xm10", "outn n1p vdd vdd", second, second.fingers) }}

* miller compensation with nulling resistors
{% for segment in range(nulling.segments) -%}
xrzp{{ segment }} {{ "n1n" if segment == 0 else "rzp%d" % segment }} {{ "zp" if segment == nulling.segments - 1 else "rzp%d" % (segment + 1) }} vss rhigh w={{ nulling.width_um | um }} l={{ nulling.length_um | um }}
xrzn{{ segment }} {{ "n1p" if segment == 0 else "rzn%d" % segment }} {{ "zn" if segment == nulling.segments - 1 else "rzn%d" % (segment + 1) }} vss rhigh w={{ nulling.width_um | um }} l={{ nulling.length_um | um }}
{% endfor -%}
xccp zp outp cap_cmim w={{ miller.side_um | um }} l={{ miller.side_um | um }}
xccn zn outn cap_cmim w={{ miller.side_um | um }} l={{ miller.side_um | um }}

* common-mode feedback
{{ mos("xm5", "cmfb cms ctail vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm6", "cmo vcm ctail vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm7", "cmfb cmfb vdd vdd", load, load.fingers.diode) }}
{{ mos("xm8", "cmo cmo vdd vdd", load, load.fingers.diode) }}

* output common-mode sensing, pseudo-resistors back to back and sense capacitors
{{ mos("xmpr1", "midp midp outp outp", pseudo, pseudo.fingers) }}
{{ mos("xmpr2", "midp midp cms cms", pseudo, pseudo.fingers) }}
{{ mos("xmpr3", "midn midn outn outn", pseudo, pseudo.fingers) }}
{{ mos("xmpr4", "midn midn cms cms", pseudo, pseudo.fingers) }}
xcsp cms outp cap_cmim w={{ sense.side_um | um }} l={{ sense.side_um | um }}
xcsn cms outn cap_cmim w={{ sense.side_um | um }} l={{ sense.side_um | um }}
.ends pga_ota
