align_delay testbench

* SUPPLIES
vsupply vdd 0 {vdd}
valign vdd_align 0 {vdd} ; the delay line alone, for its power

* REFERENCE
* 100 MHz, rising edges at 1 ns + n x 10 ns, falling edges 5 ns later
vpulse ref_b 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
xref ref ref_b vdd 0 sg13g2_inv_1

* CODE SEQUENCE
* Two reference cycles at each code: 0 511 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 510 511,
* all at mod 3 (N = 32). Then codes 0 and 511 at mod 0, 1 and 2, two cycles each, for the range at
* each modulus.
* Each code changes 0.25 ns after a falling ref edge, as it leaves the logic's flip-flops,
* so at high codes it lands on the slow rise of the loaded node. The jumps from 0 to 511
* and back switch every unit at once. The code edges sit 0.7 ps off the time grid
* because ngspice can abort with a vanishing time step at a breakpoint that lies on it.
vcode0 code0 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 56.2507n 0 56.3007n {vdd} 76.2507n {vdd} 76.3007n 0 96.2507n 0 96.3007n {vdd} 116.2507n {vdd} 116.3007n 0 136.2507n 0 136.3007n {vdd} 156.2507n {vdd} 156.3007n 0 176.2507n 0 176.3007n {vdd} 196.2507n {vdd} 196.3007n 0 216.2507n 0 216.3007n {vdd} 236.2507n {vdd} 236.3007n 0 256.2507n 0 256.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 396.2507n 0 396.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode1 code1 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 76.2507n 0 76.3007n {vdd} 116.2507n {vdd} 116.3007n 0 136.2507n 0 136.3007n {vdd} 156.2507n {vdd} 156.3007n 0 176.2507n 0 176.3007n {vdd} 196.2507n {vdd} 196.3007n 0 216.2507n 0 216.3007n {vdd} 236.2507n {vdd} 236.3007n 0 256.2507n 0 256.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode2 code2 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 116.2507n 0 116.3007n {vdd} 156.2507n {vdd} 156.3007n 0 176.2507n 0 176.3007n {vdd} 196.2507n {vdd} 196.3007n 0 216.2507n 0 216.3007n {vdd} 236.2507n {vdd} 236.3007n 0 256.2507n 0 256.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode3 code3 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 156.2507n 0 156.3007n {vdd} 196.2507n {vdd} 196.3007n 0 216.2507n 0 216.3007n {vdd} 236.2507n {vdd} 236.3007n 0 256.2507n 0 256.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode4 code4 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 196.2507n 0 196.3007n {vdd} 236.2507n {vdd} 236.3007n 0 256.2507n 0 256.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode5 code5 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 236.2507n 0 236.3007n {vdd} 276.2507n {vdd} 276.3007n 0 296.2507n 0 296.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode6 code6 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 276.2507n 0 276.3007n {vdd} 316.2507n {vdd} 316.3007n 0 336.2507n 0 336.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode7 code7 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 316.2507n 0 316.3007n {vdd} 356.2507n {vdd} 356.3007n 0 376.2507n 0 376.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})
vcode8 code8 0 pwl(0n 0 16.2507n 0 16.3007n {vdd} 36.2507n {vdd} 36.3007n 0 356.2507n 0 356.3007n {vdd} 416.2507n {vdd} 416.3007n 0 436.2507n 0 436.3007n {vdd} 456.2507n {vdd} 456.3007n 0 476.2507n 0 476.3007n {vdd} 496.2507n {vdd} 496.3007n 0 516.2507n 0 516.3007n {vdd})

xbuf0 align0 code0 vdd 0 sg13g2_buf_1
xbuf1 align1 code1 vdd 0 sg13g2_buf_1
xbuf2 align2 code2 vdd 0 sg13g2_buf_1
xbuf3 align3 code3 vdd 0 sg13g2_buf_1
xbuf4 align4 code4 vdd 0 sg13g2_buf_1
xbuf5 align5 code5 vdd 0 sg13g2_buf_1
xbuf6 align6 code6 vdd 0 sg13g2_buf_1
xbuf7 align7 code7 vdd 0 sg13g2_buf_1
xbuf8 align8 code8 vdd 0 sg13g2_buf_1

