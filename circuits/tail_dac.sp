.subckt tail_dac itail0 itail1 itail2 itail_copy band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 iref en vdd vss

* ENABLE
XMI1 en_b en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMI2 en_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMOFF1 iref en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; standby, shorts the bias diode
XMOFF2 sum en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; standby, turns the tails off

* BAND DAC
* Units of 5 uA, 16 always on and 1 to 32 switched, so the band current runs from 16 to 79 units.
XMB iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=10 ; 50 uA in ten 5 uA units
XMB0 b0 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; offset leg, sets the bottom band
XSB0 band en b0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; switch, one unit per leg unit
XMB1 b1 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; bit 0, 1 unit
XSB1 band band0 b1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; switch, same drop in every leg
XMB2 b2 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; bit 1, 2 units
XSB2 band band1 b2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; switch, same drop in every leg
XMB3 b3 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; bit 2, 4 units
XSB3 band band2 b3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; switch, same drop in every leg
XMB4 b4 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; bit 3, 8 units
XSB4 band band3 b4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; switch, same drop in every leg
XMB5 b5 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; bit 4, 16 units
XSB5 band band4 b5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; switch, same drop in every leg
XMB6 b6 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32 ; bit 5, 32 units
XSB6 band band5 b6 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32 ; switch, same drop in every leg
XMPB band band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=200 ; band current in 200 coarse units

* FINE DAC, UPPER FIVE BITS
* A coarse unit is 1/200 of the band current, 64 fine steps. The fixed leg of 184 units gives
* 0.92, and each leg steers between sum and vss, so its drain never floats.
XMFX fx band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=184 ; fixed 0.92 leg
XSFX sum en_b fx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=184 ; switch, one unit per leg unit
XMIN6 fine6_b fine6 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP6 fine6_b fine6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF6 f6 band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; bit 6, 1 coarse unit
XSF6 sum fine6_b f6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; on while the bit is high
XDF6 vss fine6 f6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; dumps while the bit is low
XMIN7 fine7_b fine7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP7 fine7_b fine7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF7 f7 band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; bit 7, 2 coarse units
XSF7 sum fine7_b f7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; on while the bit is high
XDF7 vss fine7 f7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; dumps while the bit is low
XMIN8 fine8_b fine8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP8 fine8_b fine8 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF8 f8 band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; bit 8, 4 coarse units
XSF8 sum fine8_b f8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; on while the bit is high
XDF8 vss fine8 f8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; dumps while the bit is low
XMIN9 fine9_b fine9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP9 fine9_b fine9 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF9 f9 band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; bit 9, 8 coarse units
XSF9 sum fine9_b f9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; on while the bit is high
XDF9 vss fine9 f9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; dumps while the bit is low
XMIN10 fine10_b fine10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP10 fine10_b fine10 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF10 f10 band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; bit 10, 16 coarse units
XSF10 sum fine10_b f10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; on while the bit is high
XDF10 vss fine10 f10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; dumps while the bit is low

* FINE DAC, LOWER SIX BITS
* One coarse unit is added to sum and one more is split into 64 fine units. A fine leg whose bit
* is low takes its share back out of sum, and one fine unit always does, so sum gains exactly the
* lower code in fine units. The fine legs are cascoded, since their drains would otherwise sit
* 0.3 V above the diode's and the legs would run 4% heavy.
XMLA fa band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; added coarse unit
XSLA sum en_b fa vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; switch, matches the bit switches
XMLR lsbt band vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; coarse unit to split
XMLC lsbt lsbt lsb vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64 ; cascode diode, lifts the XMLR drain to the sum level
XMLD lsb lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; 64 fine units, long for matching in weak inversion
XMLX lxc lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; fine unit always taken out
XKLX lx lsbt lxc vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; cascode, holds the unit's drain at the diode level
XSLX sum en lx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; switch, matches the bit switches
XMIN0 fine0_b fine0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP0 fine0_b fine0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF0 c0 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; bit 0, 1 fine unit
XKF0 f0 lsbt c0 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; cascode
XSF0 sum fine0_b f0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF0 vdd fine0 f0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high
XMIN1 fine1_b fine1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP1 fine1_b fine1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF1 c1 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; bit 1, 2 fine units
XKF1 f1 lsbt c1 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; cascode
XSF1 sum fine1_b f1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF1 vdd fine1 f1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high
XMIN2 fine2_b fine2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP2 fine2_b fine2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF2 c2 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; bit 2, 4 fine units
XKF2 f2 lsbt c2 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; cascode
XSF2 sum fine2_b f2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF2 vdd fine2 f2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high
XMIN3 fine3_b fine3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP3 fine3_b fine3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF3 c3 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; bit 3, 8 fine units
XKF3 f3 lsbt c3 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8 ; cascode
XSF3 sum fine3_b f3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF3 vdd fine3 f3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high
XMIN4 fine4_b fine4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP4 fine4_b fine4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF4 c4 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; bit 4, 16 fine units
XKF4 f4 lsbt c4 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16 ; cascode
XSF4 sum fine4_b f4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF4 vdd fine4 f4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high
XMIN5 fine5_b fine5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1 ; static inverter
XMIP5 fine5_b fine5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1 ; static inverter
XMF5 c5 lsb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; bit 5, 32 fine units
XKF5 f5 lsbt c5 vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32 ; cascode
XSF5 sum fine5_b f5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; takes the share out while the bit is low
XDF5 vdd fine5 f5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; dumps to vdd while the bit is high

* TAIL MIRRORS
* Each ring tail is five times the scaled band current, and the replica copy a quarter of a tail.
XMS sum sum vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=4 ; diode, 0.5u like the tails
XMT0 itail0 sum vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=20 ; ring tail, 2.24 mA at the top code with 0.3 V to spare
XMT1 itail1 sum vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=20 ; ring tail, 2.24 mA at the top code with 0.3 V to spare
XMT2 itail2 sum vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=20 ; ring tail, 2.24 mA at the top code with 0.3 V to spare
XMTC itail_copy sum vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=5 ; replica tail, a quarter

* WIRE ESTIMATES
XWSUM sum vss cparasitic c=30f ; tail gate rail to the ring
XWBAND band vss cparasitic c=10f
XWT0 itail0 vss cparasitic c=15f
XWT1 itail1 vss cparasitic c=15f
XWT2 itail2 vss cparasitic c=15f
XWTC itail_copy vss cparasitic c=15f
.ends tail_dac
