.subckt cml2cmos out in_p in_n iref en vcc vdd vss

* BIAS
XMD iref iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1 ; 50 uA unit, 0.5u for matching
XMOFF iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; standby pull-down
XNEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPEN enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XMPB pbias iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1 ; 50 uA into the PMOS diode
XMPD pbias pbias vcc vcc sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 m=1 ; PMOS unit, 50 uA

* LEVEL SHIFT
* Emitter followers move the CML pair about one VBE down so that a PMOS pair can take it, and the
* pair's sources then stay near 1.1 V, below the lv oxide limit for the inverter that follows.
XQFP vcc in_p sp vss npn13G2 Nx=1 ; follower
XQFN vcc in_n sn vss npn13G2 Nx=1 ; follower
XMFP sp iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=3 ; 150 uA
XMFN sn iref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=3 ; 150 uA

* PMOS PAIR WITH MIRROR LOAD
XMT ps pbias vcc vcc sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 m=8 ; 0.4 mA tail
XMP1 dm sp ps ps sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02e-12 as=1.5e-12 pd=7.36e-06 ps=1.1e-05 m=1 ; wide, switches on 350 mV
XMP2 o1 sn ps ps sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02e-12 as=1.5e-12 pd=7.36e-06 ps=1.1e-05 m=1 ; wide, switches on 350 mV
XMN1 dm dm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; mirror diode
XMN2 o1 dm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; mirror output
XMOL o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; defines o1 in standby
XCO1 o1 vss cparasitic c=3f

* CMOS DRIVER
XNI1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; light load on o1
XPI1 o2 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; light load on o1
XNI2 out o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=6.8e-13 as=1.02e-12 pd=4.68e-06 ps=7.02e-06 m=1 ; counter clock tree, about 60 fF
XPI2 out o2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.02e-12 as=1.53e-12 pd=5.68e-06 ps=8.52e-06 m=1 ; counter clock tree, about 60 fF
XCOUT out vss cparasitic c=10f
.ends
