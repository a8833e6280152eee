* ideal switches of the model's on-resistance, closed above {{ threshold }} V on the gate
* Each carries the model's terminal capacitance on the terminal that the model loads, and the
* mean gate capacitance of the device it replaces, so that the driver keeps its load.
.model {{ model }} sw vt={{ threshold }} vh=0 ron={{ "%.6g" | format(ron) }} roff={{ "%.6g" | format(roff) }}
{% for switch in switches -%}
S{{ switch.name }} {{ switch.drain }} {{ switch.source }} {{ switch.gate }} {{ switch.body }} {{ model }}
C{{ switch.name }}_terminal {{ switch.terminal }} {{ switch.body }} {{ "%.6g" | format(terminal) }}
C{{ switch.name }}_gate {{ switch.gate }} {{ switch.body }} {{ "%.6g" | format(gate) }}
{% endfor -%}
