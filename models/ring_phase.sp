.subckt ring_phase theta inj_p inj_n iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ vcc vdd vss
+ params: f_nominal=3.2e9 f_code=3.2e9 code=1024 gain=200e3 strength=1e9 null=0 vt=25.85e-3 release=0 origin=0

* Ring phase in cycles, f_nominal*time + theta + origin; integer phase is a rising op2 crossing.
* origin should be the locked phase, so that theta stays near zero. Newton's relative tolerance on
* a node near 0.3 cycles would otherwise leave about 0.1 ps of error in every time step of a pulse.
* theta integrates the frequency offset of the fine code and the pull of each injection pulse. The pull
* takes its phase from held, a copy of theta frozen while the pulse lasts, so one pulse moves the phase
* by a fixed function of the error it found and can overcorrect as the transistor ring does.
* The fine code counts only from release, because the logic's outputs come up about 1 ns into a run.

* FINE CODE
bcode count vss v = 1*min(max((v(fine0,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 2*min(max((v(fine1,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 4*min(max((v(fine2,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 8*min(max((v(fine3,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 16*min(max((v(fine4,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 32*min(max((v(fine5,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 64*min(max((v(fine6,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 128*min(max((v(fine7,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 256*min(max((v(fine8,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 512*min(max((v(fine9,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1) +
+ 1024*min(max((v(fine10,vss)-0.3*v(vdd,vss))/(0.4*v(vdd,vss)),0),1)
bdetune detune vss v = ({f_code} - {f_nominal} + {gain}*(v(count,vss) - {code}))*1e-6

* INJECTION
* The pull follows the current that the transistor pair steers into the ring (inj_p above inj_n).
bpull pull vss v = 1/(1 + exp(-v(inj_p,inj_n)/{vt}))
* held follows theta with a 20 ps time constant and freezes once 2% of the tail is steered in
bhold vss held i = 1e-9*max(1e-6, 1 - v(pull,vss)/0.02)*(v(theta,vss) - v(held,vss))/20e-12
chold held vss 1e-9

* PHASE
bphase vss theta i = 1e-9*((time > {release} ? v(detune,vss)*1e6 : 0) - {strength}*v(pull,vss)*sin(6.283185307179586*({f_nominal}*time + v(held,vss) + {origin} - {null})))
cphase theta vss 1e-9
rphase theta vss 1e18

* INJECTION PAIR LOAD
* The pulse generator sees the ring's injection pair and its tail, as in ring_core.
XMID iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; as ring_core
XMIT tinj iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=12 ; as ring_core
XQIP vcc inj_p tinj vss npn13G2 Nx=1 ; as ring_core, collector on vcc in place of on1
XQIN vcc inj_n tinj vss npn13G2 Nx=1 ; as ring_core, collector on vcc in place of dump
XWTINJ tinj vss cparasitic c=5f
.ends ring_phase
