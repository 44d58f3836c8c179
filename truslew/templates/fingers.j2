{#- one X line per finger, every device of the cell in turn #}
{%- macro fingers(devices, nets) %}
{%- for name, mos in devices.items() %}
{%- for index in range(mos.fingers) %}
X{{ name }}_{{ index + 1 }} {{ nets[name] | join(" ") }} {{ mos.model }} w={{ mos.finger_w | um }} l={{ mos.l | um }} ng=1
{%- endfor %}
{%- endfor %}
{%- endmacro %}
