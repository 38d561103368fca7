.subckt out_gate q_p q_n ck_p ck_n en iref vcc vdd vss

* BIAS MIRROR
XMB iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=2 ; 25 uA a unit, long for mirror accuracy
XMT0 in_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=2 ; 50 uA, a steep enable edge narrows the first latch's metastable window
XMT1 track1_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=8 ; 200 uA, regenerates within the low phase
XMT2 hold1_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=8 ; 200 uA, regenerates within the low phase
XMT3 track2_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=8 ; 200 uA, second latch must settle within the low phase
XMT4 hold2_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=8 ; 200 uA, second latch must settle within the low phase
XMT5 pre_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=6 ; 150 uA, clock preamplifier
XMT6 and_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=12 ; 300 uA, AND stage drives the buffer input
XMT7 ckin_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=12 ; 300 uA, clock input buffer

* CLOCK INPUT BUFFER
* The ring's taps swing only about 120 mV at 3.2 GHz, centred near vcc - 0.1 V, too little for a
* clock that must steal latch tails at vcc. This pair restores vcc-referenced 350 mV levels.
XRK1 vcc ckb_n vss rppd w=1u l=4.26u ; 1.17 k, 350 mV swing at 300 uA
XRK2 vcc ckb_p vss rppd w=1u l=4.26u ; as XRK1
XQK1 ckb_n ck_p ckin_tail vss npn13G2 Nx=1 ; one finger, least load on the ring
XQK2 ckb_p ck_n ckin_tail vss npn13G2 Nx=1 ; as XQK1
XC6 ckb_p vss cparasitic c=4f ; buffer to latches and preamplifier
XC7 ckb_n vss cparasitic c=4f ; buffer to latches and preamplifier

* ENABLE INPUT STAGE
XMI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 ; static inverter, speed not needed
XMI2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 ; static inverter, speed not needed
XME1 ens_n en in_tail vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=1 ; thick oxide, drain sits near vcc while the gate is at 0 V
XME2 ens_p en_b in_tail vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=1 ; thick oxide, drain sits near vcc while the gate is at 0 V
XRE0 vcc in_top vss rppd w=0.5u l=4.46u ; 2.4 k, 120 mV shift at 50 uA
XRE1 in_top ens_p vss rppd w=0.5u l=9.91u ; 5.2 k, 260 mV swing at 50 uA
XRE2 in_top ens_n vss rppd w=0.5u l=9.91u ; as XRE1

* FIRST LATCH, TRANSPARENT WHILE CK IS HIGH
* The ring clock steals each tail at vcc, so the latch levels sit 120 mV below vcc. The
* balanced level stays 100 mV above the clock's low level, so the hold pair keeps its tail
* while it resolves an enable edge that arrived at the sampling instant.
XR10 vcc top1 vss rppd w=1u l=0.89u ; 300, 120 mV shift at 400 uA
XR11 top1 mid_p vss rppd w=0.5u l=2.32u ; 1.3 k, 260 mV swing at 200 uA
XR12 top1 mid_n vss rppd w=0.5u l=2.32u ; as XR11
XQ10 mid_n ens_p track1_tail vss npn13G2 Nx=1 ; one finger, least load on the nodes at 200 uA
XQ11 mid_p ens_n track1_tail vss npn13G2 Nx=1 ; as XQ10
XQ12 top1 ckb_n track1_tail vss npn13G2 Nx=1 ; one finger, least load on the clock buffer
XQ13 mid_n mid_p hold1_tail vss npn13G2 Nx=1 ; one finger, least capacitance for fast regeneration
XQ14 mid_p mid_n hold1_tail vss npn13G2 Nx=1 ; as XQ13
XQ15 top1 ckb_p hold1_tail vss npn13G2 Nx=1 ; as XQ12

* SECOND LATCH, TRANSPARENT WHILE CK IS LOW
* The 500 mV swing puts stop_n above the shifted clock when high and well below its crossing
* when low.
XR20 vcc top2 vss rppd w=1u l=1.18u ; 375, 150 mV shift at 400 uA
XR21 top2 stop_p vss rppd w=0.5u l=4.65u ; 2.5 k, 500 mV swing at 200 uA
XR22 top2 stop_n vss rppd w=0.5u l=4.65u ; as XR21
XQ20 stop_n mid_p track2_tail vss npn13G2 Nx=1 ; one finger, least load on the first latch
XQ21 stop_p mid_n track2_tail vss npn13G2 Nx=1 ; as XQ20
XQ22 top2 ckb_p track2_tail vss npn13G2 Nx=1 ; as XQ12
XQ23 stop_n stop_p hold2_tail vss npn13G2 Nx=1 ; one finger, least capacitance on stop_n
XQ24 stop_p stop_n hold2_tail vss npn13G2 Nx=1 ; as XQ23
XQ25 top2 ckb_n hold2_tail vss npn13G2 Nx=1 ; as XQ12

* CLOCK PREAMPLIFIER
* Shifts the clock 360 mV down, below the high level of stop_n.
XRP0 vcc top3 vss rppd w=0.5u l=4.46u ; 2.4 k, 360 mV shift at 150 uA
XRP1 top3 cks_p vss rppd w=0.5u l=2.90u ; 1.6 k, 240 mV swing at 150 uA
XRP2 top3 cks_n vss rppd w=0.5u l=2.90u ; as XRP1
XQ30 cks_n ckb_p pre_tail vss npn13G2 Nx=1 ; as XQ12
XQ31 cks_p ckb_n pre_tail vss npn13G2 Nx=1 ; as XQ12

* AND STAGE
* A three-way emitter-coupled switch on one tail, so the AND needs no second level. The
* tail follows the highest base. stop_n high takes it into q_p whatever the clock, and
* stop_n changes only while cks_n holds the tail on that same side, so q_p never glitches.
XRA1 vcc q_p vss rppd w=1u l=4.26u ; 1.17 k, 350 mV swing at 300 uA
XRA2 vcc q_n vss rppd w=1u l=4.26u ; as XRA1
XQ40 q_n cks_p and_tail vss npn13G2 Nx=1 ; one finger, least load on cks and stop_n
XQ41 q_p cks_n and_tail vss npn13G2 Nx=1 ; as XQ40
XQ42 q_p stop_n and_tail vss npn13G2 Nx=1 ; as XQ40
XQ43 q_n vss and_tail vss npn13G2 Nx=1 ; held off, matches the load of XQ42 on q_p against duty-cycle skew

* WIRE ESTIMATES
XC1 ck_p vss cparasitic c=8f ; route from ring stage 1
XC2 ck_n vss cparasitic c=8f ; route from ring stage 1
XC3 stop_n vss cparasitic c=3f ; latch to AND stage
XC4 cks_p vss cparasitic c=3f ; preamplifier to AND stage
XC5 cks_n vss cparasitic c=3f ; preamplifier to AND stage
.ends
