.subckt replica vload itail_copy vswing iref en vcc vdd vss

* HALF-STAGE REPLICA
* A quarter of one ring load at a quarter of the ring tail, with the resistor share as four
* ring resistors in series, so the drop at rep equals the ring's low level exactly.
XMR rep vload vcc vcc sg13_hv_pmos w=45u l=0.45u ng=9 ad=7.6p as=11.2p pd=43.04u ps=64.48u m=1 ; quarter of XM1P in ring_core, same finger width
XRR1 vcc r1 vss rppd w=2.0u l=7.0u ; ring resistor
XRR2 r1 r2 vss rppd w=2.0u l=7.0u ; ring resistor
XRR3 r2 r3 vss rppd w=2.0u l=7.0u ; ring resistor
XRR4 r3 rep vss rppd w=2.0u l=7.0u ; ring resistor
XQR rep vcc itail_copy vss npn13G2 Nx=1 ; the on transistor of a stage, base at the high level

* ENABLE
XMI1 en_b en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMI2 en_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMOFF iref en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; standby, shorts the bias diode
XMUP vload en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; standby, turns the ring loads off

* AMPLIFIER
* Symmetric OTA with an HBT input pair. The inputs sit 0.35 V under vcc, too high for an NMOS
* pair under the PMOS mirrors, and the output must reach 0 V for the top band at ss.
XMD iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=5 ; 50 uA diode in five 10 uA units
XMT tail iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=5 ; 50 uA tail, sets the loop bandwidth near 50 MHz
XQA1 n1 vswing tail vss npn13G2 Nx=1 ; reference side
XQA2 n2 rep tail vss npn13G2 Nx=1 ; replica side
XMP1 n1 n1 vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1 ; mirror diode, wide so the HBT pair keeps 0.4 V at ss
XMP2 n2 n2 vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1 ; as XMP1
XMP3 vload n2 vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1 ; sources into vload as rep rises
XMP4 n3 n1 vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1 ; as XMP1
XMN1 n3 n3 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; return mirror diode
XMN2 vload n3 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; sinks from vload, reaches 0 V
XCC vload vcc cap_cmim w=20.0u l=20.0u ; dominant pole with the load gates, referred to vcc like the loads

* WIRE ESTIMATES
XWREP rep vss cparasitic c=5f
XWN1 n1 vss cparasitic c=3f
XWN2 n2 vss cparasitic c=3f
.ends replica
