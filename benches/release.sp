release: timed hold release at each modulus, hold and tail_en waits, supply current

.include ../circuits/release.sp

* SUPPLIES
* The block has a supply of its own so that its current is read apart from the drivers and loads.
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vvddrel vddrel 0 {vdd}

* STIMULUS
* ref rises at 2 ns and every 10 ns after. arm and en change 0.3 ns after a rising ref edge, as from
* the logic's flip-flops, and mod0 and mod1 change only while the ring is held. Releases at N = 32, 28,
* 24 and 20 come at 22, 72, 112 and 152 ns. en falls at 182 ns with arm high (standby) and rises at
* 232 ns, and en and arm fall together at 278 ns in the low phase of ref (reset).
Vref refraw 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Xrefbuf refbuf refraw vdd 0 sg13g2_buf_4
Rref refbuf ref 100
XCref ref 0 cparasitic c=10f
Varm armraw 0 pwl(0 0 12.3n 0 12.35n {vdd} 42.3n {vdd} 42.35n 0 62.3n 0 62.35n {vdd} 82.3n {vdd} 82.35n 0
+ 102.3n 0 102.35n {vdd} 122.3n {vdd} 122.35n 0 142.3n 0 142.35n {vdd} 192.3n {vdd} 192.35n 0
+ 242.3n 0 242.35n {vdd} 278n {vdd} 278.05n 0)
Xarmbuf arm armraw vdd 0 sg13g2_buf_1
Ven enraw 0 pwl(0 0 2.3n 0 2.35n {vdd} 182.3n {vdd} 182.35n 0 232.3n 0 232.35n {vdd} 278n {vdd} 278.05n 0)
Xenbuf en enraw vdd 0 sg13g2_buf_1
Vmod0 mod0raw 0 pwl(0 {vdd} 50.3n {vdd} 50.35n 0 90.3n 0 90.35n {vdd} 130.3n {vdd} 130.35n 0)
Xmod0buf mod0 mod0raw vdd 0 sg13g2_buf_1
Vmod1 mod1raw 0 pwl(0 {vdd} 90.3n {vdd} 90.35n 0)
Xmod1buf mod1 mod1raw vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xdut hold rst tail_en ref arm en mod0 mod1 vddrel 0 release

* HOLD LOAD
* The ring core's hold input as drawn in its schematic, with XQH's base as 25 fF, the output gate's
* latch clear as a 1 um inverter, and the wire to both blocks.
XMH1 hold_b hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u m=1
XMH2 hold_b hold vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1
XMH5 hold_g hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMH6 hold_g hold vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMH3 h hold_g vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
XMH4 h hold_b 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
XCH h 0 cparasitic c=25f
XMGN hold_gate hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMGP hold_gate hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XCWH hold 0 cparasitic c=20f

* RESET LOAD
XCRST rst 0 cparasitic c=20f

* TAIL ENABLE LOAD
* Copies of every device whose gate takes the enable in tail_dac, replica, pulse_gen, both cml_div2
* and cml2cmos, with switch channels held at a fixed node so that their full gate capacitance counts,
* and the wire that runs to all of them.
XTD1 tdac_b tail_en 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XTD2 tdac_b tail_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XTD3 0 tail_en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16
XTD4 0 tail_en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XRP1 rep_b tail_en 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XRP2 rep_b tail_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XRP3 vcc tail_en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPG1 pg_b tail_en 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XPG2 pg_b tail_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XPG3 0 tail_en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XDV1 div_b tail_en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=3
XDV2 div_b tail_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u m=3
XCWT tail_en 0 cparasitic c=40f

.control
set num_threads=1
tran 2p 290n 0 5p
let half = v(vdd)/2

* HOLD RELEASE
meas tran ref32 when v(ref)=half rise=3
meas tran hold32 when v(hold)=half fall=1 from=20n to=30n
meas tran ref28 when v(ref)=half rise=8
meas tran hold28 when v(hold)=half fall=1 from=70n to=80n
meas tran ref24 when v(ref)=half rise=12
meas tran hold24 when v(hold)=half fall=1 from=110n to=120n
meas tran ref20 when v(ref)=half rise=16
meas tran hold20 when v(hold)=half fall=1 from=150n to=160n
meas tran refwake when v(ref)=half rise=26
meas tran holdwake when v(hold)=half fall=1 from=250n to=260n
let hold_fall_n32_ps = 1e12*(hold32-ref32)
let hold_fall_n28_ps = 1e12*(hold28-ref28)
let hold_fall_n24_ps = 1e12*(hold24-ref24)
let hold_fall_n20_ps = 1e12*(hold20-ref20)
let hold_fall_wake_ps = 1e12*(holdwake-refwake)
print hold_fall_n32_ps hold_fall_n28_ps hold_fall_n24_ps hold_fall_n20_ps hold_fall_wake_ps

* DIVIDER RESET
* rst must leave before the timed edge by more than the dividers' 0.5 ns.
meas tran rst32 when v(rst)=half fall=1 from=12n to=22.5n
let rst_lead_ns = 1e9*(ref32-rst32)
print rst_lead_ns

* WAITS
meas tran armfall when v(arm)=half fall=1 from=40n to=45n
meas tran holdarm when v(hold)=half rise=1 from=40n to=60n
meas tran enfall when v(en)=half fall=1 from=180n to=185n
meas tran holden when v(hold)=half rise=1 from=180n to=200n
meas tran tailfall when v(tail_en)=half fall=1 from=180n to=200n
meas tran enrise when v(en)=half rise=1 from=230n to=235n
meas tran tailrise when v(tail_en)=half rise=1 from=230n to=240n
meas tran resetfall when v(en)=half fall=1 from=277n to=280n
meas tran holdreset when v(hold)=half rise=1 from=277n to=290n
let arm_wait_ns = 1e9*(holdarm-armfall)
let en_wait_ns = 1e9*(holden-enfall)
let reset_wait_ns = 1e9*(holdreset-resetfall)
let tail_en_fall_ns = 1e9*(tailfall-enfall)
let tail_en_rise_ns = 1e9*(tailrise-enrise)
print arm_wait_ns en_wait_ns reset_wait_ns tail_en_fall_ns tail_en_rise_ns

* TAIL ENABLE ON RESTARTS
* Over the four restarts that drop arm alone, tail_en must stay high.
meas tran tailmin min v(tail_en) from=40n to=180n
let tail_en_restart_min_v = tailmin
print tail_en_restart_min_v

* SUPPLY CURRENT
* In use is the ring running after release, standby is en and arm low with ref still running.
meas tran iuse avg i(Vvddrel) from=160n to=180n
meas tran istandby avg i(Vvddrel) from=200n to=230n
let use_ua = -1e6*iuse
let standby_ua = -1e6*istandby
print use_ua standby_ua

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
