.subckt pfd up dn refd div vdd vss
* REFERENCE EDGE PULSE
XMN1 ref_delay1 refd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP1 ref_delay1 refd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN2 ref_delay2 ref_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP2 ref_delay2 ref_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN3 ref_delay3 ref_delay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the twelve units of the pulse gate
XMP3 ref_delay3 ref_delay2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ drives the twelve units of the pulse gate
XMN4 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ edge path, split in units for matching
XMN5 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN6 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN7 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN8 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN9 ref_set_b refd ref_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN10 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ edge path, split in units for matching
XMN11 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN12 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN13 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN14 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN15 ref_set_m ref_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMP4 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ edge path, split in units for matching
XMP5 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP6 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP7 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP8 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP9 ref_set_b refd vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP10 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ edge path, split in units for matching
XMP11 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP12 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP13 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP14 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP15 ref_set_b ref_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above

* REFERENCE LATCH
XMN16 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN17 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN18 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN19 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN20 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN21 up ref_set_b ref_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN22 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN23 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN24 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN25 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN26 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN27 ref_out_m ref_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMP16 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP17 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP18 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP19 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP20 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP21 up ref_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP22 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP23 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP24 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP25 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP26 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP27 up ref_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN28 ref_held_b up ref_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds the latch
XMN29 ref_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds the latch
XMP28 ref_held_b up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds the latch
XMP29 ref_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ releases the hold at reset
XMN30 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ clear, outpulls the hold so the reset node sets the fall
XMN31 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN32 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN33 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN34 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN35 up reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above

* DIVIDED EDGE PULSE
XMN36 div_delay1 div vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP30 div_delay1 div vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN37 div_delay2 div_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ small, sets only the pulse width
XMP31 div_delay2 div_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ small, sets only the pulse width
XMN38 div_delay3 div_delay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the twelve units of the pulse gate
XMP32 div_delay3 div_delay2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1 $ drives the twelve units of the pulse gate
XMN39 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ edge path, split in units for matching
XMN40 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN41 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN42 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN43 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN44 div_set_b div div_set_m vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN45 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ edge path, split in units for matching
XMN46 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN47 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN48 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN49 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMN50 div_set_m div_delay3 vss vss sg13_lv_nmos w=1.333u l=0.13u ng=1 ad=4.533e-13 as=4.533e-13 pd=3.347u ps=3.347u m=1 $ unit of the device above
XMP33 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ edge path, split in units for matching
XMP34 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP35 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP36 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP37 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP38 div_set_b div vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP39 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ edge path, split in units for matching
XMP40 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP41 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP42 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP43 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above
XMP44 div_set_b div_delay3 vdd vdd sg13_lv_pmos w=0.3733u l=0.13u ng=1 ad=1.269e-13 as=1.269e-13 pd=1.427u ps=1.427u m=1 $ unit of the device above

* DIVIDED LATCH
XMN51 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN52 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN53 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN54 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN55 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN56 dn div_set_b div_out_m vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN57 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ drives the converter inputs, pull-up split in units for matching
XMN58 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN59 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN60 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN61 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMN62 div_out_m div_held_b vss vss sg13_lv_nmos w=0.2467u l=0.13u ng=1 ad=8.388e-14 as=8.388e-14 pd=1.173u ps=1.173u m=1 $ unit of the device above
XMP45 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP46 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP47 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP48 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP49 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP50 dn div_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP51 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ drives the converter inputs, pull-up split in units for matching
XMP52 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP53 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP54 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP55 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMP56 dn div_held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1 $ unit of the device above
XMN63 div_held_b dn div_held_m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds the latch
XMN64 div_held_m reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ holds the latch
XMP57 div_held_b dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ holds the latch
XMP58 div_held_b reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ releases the hold at reset
XMN65 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ clear, outpulls the hold so the reset node sets the fall
XMN66 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN67 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN68 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN69 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above
XMN70 dn reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1 $ unit of the device above

* RESET
* The pulses end before the clear starts, so up and dn fall together from one node.
XMN71 both_b up both_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMN72 both_m1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ half of a split gate, so up and dn see equal loads
XMP59 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMP60 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ half of a split gate, so up and dn see equal loads
XMN73 both_b dn both_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMN74 both_m2 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ other half with the inputs swapped
XMP61 both_b dn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMP62 both_b up vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u m=1 $ other half with the inputs swapped
XMN75 reset_delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow, holds the clear off until both pulses end
XMP63 reset_delay1 both_b vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow, holds the clear off until both pulses end
XMN76 reset_delay2 reset_delay1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow, holds the clear off until both pulses end
XMP64 reset_delay2 reset_delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow, holds the clear off until both pulses end
XMN77 reset_delay3 reset_delay2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow, holds the clear off until both pulses end
XMP65 reset_delay3 reset_delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow, holds the clear off until both pulses end
XMN78 reset_b reset_delay3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1 $ long and narrow, holds the clear off until both pulses end
XMP66 reset_b reset_delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.2u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u m=1 $ long and narrow, holds the clear off until both pulses end
XMN79 reset reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1 $ drives the twelve clear units
XMP67 reset reset_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1 $ drives the twelve clear units

* WIRES
XC1 up vss cparasitic c=5f $ route to pdc and mux
XC2 dn vss cparasitic c=5f $ route to pdc and mux
.ends
