.subckt pdc sign up dn vdd vss
* MUTUAL EXCLUSION
XMN1 x up x_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN2 x up x_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN3 x up x_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN4 x up x_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN5 x_m y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN6 x_m y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN7 x_m y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN8 x_m y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP1 x up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP2 x up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP3 x up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP4 x up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP5 x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP6 x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP7 x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP8 x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN9 y dn y_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN10 y dn y_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN11 y dn y_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN12 y dn y_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN13 y_m x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN14 y_m x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN15 y_m x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN16 y_m x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP9 y dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP10 y dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP11 y dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP12 y dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP13 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP14 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP15 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP16 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above

* METASTABILITY FILTER
XMP17 first x y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN17 first x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided
XMP18 second y x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN18 second y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided

* GRANT BUFFERS
XMN19 first_b first vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ keeps latch kickback off the arbiter
XMP19 first_b first vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ keeps latch kickback off the arbiter
XMN20 first_late first_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ drives the set gate
XMP20 first_late first_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the set gate
XMN21 second_b second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ keeps latch kickback off the arbiter
XMP21 second_b second vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ keeps latch kickback off the arbiter
XMN22 second_late second_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ drives the reset gate
XMP22 second_late second_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the reset gate

* ENABLE WHILE BOTH INPUTS ARE HIGH
XMN23 both_b up both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMN24 both_m1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMP23 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMP24 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMN25 both_b dn both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN26 both_m2 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP25 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP26 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN27 both_delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP27 both_delay1 both_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN28 both_delay2 both_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP28 both_delay2 both_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN29 both_delay3 both_delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP29 both_delay3 both_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN30 both_late_b both_delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP30 both_late_b both_delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN31 enable both_b enable_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ rises at once, falls late
XMN32 enable_m both_late_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ rises at once, falls late
XMP31 enable both_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ rises at once, falls late
XMP32 enable both_late_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ rises at once, falls late

* GATED LATCH
XMN33 set_b first_late set_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN34 set_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP33 set_b first_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP34 set_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN35 reset_b second_late reset_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN36 reset_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP35 reset_b second_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP36 reset_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN37 held set_b held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN38 held_m held_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP37 held set_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP38 held held_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN39 held_b reset_b held_b_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN40 held_b_m held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP39 held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP40 held_b held vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate

* OUTPUT
XMN41 sign held_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ drives the mux and the route to the logic
XMP41 sign held_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ drives the mux and the route to the logic
XMN42 held_mirror held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ dummy, gives held the same load as held_b
XMP42 held_mirror held vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ dummy, gives held the same load as held_b
XC1 sign vss cparasitic c=10f $ route to the logic
.ends
