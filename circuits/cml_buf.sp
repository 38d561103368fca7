.subckt cml_buf clk_p clk_n in_p in_n iref vcc vss

* BIAS MIRROR
XMB iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=2 ; 25 uA a unit, long for mirror accuracy
XMT pair_tail iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=56 ; 1.4 mA switch current
XMFP clk_p iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=40 ; 1 mA, slews 100 fF by 420 mV in 42 ps
XMFN clk_n iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=40 ; as XMFP

* SWITCH
XRP vcc out_p vss rppd w=2u l=2.04u ; 300, 420 mV swing at 1.4 mA
XRN vcc out_n vss rppd w=2u l=2.04u ; as XRP
XQ1 out_n in_p pair_tail vss npn13G2 Nx=2 ; two fingers keep 1.4 mA off high injection
XQ2 out_p in_n pair_tail vss npn13G2 Nx=2 ; as XQ1

* EMITTER FOLLOWERS
* At -40 C and 1.425 V the low output leaves the sinks under 0.1 V, so they drop out of
* saturation there and the follower current falls at the low level only.
XQ3 vcc out_p clk_p vss npn13G2 Nx=2 ; two fingers hold VBE low for the sink's headroom
XQ4 vcc out_n clk_n vss npn13G2 Nx=2 ; as XQ3

* WIRE ESTIMATES
XC1 in_p vss cparasitic c=10f ; route from the gate
XC2 in_n vss cparasitic c=10f ; route from the gate
XC3 clk_p vss cparasitic c=10f ; route to the pad side
XC4 clk_n vss cparasitic c=10f ; route to the pad side
.ends
