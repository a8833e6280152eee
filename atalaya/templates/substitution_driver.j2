.subckt driver {{ ports | join(" ") }}
* unity buffer in place of the inverter chain
* The phase sources of the testbench carry the chain's edges and delay instead.
Ebuffer out vss in vss 1
.ends
