* phases of ideal drivers, {{ what }}
* Each edge is a linear ramp of the given 10-90% time over 0.8, placed so that its 50% point
* lies the driver's delay after the emitted phase's own 50% point.
{% for phase in phases -%}
Vph{{ phase.index }} ph{{ phase.index }} 0 pulse({{ "{vdd} 0" if phase.starts_high else "0 {vdd}" }} {{ ("%d*period/8+edge/2%+.6e" | format(phase.slot, phase.offset)) | braced }} {{ "%.6e" | format(phase.first) }} {{ "%.6e" | format(phase.second) }} {{ ("period/2%+.6e" | format(phase.extra)) | braced }} {period})
{% endfor -%}
