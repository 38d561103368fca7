.subckt divider_phase div theta vdd vss
+ params: f_nominal=3.2e9 latency=350e-12 ratio=32 index=0 duty=0.5 sharpness=100 origin=0

* div rises when the ring phase one latency earlier (f_nominal*time + theta + origin) passes index
* modulo ratio. Only theta needs the delay, through a matched lossless line, so a pulse that lands
* inside the latency does not move the edge that the chain has already started.

* DELAY
bsend send vss v = v(theta,vss)
tlatency send vss late vss z0=50 td={latency}
rlatency late vss 50

* EDGE
bdiv div vss v = v(vdd,vss)*0.5*(1 + tanh({sharpness}*(cos(6.283185307179586*(({f_nominal}*(time - {latency}) + v(late,vss) + {origin} - {index})/{ratio} - {duty}/2)) - cos(3.141592653589793*{duty}))))
.ends divider_phase
