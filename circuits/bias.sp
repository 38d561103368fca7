.subckt bias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd vss

* DELTA-VBE CORE
XMC1 na pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=2 ; 10 uA unit, long for output resistance
XMC2 nb pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=2 ; matches XMC1
XQ1 na na vss vss npn13G2 Nx=1 ; unit emitter, about 8 uA
XQ2A nb2 nb2 vss vss npn13G2 Nx=1 ; eight units for delta-VBE
XQ2B nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2C nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2D nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2E nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2F nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2G nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XQ2H nb2 nb2 vss vss npn13G2 Nx=1 ; as XQ2A
XR2 nb nb2 vss rppd w=1u l=32u ; 8.3 kohm, sets the PTAT part
XR1A na vss vss rppd w=1u l=208.6u ; 54 kohm, sets the VBE part, its ratio to XR2 trims the temperature slope
XR1B nb vss vss rppd w=1u l=208.6u ; matches XR1A

* AMPLIFIER
XMA1 nxa nb ntail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68e-06 ps=16.68e-06 m=1 ; wide for low VGS at the VBE level
XMA2 pga na ntail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68e-06 ps=16.68e-06 m=1 ; matches XMA1
XMK1 nx vcc nxa vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; matches XMK2
XMK2 pg vcc pga vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; fully on in use, holds XMA2 near 1 V while en low lifts pg to vcc
XML1 nx nx vcc vcc sg13_hv_pmos w=12u l=3u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68e-06 ps=24.68e-06 m=1 ; half unit at 5 uA, so both drains of the pair rest at the mirror gate level
XML2 pg nx vcc vcc sg13_hv_pmos w=12u l=3u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68e-06 ps=24.68e-06 m=1 ; matches XML1
XMT ntail nbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; 10 uA tail, small draw for a start-up of about 1 us
XMB1 nbn pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=1 ; 10 uA into the tail diode
XMB2 nbn nbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; matches XMT

* START-UP AND ENABLE
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; small, static
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; small, static
XMS1 nst enb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 m=1 ; weak pull-up, under 1 uA
XQS nqs na vss vss npn13G2 Nx=1 ; copies the unit emitter, so the kick holds until the core diodes conduct
XMS5 nqs nqs vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; wide to keep the sense collector near its base
XMS6 nk nqs vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; copy of the sense current
XMS7 nk vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 m=1 ; weak pull-down
XMS2 nst nk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; releases the kick
XMS3 nst enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; small, holds the kick off while en is low
XMS4 pg nst vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; pulls the mirror gate down from the zero-current state
XMOFF pg en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; en low lifts the mirror gate to vcc

* SWING REFERENCE
XMW1 nsw pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=1 ; one 10 uA unit
XMW2 nsw nsw vss vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; long for a close copy at 1.15 V
XMW3 vswing nsw vss vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1 ; matches XMW2, thick oxide for the vcc level
XRSW vcc vswing vss rppd w=1u l=136u ; 10 uA gives the 350 mV drop, a ratio of rppd values

* OUTPUT MIRRORS
XMO1 iref_dac pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; 50 uA each
XMO2 iref_rep pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO3 iref_inj pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO4 iref_pg pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO5 iref_div1 pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO6 iref_div2 pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO7 iref_c2c pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO8 iref_gate pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1
XMO9 iref_buf pg vcc vcc sg13_hv_pmos w=24u l=3u ng=1 ad=8.16e-12 as=8.16e-12 pd=48.68e-06 ps=48.68e-06 m=5 ; as XMO1

* WIRE ESTIMATES
XCW1 pg vss cparasitic c=60f ; gate rail along the mirror row
XCW2 vswing vss cparasitic c=20f
.ends bias
