{% import "devices.j2" as d with context -%}
* csa_reference, rendered by `make netlists` from templates/csa_reference.spice.j2 and design/sizes.json
.subckt csa_reference vref_csa nbias vdd vss

* CURRENT
* the lvt cascode shares the gate of mr1 and holds its drain near 0.2 V against the supply
{{- d.mos("mr1", "cascode", "nbias", "vss", "vss") }}
{{- d.mos("mr1c", "pd", "nbias", "cascode", "vss") }}
{{- d.mos("mr2", "pd", "pd", "vdd", "vdd") }}
{{- d.mos("mr3", "level", "pd", "vdd", "vdd") }}

* LEVEL
{{- d.chain("rlevel", "level", "vss", "vss") }}

* FILTER
{{- d.chain("rfilter", "level", "vref_csa", "vss") }}
{{- d.mim("cfilter", "vref_csa", "vss") }}
.ends csa_reference
