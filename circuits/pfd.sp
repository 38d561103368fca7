.subckt pfd up dn refd div vdd vss
* REFERENCE EDGE PULSE
XMN1 ref_delay1 refd vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP1 ref_delay1 refd vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN2 ref_delay2 ref_delay1 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP2 ref_delay2 ref_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN3 ref_delay3 ref_delay2 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP3 ref_delay3 ref_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN4 ref_delay4 ref_delay3 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP4 ref_delay4 ref_delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN5 ref_delay5 ref_delay4 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP5 ref_delay5 ref_delay4 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN6 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ edge path, split in units for matching
XMN7 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN8 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN9 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN10 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN11 ref_set_b refd ref_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN12 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ edge path, split in units for matching
XMN13 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN14 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN15 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN16 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN17 ref_set_m ref_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMP6 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ edge path, split in units for matching
XMP7 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP8 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP9 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP10 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP11 ref_set_b refd vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP12 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ edge path, split in units for matching
XMP13 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP14 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP15 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP16 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP17 ref_set_b ref_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above

* REFERENCE LATCH
XMN18 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN19 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN20 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN21 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN22 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN23 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN24 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN25 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN26 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN27 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN28 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN29 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMP18 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP19 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP20 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP21 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP22 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP23 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP24 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP25 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP26 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP27 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP28 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP29 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN30 ref_held_b up ref_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMN31 ref_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMP30 ref_held_b up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch
XMP31 ref_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch

* DIVIDED EDGE PULSE
XMN32 div_delay1 div vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP32 div_delay1 div vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN33 div_delay2 div_delay1 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP33 div_delay2 div_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN34 div_delay3 div_delay2 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP34 div_delay3 div_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN35 div_delay4 div_delay3 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP35 div_delay4 div_delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN36 div_delay5 div_delay4 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP36 div_delay5 div_delay4 vdd vdd sg13_lv_pmos w=0.45u l=0.35u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN37 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ edge path, split in units for matching
XMN38 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN39 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN40 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN41 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN42 div_set_b div div_set_m vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN43 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ edge path, split in units for matching
XMN44 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN45 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN46 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN47 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMN48 div_set_m div_delay5 vss vss sg13_lv_nmos w=0.6667u l=0.13u ng=1 ad=2.267e-13 as=2.267e-13 pd=2.013u ps=2.013u m=1 $ unit of the device above
XMP37 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ edge path, split in units for matching
XMP38 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP39 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP40 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP41 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP42 div_set_b div vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP43 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ edge path, split in units for matching
XMP44 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP45 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP46 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP47 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above
XMP48 div_set_b div_delay5 vdd vdd sg13_lv_pmos w=0.1867u l=0.13u ng=1 ad=6.347e-14 as=6.347e-14 pd=1.053u ps=1.053u m=1 $ unit of the device above

* DIVIDED LATCH
XMN49 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN50 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN51 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN52 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN53 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN54 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN55 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN56 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN57 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN58 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN59 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN60 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.387e-14 as=8.387e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMP49 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP50 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP51 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP52 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP53 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP54 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP55 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP56 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP57 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP58 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP59 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP60 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN61 div_held_b dn div_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMN62 div_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds and clears the latch
XMP61 div_held_b dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch
XMP62 div_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds and clears the latch

* RESET
XMN63 both_b up both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMN64 both_m1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMP63 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMP64 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMN65 both_b dn both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN66 both_m2 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP65 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP66 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN67 reset_delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow for the reset delay
XMP67 reset_delay1 both_b vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow for the reset delay
XMN68 reset_b reset_delay1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow for the reset delay
XMP68 reset_b reset_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow for the reset delay

* WIRES
XC1 up vss cparasitic c=5f $ route to pdc and mux
XC2 dn vss cparasitic c=5f $ route to pdc and mux
.ends
