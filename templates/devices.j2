{#- One line per finger: the kit's models are binned by the width on the line, so a line with the
    total width and nf would pick the bin of a much wider device than the drawn finger. -#}
{% macro mos(name, drain, gate, source, body, size=none) -%}
{%- set dev = devices[size or name] -%}
{%- for i in range(dev.instances) %}
{%- for f in range(dev.nf) %}
X{{ name }}{% if dev.instances > 1 %}_{{ i }}{% endif %}{% if dev.nf > 1 %}_{{ f }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ dev.model }} w={{ dev.w_um | um }} l={{ dev.l_um | um }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}

{% macro mim(name, top, bottom) -%}
{%- if name in capacitors -%}
{%- set cap = capacitors[name] -%}
{%- for i in range(cap.instances | default(1)) %}
X{{ name }}{% if (cap.instances | default(1)) > 1 %}_{{ i }}{% endif %} {{ top }} {{ bottom }} {{ cap.model }} w={{ cap.w_um | um }} l={{ cap.l_um | um }}
{%- endfor -%}
{%- endif -%}
{%- endmacro %}

{% macro chain(name, first, last, body) -%}
{%- set res = resistors[name] -%}
{%- for i in range(res.segments) %}
X{{ name }}_{{ i }} {% if i == 0 %}{{ first }}{% else %}{{ name }}_{{ i }}{% endif %} {% if i == res.segments - 1 %}{{ last }}{% else %}{{ name }}_{{ i + 1 }}{% endif %} {{ body }} {{ res.model }} l={{ res.l_um | um }}
{%- endfor %}
{%- endmacro %}
