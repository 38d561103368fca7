pulse_gen: injection pulse width, delay, skipping, levels and power

* SUPPLIES
* The block has supplies of its own so that its power is read apart from the bias and the load.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvccpg vccpg 0 {vcc}
Vvddpg vddpg 0 {vdd}

* STIMULUS
* ref rises at 2 ns and every 10 ns after. skip changes on falling ref edges and covers the rising edges at 32 and 62 ns,
* inj_en is low over the edge at 22 ns, and en falls at 75 ns.
Vref refraw 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Xrefbuf refbuf refraw vdd 0 sg13g2_buf_4
Rref refbuf ref 100
XCref ref 0 cparasitic c=10f
Vskip skipraw 0 pulse(0 {vdd} 27n 50p 50p 9.95n 30n)
Xskipbuf skip skipraw vdd 0 sg13g2_buf_1
Vinjen injenraw 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 27n 0 27.05n {vdd})
Xinjenbuf inj_en injenraw vdd 0 sg13g2_buf_1
Ven enraw 0 pwl(0 {vdd} 75n {vdd} 75.05n 0)
Xenbuf en enraw vdd 0 sg13g2_buf_1

* BIAS
Xbias vswing ib1 ib2 ib3 iref ib5 ib6 ib7 ib8 ib9 vdd vcc vdd 0 bias
.subckt diode in vss
XM in in vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
.ends
X1 ib1 0 diode
X2 ib2 0 diode
X5 ib5 0 diode
X6 ib6 0 diode
X7 ib7 0 diode
X8 ib8 0 diode
X9 ib9 0 diode
XCiref iref 0 cparasitic c=100f

* DEVICE UNDER TEST
Xdut inj_p inj_n ref skip inj_en iref en vccpg vddpg 0 pulse_gen

* INJECTION PAIR COPY
* An npn13G2 pair with a 0.6 mA tail mirrored twelve times from iref_inj, collectors on 600 ohm, behind the top level's wire estimate.
XQ1 c1 inj_p et 0 npn13G2 Nx=2
XQ2 c2 inj_n et 0 npn13G2 Nx=2
XCWp inj_p 0 cparasitic c=8f
XCWn inj_n 0 cparasitic c=8f
R1 vcc c1 600
R2 vcc c2 600
XMD ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
XMT et ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=12

.control
set num_threads=1
tran 1p 100n 0 2p
let vd = v(inj_p)-v(inj_n)
let half = v(vdd)/2

* WIDTH AND DELAY, THREE INJECTED EDGES
meas tran tr1 when v(ref)=half rise=5
meas tran tu1 when vd=0 rise=1 from=41n to=50n
meas tran td1 when vd=0 fall=1 from=41n to=50n
meas tran tr2 when v(ref)=half rise=6
meas tran tu2 when vd=0 rise=1 from=51n to=60n
meas tran td2 when vd=0 fall=1 from=51n to=60n
meas tran tr3 when v(ref)=half rise=8
meas tran tu3 when vd=0 rise=1 from=71n to=75n
meas tran td3 when vd=0 fall=1 from=71n to=75n
let width_ps = 1e12*(td1-tu1)
print width_ps
let width_ps = 1e12*(td2-tu2)
print width_ps
let width_ps = 1e12*(td3-tu3)
print width_ps
let delay_ps = 1e12*(tu1-tr1)
print delay_ps
let delay_ps = 1e12*(tu2-tr2)
print delay_ps
let delay_ps = 1e12*(tu3-tr3)
print delay_ps

* SKIPPED EDGES
* Each window around a skipped or disabled edge counts one pulse if inj_p rises above inj_n there.
meas tran vs1 max vd from=31n to=37n
meas tran vs2 max vd from=61n to=67n
meas tran vs3 max vd from=81n to=87n
meas tran vs4 max vd from=91n to=97n
meas tran vs0 max vd from=21n to=27n
let skipped = (vs1 gt 0) + (vs2 gt 0)
print skipped
let disabled_pulses = (vs3 gt 0) + (vs4 gt 0)
print disabled_pulses
let injection_off_pulses = vs0 gt 0
print injection_off_pulses
let skip_margin_mv = -1e3*max(max(vs1, vs2), vs0)
print skip_margin_mv

* LEVELS
* The idle levels are read between pulses, and the peak is the most that inj_p rises above inj_n within a pulse.
meas tran vhigh avg v(inj_n) from=45n to=51n
meas tran vlow avg v(inj_p) from=45n to=51n
meas tran vpeak max vd from=41n to=45n
meas tran vccav avg v(vcc) from=41n to=60n
let high_v = vhigh
let low_v = vlow
let high_drop_mv = 1e3*(vccav-vhigh)
let swing_mv = 1e3*(vhigh-vlow)
let peak_mv = 1e3*vpeak
print high_v low_v high_drop_mv swing_mv peak_mv
meas tran vtail min v(et) from=41n to=60n
let inj_tail_v = vtail
print inj_tail_v
meas tran voffp avg v(inj_p) from=80n to=100n
meas tran voffn avg v(inj_n) from=80n to=100n
let off_inj_p_v = voffp
let off_inj_n_v = voffn
print off_inj_p_v off_inj_n_v

* POWER
let ppg = -v(vccpg)*i(Vvccpg)-v(vddpg)*i(Vvddpg)
meas tran pon avg ppg from=32n to=72n
meas tran poff avg ppg from=80n to=100n
let power_uw = 1e6*pon
let off_power_uw = 1e6*poff
print power_uw off_power_uw

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
