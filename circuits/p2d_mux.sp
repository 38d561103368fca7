.subckt p2d_mux start stop up dn sign vdd vss
* UP DELAY
* Eight stages outlast the slower sign edge of the pdc by about 100 ps. Each device is four units,
* so that the skew of the two chains, which shifts the magnitude one way for each sign, stays small.
XMN1 up_delay1 up vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN2 up_delay1 up vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN3 up_delay1 up vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN4 up_delay1 up vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP1 up_delay1 up vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP2 up_delay1 up vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP3 up_delay1 up vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP4 up_delay1 up vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN5 up_delay2 up_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN6 up_delay2 up_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN7 up_delay2 up_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN8 up_delay2 up_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP5 up_delay2 up_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP6 up_delay2 up_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP7 up_delay2 up_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP8 up_delay2 up_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN9 up_delay3 up_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN10 up_delay3 up_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN11 up_delay3 up_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN12 up_delay3 up_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP9 up_delay3 up_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP10 up_delay3 up_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP11 up_delay3 up_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP12 up_delay3 up_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN13 up_delay4 up_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN14 up_delay4 up_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN15 up_delay4 up_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN16 up_delay4 up_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP13 up_delay4 up_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP14 up_delay4 up_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP15 up_delay4 up_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP16 up_delay4 up_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN17 up_delay5 up_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN18 up_delay5 up_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN19 up_delay5 up_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN20 up_delay5 up_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP17 up_delay5 up_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP18 up_delay5 up_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP19 up_delay5 up_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP20 up_delay5 up_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN21 up_delay6 up_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN22 up_delay6 up_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN23 up_delay6 up_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN24 up_delay6 up_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP21 up_delay6 up_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP22 up_delay6 up_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP23 up_delay6 up_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP24 up_delay6 up_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN25 up_delay7 up_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN26 up_delay7 up_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN27 up_delay7 up_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN28 up_delay7 up_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP25 up_delay7 up_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP26 up_delay7 up_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP27 up_delay7 up_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP28 up_delay7 up_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN29 up_late up_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN30 up_late up_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN31 up_late up_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN32 up_late up_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP29 up_late up_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP30 up_late up_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP31 up_late up_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP32 up_late up_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above

* DN DELAY
XMN33 dn_delay1 dn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN34 dn_delay1 dn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN35 dn_delay1 dn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN36 dn_delay1 dn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP33 dn_delay1 dn vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP34 dn_delay1 dn vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP35 dn_delay1 dn vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP36 dn_delay1 dn vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN37 dn_delay2 dn_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN38 dn_delay2 dn_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN39 dn_delay2 dn_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN40 dn_delay2 dn_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP37 dn_delay2 dn_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP38 dn_delay2 dn_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP39 dn_delay2 dn_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP40 dn_delay2 dn_delay1 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN41 dn_delay3 dn_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN42 dn_delay3 dn_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN43 dn_delay3 dn_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN44 dn_delay3 dn_delay2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP41 dn_delay3 dn_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP42 dn_delay3 dn_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP43 dn_delay3 dn_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP44 dn_delay3 dn_delay2 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN45 dn_delay4 dn_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN46 dn_delay4 dn_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN47 dn_delay4 dn_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN48 dn_delay4 dn_delay3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP45 dn_delay4 dn_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP46 dn_delay4 dn_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP47 dn_delay4 dn_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP48 dn_delay4 dn_delay3 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN49 dn_delay5 dn_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN50 dn_delay5 dn_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN51 dn_delay5 dn_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN52 dn_delay5 dn_delay4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP49 dn_delay5 dn_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP50 dn_delay5 dn_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP51 dn_delay5 dn_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP52 dn_delay5 dn_delay4 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN53 dn_delay6 dn_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN54 dn_delay6 dn_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN55 dn_delay6 dn_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN56 dn_delay6 dn_delay5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP53 dn_delay6 dn_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP54 dn_delay6 dn_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP55 dn_delay6 dn_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP56 dn_delay6 dn_delay5 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN57 dn_delay7 dn_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN58 dn_delay7 dn_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN59 dn_delay7 dn_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN60 dn_delay7 dn_delay6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP57 dn_delay7 dn_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP58 dn_delay7 dn_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP59 dn_delay7 dn_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP60 dn_delay7 dn_delay6 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMN61 dn_late dn_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ matched delay, long channel for a slow stage
XMN62 dn_late dn_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN63 dn_late dn_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMN64 dn_late dn_delay7 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1 $ unit of the device above
XMP61 dn_late dn_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ matched delay, long channel for a slow stage
XMP62 dn_late dn_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP63 dn_late dn_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above
XMP64 dn_late dn_delay7 vdd vdd sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1 $ unit of the device above

* SELECT
XMN65 sign_b sign vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u m=1 $ select complement
XMP65 sign_b sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ select complement

* START
XMN66 start_up up_late select_m1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN67 select_m1 sign vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP66 start_up up_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP67 start_up sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN68 start_dn dn_late select_m2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN69 select_m2 sign_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP68 start_dn dn_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP69 start_dn sign_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN70 start start_up select_m3 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMN71 select_m3 start_dn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMP70 start start_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
XMP71 start start_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage

* STOP
XMN72 stop_dn dn_late select_m4 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN73 select_m4 sign vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP72 stop_dn dn_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP73 stop_dn sign vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN74 stop_up up_late select_m5 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMN75 select_m5 sign_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ data on the top input in all four
XMP74 stop_up up_late vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMP75 stop_up sign_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ data on the top input in all four
XMN76 stop stop_dn select_m6 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMN77 select_m6 stop_up vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u m=1 $ drives the first vernier stage
XMP76 stop stop_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
XMP77 stop stop_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u m=1 $ drives the first vernier stage
.ends
