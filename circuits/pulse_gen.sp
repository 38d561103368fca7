.subckt pulse_gen inj_p inj_n ref skip inj_en iref en vcc vdd vss

* INPUT DELAY
* Two unit inverters put the pulse 46 ps later at ff and 98 ps later at ss. After hold falls the ring's
* first period runs about 70 ps long and the next ten about 1% slow. Without the delay its 32nd edge
* reached the ff injection half a period late, the first injections pulled the count one edge late and
* the divided edge fell outside the align range.
XMD1N refx_b ref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, the one gate on ref
XMD1P refx_b ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit
XMD2N refx refx_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, drives the twice-unit input gate
XMD2P refx refx_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit

* INPUT AND GATING
XMI1N refb refx vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1 ; twice unit for the NOR stack
XMI1P refb refx vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16e-06 ps=5.16e-06 m=1 ; twice unit
XMI2N refi refb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit inverter
XMI2P refi refb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit inverter
XMENN enb en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, static path
XMENP enb en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit, static path
XMIEN inj_off inj_en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, static path
XMIEP inj_off inj_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit, static path
XMGP1 ngp skip vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=3.92e-06 ps=3.92e-06 m=1 ; gate = NOR(skip, enb, inj_off), one and a half unit for the three-high stack, settles half a period ahead
XMGP2 ngp2 enb ngp vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=3.92e-06 ps=3.92e-06 m=1 ; as XMGP1
XMGP3 gate inj_off ngp2 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=3.92e-06 ps=3.92e-06 m=1 ; as XMGP1
XMGN1 gate skip vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 ; small, timing is not critical
XMGN2 gate enb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 ; as XMGN1
XMGN3 gate inj_off vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 ; as XMGN1
XMGBN gateb gate vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit inverter
XMGBP gateb gate vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit inverter

* DELAY
* The starved stage discharges s1 with three copies of iref, which sets most of the pulse width.
XMS1P s1 refi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit, recharges s1 while ref is low
XMS1N s1 refi ns1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1 ; twice unit so the source below sets the current
XMS1I ns1 iref vss vss sg13_lv_nmos w=3.5u l=1u ng=1 ad=1.19e-12 as=1.19e-12 pd=7.68e-06 ps=7.68e-06 m=3 ; 130 uA, about 100 ps of width
XMS2N refd s1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit inverter
XMS2P refd s1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit inverter

* PULSE
* pulse = NOR(refb, refd, gateb) rises one gate after ref. pulse_b = en AND NAND(refi, s1, gate) falls a gate later and rises as s1 falls, a gate ahead of pulse, so the bases overlap high at both edges and the pair's tail never collapses.
XMNP1 np1 gateb vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=7.616e-13 as=1.5232e-12 pd=5.16e-06 ps=10.32e-06 m=1 ; wide for the three-high stack
XMNP2 np2 refd np1 vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=7.616e-13 as=1.5232e-12 pd=5.16e-06 ps=10.32e-06 m=1 ; as XMNP1
XMNP3 pulse refb np2 vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=7.616e-13 as=1.5232e-12 pd=5.16e-06 ps=10.32e-06 m=1 ; ref input nearest the output for the earliest edge
XMNN1 pulse gateb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, parallel pull-down
XMNN2 pulse refd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit, ends the pulse
XMNN3 pulse refb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 ; unit
XMBH nbh enb vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=7.616e-13 as=1.5232e-12 pd=5.16e-06 ps=10.32e-06 m=1 ; header, wide to keep the rising edge early
XMBP1 pulse_b refi nbh vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit
XMBP2 pulse_b s1 nbh vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16e-06 ps=5.16e-06 m=1 ; twice unit, ends the pulse
XMBP3 pulse_b gate nbh vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 ; unit
XMBN1 pulse_b refi nb1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1 ; twice unit for the three-high stack
XMBN2 nb1 s1 nb2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1 ; as XMBN1
XMBN3 nb2 gate vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1 ; as XMBN1
XMBN4 pulse_b enb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 ; small, holds pulse_b low while en is low

* STEERING PAIR
* The collectors idle at vcc, so the ring's injection pair keeps its tail above 0.3 V at -40 C.
XQP inj_p pulse_b etail vss npn13G2 Nx=1 ; 300 uA, one finger for low base and collector capacitance
XQN inj_n pulse etail vss npn13G2 Nx=1 ; matches XQP
XRP inj_p ntop_p vss rppd w=2u l=12.5u ; 370 mV at 200 uA with the switch
XRN inj_n ntop_n vss rppd w=2u l=12.5u ; matches XRP
XSP ntop_p enb vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 ad=10.2e-12 as=13.6e-12 pd=50.7e-06 ps=67.6e-06 m=1 ; about 100 ohm, opens while en is low
XSN ntop_n vss vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 ad=10.2e-12 as=13.6e-12 pd=50.7e-06 ps=67.6e-06 m=1 ; always on, matches XSP
XPD inj_p enb vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1 ; holds inj_p low while en is low, weak for little load on inj_p

* TAIL
XMR iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; 50 uA at about 0.5 V
XMT etail ntg vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=4 ; four times iref, wide for headroom at -40 C and vdd 1.14 V
XMTGN ntg en iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; pass gate, carries no current
XMTGP ntg enb iref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; as XMTGN
XMTOFF ntg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; small, grounds the tail gate while en is low
XCT ntg vss cap_cmim w=5u l=5u ; 37 fF, holds the tail gate through the pair's switching

* WIRE ESTIMATES
XCW1 inj_p vss cparasitic c=3f
XCW2 inj_n vss cparasitic c=3f
XCW3 pulse vss cparasitic c=2f
XCW4 pulse_b vss cparasitic c=2f
.ends pulse_gen
