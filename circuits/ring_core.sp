.subckt ring_core op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref hold vcc vdd vss

* STAGE 1
* Stage 1 takes on3 on its positive input, which gives the loop its inversion.
XQ1A on1 on3 itail0 vss npn13G2 Nx=2 ; two fingers carry the 3.1 mA top tail at ff
XQ1B op1 op3 itail0 vss npn13G2 Nx=2 ; as XQ1A
XM1P op1 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; passes the top tail at ss with vload still above 0 V
XM1N on1 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; as XM1P
XR1P vcc op1 vss rppd w=2.0u l=7.0u ; 940 ohm in parallel, keeps the load linear and drops over 0.35 V at the bottom tail, so the replica keeps control
XR1N vcc on1 vss rppd w=2.0u l=7.0u ; as XR1P
XC1P op1 vcc cap_cmim w=12.5u l=12.5u ; sets the delay per tail current, so 3.2 GHz falls near 1.1 mA
XC1N on1 vcc cap_cmim w=12.5u l=12.5u ; as XC1P

* STAGE 2
XQ2A on2 op1 itail1 vss npn13G2 Nx=2 ; as XQ1A
XQ2B op2 on1 itail1 vss npn13G2 Nx=2 ; as XQ1A
XM2P op2 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; as XM1P
XM2N on2 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; as XM1P
XR2P vcc op2 vss rppd w=2.0u l=7.0u ; as XR1P
XR2N vcc on2 vss rppd w=2.0u l=7.0u ; as XR1P
XC2P op2 vcc cap_cmim w=12.5u l=12.5u ; as XC1P
XC2N on2 vcc cap_cmim w=12.5u l=12.5u ; as XC1P

* STAGE 3
XQ3A on3 op2 itail2 vss npn13G2 Nx=2 ; as XQ1A
XQ3B op3 on2 itail2 vss npn13G2 Nx=2 ; as XQ1A
XM3P op3 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; as XM1P
XM3N on3 vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; as XM1P
XR3P vcc op3 vss rppd w=2.0u l=7.0u ; as XR1P
XR3N vcc on3 vss rppd w=2.0u l=7.0u ; as XR1P
XC3P op3 vcc cap_cmim w=12.65u l=12.65u ; larger, stands in for the divider and gate inputs that stages 1 and 2 drive
XC3N on3 vcc cap_cmim w=12.65u l=12.65u ; larger, stands in for the divider and gate inputs that stages 1 and 2 drive

* HOLD
* With h at vcc, XQH and the high input transistor of stage 1 have equal bases, and XQH takes three
* quarters of the tail on its larger emitter. op1 stays low whatever stage 3 does, and the ring rests
* with op1, op2 and op3 low. Released, op1 rises first. XMH3 is turned off slowly, so that XMH4
* sinks its gate charge and h does not kick above vcc at release.
XMH1 hold_b hold vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u m=1 ; sharp edge at XMH4
XMH2 hold_b hold vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1 ; as XMH1
XMH5 hold_g hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; turns XMH3 on quickly
XMH6 hold_g hold vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; weak, turns XMH3 off over 0.2 ns
XMH3 h hold_g vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1 ; lifts h to vcc in about 0.3 ns, thick oxide for the full vcc gate drive
XMH4 h hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1 ; releases XQH within 30 ps, since the restart delay counts from hold falling
XQH op1 h itail0 vss npn13G2 Nx=6 ; three times XQ1A

* HOLD DUMMIES
* Every other output carries the same off device, so the stage delays stay equal.
XQHD1 on1 vss itail0 vss npn13G2 Nx=6 ; as XQH
XQHD2 op2 vss itail1 vss npn13G2 Nx=6 ; as XQH
XQHD3 on2 vss itail1 vss npn13G2 Nx=6 ; as XQH
XQHD4 op3 vss itail2 vss npn13G2 Nx=6 ; as XQH
XQHD5 on3 vss itail2 vss npn13G2 Nx=6 ; as XQH

* INJECTION
* inj_p above inj_n pulls on1 down, so a pulse pushes stage 1 towards op1 high.
XMID iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; 50 uA diode, long for mirror accuracy
XMIT tinj iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=12 ; 0.6 mA injection tail
XQIP on1 inj_p tinj vss npn13G2 Nx=1 ; one finger is ample for 0.6 mA
XQIN dump inj_n tinj vss npn13G2 Nx=1 ; as XQIP
XMDL dump vload vcc vcc sg13_hv_pmos w=180u l=0.45u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u m=1 ; dummy load, as XM1P
XRID dump vcc vss rppd w=2.0u l=7.0u ; as XR1P

* INJECTION DUMMIES
XQID1 op1 tinj tinj vss npn13G2 Nx=1 ; collector copy of XQIP
XQID2 op2 tinj tinj vss npn13G2 Nx=1 ; collector copy of XQIP
XQID3 on2 tinj tinj vss npn13G2 Nx=1 ; collector copy of XQIP
XQID4 op3 tinj tinj vss npn13G2 Nx=1 ; collector copy of XQIP
XQID5 on3 tinj tinj vss npn13G2 Nx=1 ; collector copy of XQIP

* WIRE ESTIMATES
XWOP1 op1 vss cparasitic c=12f
XWON1 on1 vss cparasitic c=12f
XWOP2 op2 vss cparasitic c=12f
XWON2 on2 vss cparasitic c=12f
XWOP3 op3 vss cparasitic c=12f
XWON3 on3 vss cparasitic c=12f
XWVLOAD vload vss cparasitic c=40f ; gate rail over the seven loads
XWH h vss cparasitic c=5f
XWTINJ tinj vss cparasitic c=5f
.ends ring_core
