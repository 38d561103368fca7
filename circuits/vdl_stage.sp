.subckt vdl_stage start_o stop_o q start stop vdd vss
* SLOW START PATH
XMN1 start_mid start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ same as the stop path
XMP1 start_mid start vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ same as the stop path
XMN2 start_o start_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ same as the stop path
XMP2 start_o start_mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ same as the stop path
XMN3 start_tap start_mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ own tap for the arbiter, so its kickback stays off the line
XMP3 start_tap start_mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ own tap for the arbiter, so its kickback stays off the line
XMN4 vss start_mid vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ gate load that makes the start path about 3 ps slower, the magnitude step

* FAST STOP PATH
XMN5 stop_mid stop vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ same as the start path
XMP4 stop_mid stop vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ same as the start path
XMN6 stop_o stop_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ same as the start path
XMP5 stop_o stop_mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ same as the start path
XMN7 stop_tap stop_mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ own tap for the arbiter, so its kickback stays off the line
XMP6 stop_tap stop_mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ own tap for the arbiter, so its kickback stays off the line

* MUTUAL EXCLUSION
XMN8 x start_tap x_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN9 x_m y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP7 x start_tap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP8 x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN10 y stop_tap y_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMN11 y_m x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP9 y stop_tap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching
XMP10 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ deciding pair, split in units for matching

* METASTABILITY FILTER
XMP11 first x y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN12 first x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided
XMP12 second y x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ passes only once x and y differ by a threshold
XMN13 second y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1 $ holds the grant low while undecided

* ENABLE WHILE BOTH INPUTS ARE HIGH
XMN14 both_b start_tap both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMN15 both_m1 stop_tap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so both inputs see equal loads
XMP13 both_b start_tap vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMP14 both_b stop_tap vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so both inputs see equal loads
XMN16 both_b stop_tap both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN17 both_m2 start_tap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP15 both_b stop_tap vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP16 both_b start_tap vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN18 enable both_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ drives both latch gates
XMP17 enable both_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives both latch gates

* GATED LATCH
XMN19 set_b first set_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN20 set_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP18 set_b first vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP19 set_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN21 reset_b second reset_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN22 reset_m enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP20 reset_b second vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP21 reset_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN23 held set_b held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN24 held_m held_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP22 held set_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP23 held held_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMN25 held_b reset_b held_b_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMN26 held_b_m held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ latch gate
XMP24 held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate
XMP25 held_b held vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ latch gate

* OUTPUT
XMN27 q held_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ drives the route to the logic
XMP26 q held_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ drives the route to the logic
XMN28 held_mirror held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ dummy, gives held the same load as held_b
XMP27 held_mirror held vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18u ps=5.18u m=1 $ dummy, gives held the same load as held_b
XC1 q vss cparasitic c=10f $ route to the logic
XC2 start_o vss cparasitic c=2f $ route to the next stage
XC3 stop_o vss cparasitic c=2f $ route to the next stage
.ends