vmod0 mod0_in 0 pwl(0n {vdd} 416.2507n {vdd} 416.3007n 0 456.2507n 0 456.3007n {vdd} 496.2507n {vdd} 496.3007n 0)
vmod1 mod1_in 0 pwl(0n {vdd} 416.2507n {vdd} 416.3007n 0 496.2507n 0 496.3007n {vdd})
xbufm0 mod0 mod0_in vdd 0 sg13g2_buf_1
xbufm1 mod1 mod1_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut refd ref align0 align1 align2 align3 align4 align5 align6 align7 align8 mod0 mod1 vdd_align 0 align_delay

* CONVERTER INPUT
xload load refd vdd 0 sg13g2_inv_1
xwire refd 0 cparasitic c=10f ; the block's wire estimate in the IP

.control
tran 1p 533n 0 2p

* An aborted run prints no figures.
let stop = time[length(time) - 1]
if stop lt 532.9e-9
  echo "transient aborted at $&stop s"
else
  * DELAY AT EACH EDGE
  * firstN is the edge right after code step N, settledN the one a cycle later.
  meas tran settled0 trig v(ref) val=0.6 td=10.5n rise=1 targ v(refd) val=0.6 td=10.5n rise=1
  meas tran first1 trig v(ref) val=0.6 td=20.5n rise=1 targ v(refd) val=0.6 td=20.5n rise=1
  meas tran settled1 trig v(ref) val=0.6 td=30.5n rise=1 targ v(refd) val=0.6 td=30.5n rise=1
  meas tran first2 trig v(ref) val=0.6 td=40.5n rise=1 targ v(refd) val=0.6 td=40.5n rise=1
  meas tran settled2 trig v(ref) val=0.6 td=50.5n rise=1 targ v(refd) val=0.6 td=50.5n rise=1
  meas tran first3 trig v(ref) val=0.6 td=60.5n rise=1 targ v(refd) val=0.6 td=60.5n rise=1
  meas tran settled3 trig v(ref) val=0.6 td=70.5n rise=1 targ v(refd) val=0.6 td=70.5n rise=1
  meas tran first4 trig v(ref) val=0.6 td=80.5n rise=1 targ v(refd) val=0.6 td=80.5n rise=1
  meas tran settled4 trig v(ref) val=0.6 td=90.5n rise=1 targ v(refd) val=0.6 td=90.5n rise=1
  meas tran first5 trig v(ref) val=0.6 td=100.5n rise=1 targ v(refd) val=0.6 td=100.5n rise=1
  meas tran settled5 trig v(ref) val=0.6 td=110.5n rise=1 targ v(refd) val=0.6 td=110.5n rise=1
  meas tran first6 trig v(ref) val=0.6 td=120.5n rise=1 targ v(refd) val=0.6 td=120.5n rise=1
  meas tran settled6 trig v(ref) val=0.6 td=130.5n rise=1 targ v(refd) val=0.6 td=130.5n rise=1
  meas tran first7 trig v(ref) val=0.6 td=140.5n rise=1 targ v(refd) val=0.6 td=140.5n rise=1
  meas tran settled7 trig v(ref) val=0.6 td=150.5n rise=1 targ v(refd) val=0.6 td=150.5n rise=1
  meas tran first8 trig v(ref) val=0.6 td=160.5n rise=1 targ v(refd) val=0.6 td=160.5n rise=1
  meas tran settled8 trig v(ref) val=0.6 td=170.5n rise=1 targ v(refd) val=0.6 td=170.5n rise=1
  meas tran first9 trig v(ref) val=0.6 td=180.5n rise=1 targ v(refd) val=0.6 td=180.5n rise=1
  meas tran settled9 trig v(ref) val=0.6 td=190.5n rise=1 targ v(refd) val=0.6 td=190.5n rise=1
  meas tran first10 trig v(ref) val=0.6 td=200.5n rise=1 targ v(refd) val=0.6 td=200.5n rise=1
  meas tran settled10 trig v(ref) val=0.6 td=210.5n rise=1 targ v(refd) val=0.6 td=210.5n rise=1
  meas tran first11 trig v(ref) val=0.6 td=220.5n rise=1 targ v(refd) val=0.6 td=220.5n rise=1
  meas tran settled11 trig v(ref) val=0.6 td=230.5n rise=1 targ v(refd) val=0.6 td=230.5n rise=1
  meas tran first12 trig v(ref) val=0.6 td=240.5n rise=1 targ v(refd) val=0.6 td=240.5n rise=1
  meas tran settled12 trig v(ref) val=0.6 td=250.5n rise=1 targ v(refd) val=0.6 td=250.5n rise=1
  meas tran first13 trig v(ref) val=0.6 td=260.5n rise=1 targ v(refd) val=0.6 td=260.5n rise=1
  meas tran settled13 trig v(ref) val=0.6 td=270.5n rise=1 targ v(refd) val=0.6 td=270.5n rise=1
  meas tran first14 trig v(ref) val=0.6 td=280.5n rise=1 targ v(refd) val=0.6 td=280.5n rise=1
  meas tran settled14 trig v(ref) val=0.6 td=290.5n rise=1 targ v(refd) val=0.6 td=290.5n rise=1
  meas tran first15 trig v(ref) val=0.6 td=300.5n rise=1 targ v(refd) val=0.6 td=300.5n rise=1
  meas tran settled15 trig v(ref) val=0.6 td=310.5n rise=1 targ v(refd) val=0.6 td=310.5n rise=1
  meas tran first16 trig v(ref) val=0.6 td=320.5n rise=1 targ v(refd) val=0.6 td=320.5n rise=1
  meas tran settled16 trig v(ref) val=0.6 td=330.5n rise=1 targ v(refd) val=0.6 td=330.5n rise=1
  meas tran first17 trig v(ref) val=0.6 td=340.5n rise=1 targ v(refd) val=0.6 td=340.5n rise=1
  meas tran settled17 trig v(ref) val=0.6 td=350.5n rise=1 targ v(refd) val=0.6 td=350.5n rise=1
  meas tran first18 trig v(ref) val=0.6 td=360.5n rise=1 targ v(refd) val=0.6 td=360.5n rise=1
  meas tran settled18 trig v(ref) val=0.6 td=370.5n rise=1 targ v(refd) val=0.6 td=370.5n rise=1
  meas tran first19 trig v(ref) val=0.6 td=380.5n rise=1 targ v(refd) val=0.6 td=380.5n rise=1
  meas tran settled19 trig v(ref) val=0.6 td=390.5n rise=1 targ v(refd) val=0.6 td=390.5n rise=1
  meas tran first20 trig v(ref) val=0.6 td=400.5n rise=1 targ v(refd) val=0.6 td=400.5n rise=1
  meas tran settled20 trig v(ref) val=0.6 td=410.5n rise=1 targ v(refd) val=0.6 td=410.5n rise=1

  * STEP, RANGE AND LINEARITY
  compose code values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 510 511
  compose delay values $&settled2 $&settled3 $&settled4 $&settled5 $&settled6 $&settled7 $&settled8 $&settled9 $&settled10 $&settled11 $&settled12 $&settled13 $&settled14 $&settled15 $&settled16 $&settled17 $&settled18 $&settled19 $&settled20
  let last = length(delay) - 1
  let step = (delay[last] - delay[0]) / (code[last] - code[0])
  let rise = delay[1,last] - delay[0,last-1]
  let gap = code[1,last] - code[0,last-1]
  let dnl = (rise / step - gap) * (gap eq 1)
  let inl = (delay - delay[0]) / step - code
  let insertion_ps = delay[0] * 1e12
  let range_ps = (delay[last] - delay[0]) * 1e12
  let step_ps = step * 1e12
  let dnl_max_lsb = vecmax(abs(dnl))
  let dnl_carry_lsb = vecmax(abs(dnl) * (code[1,last] eq 256))
  let inl_max_lsb = vecmax(abs(inl))
  let monotonic = vecmin(rise) gt 0

  * FIRST EDGE AFTER A CODE CHANGE
  compose first values $&first1 $&first2 $&first3 $&first4 $&first5 $&first6 $&first7 $&first8 $&first9 $&first10 $&first11 $&first12 $&first13 $&first14 $&first15 $&first16 $&first17 $&first18 $&first19 $&first20
  compose settled values $&settled1 $&settled2 $&settled3 $&settled4 $&settled5 $&settled6 $&settled7 $&settled8 $&settled9 $&settled10 $&settled11 $&settled12 $&settled13 $&settled14 $&settled15 $&settled16 $&settled17 $&settled18 $&settled19 $&settled20
  let update_ps = vecmax(abs(first - settled)) * 1e12

  * EXTRA EDGES
  * Every crossing of refd at three levels is counted against those of ref.
  let extra_edges = 0
  foreach level 0.3 0.6 0.9
    let above_ref = v(ref) gt $level
    let above_refd = v(refd) gt $level
    let points = length(above_ref)
    let turn_ref = abs(above_ref[1,points-1] - above_ref[0,points-2])
    let turn_refd = abs(above_refd[1,points-1] - above_refd[0,points-2])
    let extra_edges = extra_edges + abs(mean(turn_refd - turn_ref) * (points - 1))
  end

  * RANGE AT EACH MODULUS
  meas tran low_mod0 trig v(ref) val=0.6 td=430.5n rise=1 targ v(refd) val=0.6 td=430.5n rise=1
  meas tran high_mod0 trig v(ref) val=0.6 td=450.5n rise=1 targ v(refd) val=0.6 td=450.5n rise=1
  meas tran low_mod1 trig v(ref) val=0.6 td=470.5n rise=1 targ v(refd) val=0.6 td=470.5n rise=1
  meas tran high_mod1 trig v(ref) val=0.6 td=490.5n rise=1 targ v(refd) val=0.6 td=490.5n rise=1
  meas tran low_mod2 trig v(ref) val=0.6 td=510.5n rise=1 targ v(refd) val=0.6 td=510.5n rise=1
  meas tran high_mod2 trig v(ref) val=0.6 td=530.5n rise=1 targ v(refd) val=0.6 td=530.5n rise=1
  let low_mod3 = delay[0]
  let high_mod3 = delay[last]
  let insertion_ps_mod0 = low_mod0 * 1e12
  let range_ps_mod0 = (high_mod0 - low_mod0) * 1e12
  let step_ps_mod0 = range_ps_mod0 / 511
  let offset_ps_mod0 = (low_mod0 - low_mod0) * 1e12
  let insertion_ps_mod1 = low_mod1 * 1e12
  let range_ps_mod1 = (high_mod1 - low_mod1) * 1e12
  let step_ps_mod1 = range_ps_mod1 / 511
  let offset_ps_mod1 = (low_mod1 - low_mod0) * 1e12
  let insertion_ps_mod2 = low_mod2 * 1e12
  let range_ps_mod2 = (high_mod2 - low_mod2) * 1e12
  let step_ps_mod2 = range_ps_mod2 / 511
  let offset_ps_mod2 = (low_mod2 - low_mod0) * 1e12
  let insertion_ps_mod3 = low_mod3 * 1e12
  let range_ps_mod3 = (high_mod3 - low_mod3) * 1e12
  let step_ps_mod3 = range_ps_mod3 / 511
  let offset_ps_mod3 = (low_mod3 - low_mod0) * 1e12

  * POWER AND DUTY AT CODE 511
  let drawn = -v(vdd_align) * i(valign)
  meas tran supply avg drawn from=400.5n to=410.5n
  meas tran high trig v(refd) val=0.6 td=400.5n rise=1 targ v(refd) val=0.6 td=400.5n fall=1
  let power_uw = supply * 1e6
  let duty_pct = high / 10n * 100

  echo "step_ps = $&step_ps"
  echo "range_ps = $&range_ps"
  echo "insertion_ps = $&insertion_ps"
  echo "dnl_max_lsb = $&dnl_max_lsb"
  echo "dnl_carry_lsb = $&dnl_carry_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
  echo "monotonic = $&monotonic"
  echo "update_ps = $&update_ps"
  echo "extra_edges = $&extra_edges"
  echo "power_uw = $&power_uw"
  echo "duty_pct = $&duty_pct"
  echo "insertion_ps_mod0 = $&insertion_ps_mod0"
  echo "range_ps_mod0 = $&range_ps_mod0"
  echo "step_ps_mod0 = $&step_ps_mod0"
  echo "offset_ps_mod0 = $&offset_ps_mod0"
  echo "insertion_ps_mod1 = $&insertion_ps_mod1"
  echo "range_ps_mod1 = $&range_ps_mod1"
  echo "step_ps_mod1 = $&step_ps_mod1"
  echo "offset_ps_mod1 = $&offset_ps_mod1"
  echo "insertion_ps_mod2 = $&insertion_ps_mod2"
  echo "range_ps_mod2 = $&range_ps_mod2"
  echo "step_ps_mod2 = $&step_ps_mod2"
  echo "offset_ps_mod2 = $&offset_ps_mod2"
  echo "insertion_ps_mod3 = $&insertion_ps_mod3"
  echo "range_ps_mod3 = $&range_ps_mod3"
  echo "step_ps_mod3 = $&step_ps_mod3"
  echo "offset_ps_mod3 = $&offset_ps_mod3"
end

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc

.end
