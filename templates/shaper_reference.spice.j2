{% import "devices.j2" as d with context -%}
* shaper_reference, rendered by `make netlists` from templates/shaper_reference.spice.j2 and design/sizes.json
.subckt shaper_reference vref_sh nbias vdd vss

* CURRENT
{{- d.mos("mh1", "pd", "nbias", "vss", "vss") }}
{{- d.mos("mh2", "pd", "pd", "vdd", "vdd") }}
{{- d.mos("mh3", "level", "pd", "vdd", "vdd") }}

* LEVEL
{{- d.mos("mh4", "level", "tap", "vss", "vss") }}
{{- d.chain("rhupper", "level", "tap", "vss") }}
{{- d.chain("rhlower", "tap", "vss", "vss") }}
{{- d.mim("chcomp", "level", "tap") }}

* FILTER
{{- d.chain("rhfilter", "level", "vref_sh", "vss") }}
{{- d.mim("chfilter", "vref_sh", "vss") }}
.ends shaper_reference
