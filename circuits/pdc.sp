.subckt pdc sign up dn vdd vss
* MUTUAL EXCLUSION
XMN1 x up x_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMN2 x_m y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMP1 x up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMP2 x y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMN3 y dn y_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMN4 y_m x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMP3 y dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching
XMP4 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ deciding pair, sized for matching

* METASTABILITY FILTER
XMP5 first x y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN5 first x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided
XMP6 second y x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN6 second y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided

* GRANT BUFFERS
XMN7 first_b first vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ keeps latch kickback off the arbiter
XMP7 first_b first vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ keeps latch kickback off the arbiter
XMN8 first_late first_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ drives the set gate
XMP8 first_late first_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the set gate
XMN9 second_b second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ keeps latch kickback off the arbiter
XMP9 second_b second vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ keeps latch kickback off the arbiter
XMN10 second_late second_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ drives the reset gate
XMP10 second_late second_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the reset gate

* ENABLE WHILE BOTH INPUTS ARE HIGH
XMN11 both_b up both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMN12 both_m1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMP11 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMP12 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMN13 both_b dn both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN14 both_m2 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP13 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP14 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN15 both_delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP15 both_delay1 both_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN16 both_delay2 both_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP16 both_delay2 both_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN17 both_delay3 both_delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP17 both_delay3 both_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN18 both_late_b both_delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ holds the enable on after the inputs fall
XMP18 both_late_b both_delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ holds the enable on after the inputs fall
XMN19 enable both_b enable_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ rises at once, falls late
XMN20 enable_m both_late_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ rises at once, falls late
XMP19 enable both_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ rises at once, falls late
XMP20 enable both_late_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ rises at once, falls late

* GATED LATCH
XMN21 set_b first_late set_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN22 set_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP21 set_b first_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP22 set_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN23 reset_b second_late reset_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN24 reset_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP23 reset_b second_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP24 reset_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN25 held set_b held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN26 held_m held_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP25 held set_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP26 held held_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN27 held_b reset_b held_b_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN28 held_b_m held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP27 held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP28 held_b held vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate

* OUTPUT
XMN29 sign held_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ drives the mux and the route to the logic
XMP29 sign held_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ drives the mux and the route to the logic
XMN30 held_mirror held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ dummy, gives held the same load as held_b
XMP30 held_mirror held vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ dummy, gives held the same load as held_b
XC1 sign vss cparasitic c=10f $ route to the logic
.ends
