.subckt pfd up dn refd div vdd vss
* REFERENCE EDGE PULSE
XMN1 ref_delay1 refd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP1 ref_delay1 refd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN2 ref_delay2 ref_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP2 ref_delay2 ref_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN3 ref_delay3 ref_delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP3 ref_delay3 ref_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN4 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ edge path, wide for speed
XMN5 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ edge path, wide for speed
XMP4 ref_set_b refd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ edge path, wide for speed
XMP5 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ edge path, wide for speed

* REFERENCE LATCH
XMN6 up ref_set_b ref_out_m vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the converter inputs
XMN7 ref_out_m ref_held_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the converter inputs
XMP6 up ref_set_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u m=1 $ drives the converter inputs
XMP7 up ref_held_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u m=1 $ drives the converter inputs
XMN8 ref_held_b up ref_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMN9 ref_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMP8 ref_held_b up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch
XMP9 ref_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch

* DIVIDED EDGE PULSE
XMN10 div_delay1 div vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP10 div_delay1 div vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN11 div_delay2 div_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP11 div_delay2 div_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN12 div_delay3 div_delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP12 div_delay3 div_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN13 div_set_b div div_set_m vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ edge path, wide for speed
XMN14 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ edge path, wide for speed
XMP13 div_set_b div vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ edge path, wide for speed
XMP14 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ edge path, wide for speed

* DIVIDED LATCH
XMN15 dn div_set_b div_out_m vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the converter inputs
XMN16 div_out_m div_held_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the converter inputs
XMP15 dn div_set_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u m=1 $ drives the converter inputs
XMP16 dn div_held_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u m=1 $ drives the converter inputs
XMN17 div_held_b dn div_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMN18 div_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMP17 div_held_b dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch
XMP18 div_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch

* RESET
XMN19 both_b up both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMN20 both_m1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMP19 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMP20 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMN21 both_b dn both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN22 both_m2 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP21 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP22 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN23 reset_delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow for the reset delay
XMP23 reset_delay1 both_b vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow for the reset delay
XMN24 reset_b reset_delay1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow for the reset delay
XMP24 reset_b reset_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow for the reset delay

* WIRES
XC1 up vss cparasitic c=5f $ route to pdc and mux
XC2 dn vss cparasitic c=5f $ route to pdc and mux
.ends
