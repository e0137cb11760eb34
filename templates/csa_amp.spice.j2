{% import "devices.j2" as d with context -%}
* csa_amp, rendered by `make netlists` from templates/csa_amp.spice.j2 and design/sizes.json
.subckt csa_amp in vref_csa out ibias vdd vss

* INPUT PAIR
{{- d.mos("m1a", "nd", "in", "ntail", "ntail") }}
{{- d.mos("m1b", "n1", "vref_csa", "ntail", "ntail") }}

* MIRROR LOAD
{{- d.mos("m3a", "nd", "nd", "vss", "vss") }}
{{- d.mos("m3b", "n1", "nd", "vss", "vss") }}

* TAIL
{{- d.mos("m5", "ntail", "pgate", "vdd", "vdd") }}

* SECOND STAGE
{{- d.mos("m6", "out", "n1", "vss", "vss") }}
{{- d.mos("m7", "out", "pgate", "vdd", "vdd") }}

* COMPENSATION
{{- d.mim("cc", "n1", "out") }}

* BIAS
{{- d.mos("m8", "ibias", "ibias", "vss", "vss") }}
{{- d.mos("m9", "pbias", "ibias", "vss", "vss") }}
{{- d.mos("m10", "pbias", "pbias", "vdd", "vdd") }}

* BIAS FILTER
{{- d.chain("rbias", "pbias", "pgate", "vss") }}
{{- d.mim("cbias", "pgate", "vdd") }}
.ends csa_amp
