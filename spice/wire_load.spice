* estimated core wiring

* Lumped estimates of the routing capacitance of the core nets to
* substrate, used until the extracted core replaces them.
.subckt wire_load plate vx vout vss
cplate plate vss 10f
cvx vx vss 20f
cvout vout vss 20f
.ends wire_load
