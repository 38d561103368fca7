.subckt p2d_mux start stop up dn sign vdd vss
* UP DELAY
XMN1 up_delay1 up vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP1 up_delay1 up vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN2 up_delay2 up_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP2 up_delay2 up_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN3 up_delay3 up_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP3 up_delay3 up_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN4 up_delay4 up_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP4 up_delay4 up_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN5 up_delay5 up_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP5 up_delay5 up_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN6 up_delay6 up_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP6 up_delay6 up_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN7 up_delay7 up_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP7 up_delay7 up_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN8 up_delay8 up_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP8 up_delay8 up_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN9 up_delay9 up_delay8 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP9 up_delay9 up_delay8 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN10 up_delay10 up_delay9 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP10 up_delay10 up_delay9 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN11 up_delay11 up_delay10 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP11 up_delay11 up_delay10 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN12 up_late up_delay11 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP12 up_late up_delay11 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision

* DN DELAY
XMN13 dn_delay1 dn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP13 dn_delay1 dn vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN14 dn_delay2 dn_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP14 dn_delay2 dn_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN15 dn_delay3 dn_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP15 dn_delay3 dn_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN16 dn_delay4 dn_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP16 dn_delay4 dn_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN17 dn_delay5 dn_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP17 dn_delay5 dn_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN18 dn_delay6 dn_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP18 dn_delay6 dn_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN19 dn_delay7 dn_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP19 dn_delay7 dn_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN20 dn_delay8 dn_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP20 dn_delay8 dn_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN21 dn_delay9 dn_delay8 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP21 dn_delay9 dn_delay8 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN22 dn_delay10 dn_delay9 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP22 dn_delay10 dn_delay9 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN23 dn_delay11 dn_delay10 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP23 dn_delay11 dn_delay10 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision
XMN24 dn_late dn_delay11 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, longer than the pdc decision
XMP24 dn_late dn_delay11 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, longer than the pdc decision

* SELECT
XMN25 sign_b sign vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ select complement
XMP25 sign_b sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ select complement

* START
XMN26 start_up up_late select_m1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN27 select_m1 sign vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP26 start_up up_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP27 start_up sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN28 start_dn dn_late select_m2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN29 select_m2 sign_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP28 start_dn dn_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP29 start_dn sign_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN30 start start_up select_m3 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMN31 select_m3 start_dn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMP30 start start_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
XMP31 start start_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage

* STOP
XMN32 stop_dn dn_late select_m4 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN33 select_m4 sign vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP32 stop_dn dn_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP33 stop_dn sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN34 stop_up up_late select_m5 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN35 select_m5 sign_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP34 stop_up up_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP35 stop_up sign_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN36 stop stop_dn select_m6 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMN37 select_m6 stop_up vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMP36 stop stop_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
XMP37 stop stop_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
.ends
