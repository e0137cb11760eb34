{% import "devices.j2" as d with context -%}
* shaper, rendered by `make netlists` from templates/shaper.spice.j2 and design/sizes.json
.subckt shaper in out rst trim0 trim1 trim2 vref_sh nbias vdd vss

* DIFFERENTIATOR
{{- d.mim("cd_fixed", "x", "in") }}
{%- for bit in range(3) %}
{{- d.mim("cd_" ~ bit, "x", "sd" ~ bit) }}
{{- d.mos("mtdn" ~ bit, "sd" ~ bit, "trim" ~ bit, "in", "vss", size="mtdn") }}
{{- d.mos("mtdp" ~ bit, "sd" ~ bit, "trim" ~ bit ~ "_b", "in", "vdd", size="mtdp") }}
{%- endfor %}
{{- d.chain("rs", "x", "vm", "vss") }}

* INTEGRATOR
{{- d.chain("rf", "vm", "out", "vss") }}
{{- d.mim("cd2_fixed", "vm", "out") }}
{%- for bit in range(3) %}
{{- d.mim("cd2_" ~ bit, "sf" ~ bit, "out") }}
{{- d.mos("mtfn" ~ bit, "sf" ~ bit, "trim" ~ bit, "vm", "vss", size="mtfn") }}
{{- d.mos("mtfp" ~ bit, "sf" ~ bit, "trim" ~ bit ~ "_b", "vm", "vdd", size="mtfp") }}
{%- endfor %}

* RESET
{{- d.mos("mrfn", "vm", "rst", "out", "vss") }}
{{- d.mos("mrfp", "vm", "rst_b", "out", "vdd") }}
{{- d.mos("mrx", "x", "rst_b", "vm", "vdd") }}

* AMPLIFIER
{{- d.mos("ms1a", "nd", "vm", "ns", "vss") }}
{{- d.mos("ms1b", "n1", "vref_sh", "ns", "vss") }}
{{- d.mos("ms3a", "nd", "nd", "vdd", "vdd") }}
{{- d.mos("ms3b", "n1", "nd", "vdd", "vdd") }}
{{- d.mos("ms5", "ns", "nbias", "vss", "vss") }}
{{- d.mos("ms6", "out", "n1", "vdd", "vdd") }}
{{- d.mos("ms7", "out", "nbias", "vss", "vss") }}
{{- d.mim("ccs", "n1", "nz") }}
{{- d.chain("rz", "nz", "out", "vss") }}

* INVERTERS
{%- for signal in ["rst", "trim0", "trim1", "trim2"] %}
{{- d.mos("minvn_" ~ signal, signal ~ "_b", signal, "vss", "vss", size="minvn") }}
{{- d.mos("minvp_" ~ signal, signal ~ "_b", signal, "vdd", "vdd", size="minvp") }}
{%- endfor %}
.ends shaper
