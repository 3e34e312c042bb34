* {{ generated }}
.subckt pga_ota vdd vss inp inn outp outn vcm ibias

* bias reference and current sinks
{{ mos("xmref", "ibias ibias vss vss", sink, sink.fingers.ref) }}
{{ mos("xmtail", "tail ibias vss vss", sink, sink.fingers.tail) }}
{{ mos("xmsinkp", "outp ibias vss vss", sink, sink.fingers.sink) }}
{{ mos("xmsinkn", "outn ibias vss vss", sink, sink.fingers.sink) }}
{{ mos("xmctailp", "ctailp ibias vss vss", sink, sink.fingers.cmfb_tail) }}
{{ mos("xmctailn", "ctailn ibias vss vss", sink, sink.fingers.cmfb_tail) }}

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
xrzp{{ segment }} {{ "n1n" if segment == 0 else "rzp%d" % segment }} {{ "zp" if segment == nulling.segments - 1 else "rzp%d" % (segment + 1) }} vss {{ nulling.kind }} w={{ nulling.width_um | um }} l={{ nulling.length_um | um }}
xrzn{{ segment }} {{ "n1p" if segment == 0 else "rzn%d" % segment }} {{ "zn" if segment == nulling.segments - 1 else "rzn%d" % (segment + 1) }} vss {{ nulling.kind }} w={{ nulling.width_um | um }} l={{ nulling.length_um | um }}
{% endfor -%}
xccp zp outp cap_cmim w={{ miller.side_um | um }} l={{ miller.side_um | um }}
xccn zn outn cap_cmim w={{ miller.side_um | um }} l={{ miller.side_um | um }}

* common-mode feedback: each output against vcm in a pair of its own, the
* output sides summed into the cmfb diode that the loads mirror
{{ mos("xm5p", "cmfb outp ctailp vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm6p", "cmo vcm ctailp vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm5n", "cmfb outn ctailn vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm6n", "cmo vcm ctailn vss", cmfb_pair, cmfb_pair.fingers) }}
{{ mos("xm7", "cmfb cmfb vdd vdd", load, load.fingers.diode) }}
{{ mos("xm8", "cmo cmo vdd vdd", load, load.fingers.diode) }}
.ends pga_ota
