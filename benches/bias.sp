bias: reference currents, swing reference, power and start-up

* SUPPLIES AND ENABLE
* The replica input has a supply of its own so that the power figures hold the bias alone.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvccrep vccrep 0 {vcc}
Ven enraw 0 pulse(0 {vdd} 1u 100p 100p 5u 20u)
Xenbuf en enraw vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xbias vswing o1 o2 o3 o4 o5 o6 o7 o8 o9 en vcc vdd 0 bias

* RECEIVING DIODES
* Seven outputs see a diode at about 0.6 V, and two see the ends of the 0.45 to 0.9 V range.
.subckt diode_mid in vss
XM in in vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
.ends
.subckt diode_low in vss
XM in in vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7e-12 as=1.7e-12 pd=10.68e-06 ps=10.68e-06 m=1
.ends
.subckt diode_high in vss
XM in in vss vss sg13_lv_nmos w=1.5u l=2u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1
.ends
Vm1 o1 d1 0
Vm2 o2 d2 0
Vm3 o3 d3 0
Vm4 o4 d4 0
Vm5 o5 d5 0
Vm6 o6 d6 0
Vm7 o7 d7 0
Vm8 o8 d8 0
Vm9 o9 d9 0
X1 d1 0 diode_mid
X2 d2 0 diode_mid
X3 d3 0 diode_mid
X4 d4 0 diode_mid
X5 d5 0 diode_mid
X6 d6 0 diode_mid
X7 d7 0 diode_mid
X8 d8 0 diode_low
X9 d9 0 diode_high
XCW1 o1 0 cparasitic c=100f
XCW2 o2 0 cparasitic c=100f
XCW3 o3 0 cparasitic c=100f
XCW4 o4 0 cparasitic c=100f
XCW5 o5 0 cparasitic c=100f
XCW6 o6 0 cparasitic c=100f
XCW7 o7 0 cparasitic c=100f
XCW8 o8 0 cparasitic c=100f
XCW9 o9 0 cparasitic c=100f

* REPLICA AMPLIFIER INPUT
XMIN vrep_out vswing vrep_tail 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 m=1
Rrep vccrep vrep_out 20k
Rtail vrep_tail 0 20k

.control
set num_threads=1
tran 2n 7.5u 0 2n

* OFF STATE, BEFORE AND AFTER
let itot = i(Vm1)+i(Vm2)+i(Vm3)+i(Vm4)+i(Vm5)+i(Vm6)+i(Vm7)+i(Vm8)+i(Vm9)
meas tran ioff_before max itot from=0.5u to=0.99u
meas tran ioff_after max itot from=7u to=7.5u
meas tran vswing_after min v(vswing) from=7u to=7.5u

* SETTLED FIGURES
meas tran i1 avg i(Vm1) from=5.4u to=5.9u
meas tran i2 avg i(Vm2) from=5.4u to=5.9u
meas tran i3 avg i(Vm3) from=5.4u to=5.9u
meas tran i4 avg i(Vm4) from=5.4u to=5.9u
meas tran i5 avg i(Vm5) from=5.4u to=5.9u
meas tran i6 avg i(Vm6) from=5.4u to=5.9u
meas tran i7 avg i(Vm7) from=5.4u to=5.9u
meas tran i8 avg i(Vm8) from=5.4u to=5.9u
meas tran i9 avg i(Vm9) from=5.4u to=5.9u
meas tran vlow avg v(d8) from=5.4u to=5.9u
meas tran vhigh avg v(d9) from=5.4u to=5.9u
meas tran vsw avg v(vswing) from=5.4u to=5.9u
meas tran vccav avg v(vcc) from=5.4u to=5.9u
let pvcc = -v(vcc)*i(Vvcc)
let pvdd = -v(vdd)*i(Vvdd)
meas tran pcc avg pvcc from=5.4u to=5.9u
meas tran pdd avg pvdd from=5.4u to=5.9u

let iref_ua = 1e6*i1
print iref_ua
let iref_ua = 1e6*i2
print iref_ua
let iref_ua = 1e6*i3
print iref_ua
let iref_ua = 1e6*i4
print iref_ua
let iref_ua = 1e6*i5
print iref_ua
let iref_ua = 1e6*i6
print iref_ua
let iref_ua = 1e6*i7
print iref_ua
let iref_ua = 1e6*i8
print iref_ua
let iref_ua = 1e6*i9
print iref_ua
let isum = i1+i2+i3+i4+i5+i6+i7+i8+i9
let iref_min_ua = 1e6*min(min(min(i1,i2),min(i3,i4)),min(min(i5,i6),min(min(i7,i8),i9)))
let iref_max_ua = 1e6*max(max(max(i1,i2),max(i3,i4)),max(max(i5,i6),max(max(i7,i8),i9)))
print iref_min_ua iref_max_ua
let load_low_v = vlow
let load_high_v = vhigh
print load_low_v load_high_v
let vswing_drop_mv = 1e3*(vccav-vsw)
print vswing_drop_mv
let power_uw = 1e6*(pcc+pdd)
let own_power_uw = 1e6*(pcc+pdd-vccav*isum)
print power_uw own_power_uw
let off_current_ua = 1e6*max(ioff_before, ioff_after)
let off_vswing_drop_mv = 1e3*(vccav-vswing_after)
print off_current_ua off_vswing_drop_mv

* START-UP
* en rises at 1 us and falls at 6 us. The settling time is the last instant after en rises at which iref_dac is more than 1% from its settled value.
let err = abs(i(Vm1)/i1-1)
meas tran tlast when err=0.01 cross=last from=1u to=5.9u
let startup_ns = 1e9*(tlast-1u)
print startup_ns

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
