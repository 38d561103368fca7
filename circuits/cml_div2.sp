.subckt cml_div2 q_p q_n ck_p ck_n rst iref en vcc vdd vss

* BIAS
* The mirror gate is grounded in standby, so the bias block's 50 uA then flows into the pull-down.
XMD iref iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1 ; 50 uA unit, 0.5u for matching
XMOFF iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; standby pull-down
XNEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPEN enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter

* RESET LEVEL SHIFT
* rsc sits at vcc during reset, so the reset transistors beat every data and clock base, and
* 0.7 V below it otherwise, about 0.5 V under the high base at each emitter node. It is driven
* from 5.3k and 150 uA, so it settles within about 0.5 ns at ss either way.
XNRS rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPRS rstb rst vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XRRS vcc rsc vss rppd w=0.5u l=10u ; 5.3k, 0.8 V at 150 uA
XMRC rsc vdd rsk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-06 ps=9.36e-06 m=1 ; cascode, holds vcc off the switch in reset
XMRS rsk rstb rsi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; switch, small drop
XMRI rsi iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=3 ; 150 uA
XCRS rsc vss cparasitic c=8f

* CLOCK INPUT BUFFER
* The ring's taps swing only about 120 mV at 3.2 GHz, centred near vcc - 0.1 V, which never reaches
* the latches' 175 mV clock threshold. This pair restores the vcc-referenced 350 mV levels first.
XRI1 vcc ckb_n vss rppd w=1u l=4.27u ; 1.17k, 350 mV at 0.3 mA
XRI2 vcc ckb_p vss rppd w=1u l=4.27u ; 1.17k
XQI1 ckb_n ck_p ei vss npn13G2 Nx=1 ; input pair, one finger at 0.3 mA
XQI2 ckb_p ck_n ei vss npn13G2 Nx=1 ; input pair
XMI ei iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA
XCIP ckb_p vss cparasitic c=5f
XCIN ckb_n vss cparasitic c=5f

* MASTER LATCH, TRANSPARENT WHILE CK IS LOW
* The clock steals each pair's tail at the pair's own emitter node instead of steering it from a
* pair below. A clock pair under the data pair would stack two VBE, which do not fit under vcc
* at the cold, low-supply end, and NMOS tail switches cannot be turned off by a 350 mV clock.
* The loads hang from xm, 175 mV under vcc, so the data's high level equals the clock's mid level
* and the clock wins or loses each tail by 175 mV.
XRCM vcc xm vss rppd w=1u l=0.92u ; 292 ohm, carries both tails, 175 mV shift
XRM1 xm mp vss rppd w=1u l=4.27u ; 1.17k, 350 mV at 0.3 mA
XRM2 xm mn vss rppd w=1u l=4.27u ; 1.17k, 350 mV at 0.3 mA
XQM1 mp sp etm vss npn13G2 Nx=1 ; track pair, takes the inverted slave
XQM2 mn sn etm vss npn13G2 Nx=1 ; track pair
XQM3 mn mp ehm vss npn13G2 Nx=1 ; hold pair
XQM4 mp mn ehm vss npn13G2 Nx=1 ; hold pair
XQM5 xm ckb_p etm vss npn13G2 Nx=1 ; ck high steals the track tail
XQM6 xm ckb_n ehm vss npn13G2 Nx=1 ; ck low steals the hold tail
* During reset rsc takes the track tail into mn and throws the hold tail away, which sets the
* state at either clock level. A clock held high shares the track tail with rsc, and the half
* swing left is enough for the hold pair once reset falls.
XQM7 mn rsc etm vss npn13G2 Nx=1 ; reset pulls mn low
XQM8 xm rsc ehm vss npn13G2 Nx=1 ; reset removes the hold tail
XMTM etm iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA track tail
XMHM ehm iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA hold tail
XCMP mp vss cparasitic c=5f
XCMN mn vss cparasitic c=5f

* SLAVE LATCH, TRANSPARENT WHILE CK IS HIGH
XRCS vcc xs vss rppd w=1u l=0.92u ; 292 ohm, as the master
XRS1 xs sp vss rppd w=1u l=4.27u ; 1.17k
XRS2 xs sn vss rppd w=1u l=4.27u ; 1.17k
XQS1 sn mp ets vss npn13G2 Nx=1 ; track pair, follows the master
XQS2 sp mn ets vss npn13G2 Nx=1 ; track pair
XQS3 sn sp ehs vss npn13G2 Nx=1 ; hold pair
XQS4 sp sn ehs vss npn13G2 Nx=1 ; hold pair
XQS5 xs ckb_n ets vss npn13G2 Nx=1 ; ck low steals the track tail
XQS6 xs ckb_p ehs vss npn13G2 Nx=1 ; ck high steals the hold tail
XQS7 sn rsc ets vss npn13G2 Nx=1 ; reset pulls sn low
XQS8 xs rsc ehs vss npn13G2 Nx=1 ; reset removes the hold tail
XMTS ets iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA track tail
XMHS ehs iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA hold tail
XCSP sp vss cparasitic c=5f
XCSN sn vss cparasitic c=5f

* OUTPUT BUFFER
* Restores the vcc-referenced levels of the ring, so the next stage sees the same clock as this one.
XRB1 vcc q_n vss rppd w=1u l=4.27u ; 1.17k, 350 mV at 0.3 mA
XRB2 vcc q_p vss rppd w=1u l=4.27u ; 1.17k
XQB1 q_n sp eb vss npn13G2 Nx=1 ; output pair
XQB2 q_p sn eb vss npn13G2 Nx=1 ; output pair
XMB eb iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=6 ; 0.3 mA
XCQP q_p vss cparasitic c=15f
XCQN q_n vss cparasitic c=15f
XCKP ck_p vss cparasitic c=10f
XCKN ck_n vss cparasitic c=10f
.ends
