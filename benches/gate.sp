gate bench: out_gate and cml_buf on the ring's stage 3 taps, opened and closed around ratio changes

* SUPPLIES
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* CODES
* Bits come from the control section through 1k. Each becomes a pulse train that switches between
* the 3.2 and 2.0 GHz codes 1 ns into every hold, once the search below has found them.
Vb0 sb0 0 pulse(0 0 0 20p 20p 1n 2n)
Vb1 sb1 0 pulse(0 0 0 20p 20p 1n 2n)
Vb2 sb2 0 pulse(0 0 0 20p 20p 1n 2n)
Vb3 sb3 0 pulse(0 0 0 20p 20p 1n 2n)
Vb4 sb4 0 pulse(0 0 0 20p 20p 1n 2n)
Vb5 sb5 0 pulse(0 0 0 20p 20p 1n 2n)
Rb0 sb0 band0 1k
Rb1 sb1 band1 1k
Rb2 sb2 band2 1k
Rb3 sb3 band3 1k
Rb4 sb4 band4 1k
Rb5 sb5 band5 1k
Vf0 sf0 0 pulse(0 0 0 20p 20p 1n 2n)
Vf1 sf1 0 pulse(0 0 0 20p 20p 1n 2n)
Vf2 sf2 0 pulse(0 0 0 20p 20p 1n 2n)
Vf3 sf3 0 pulse(0 0 0 20p 20p 1n 2n)
Vf4 sf4 0 pulse(0 0 0 20p 20p 1n 2n)
Vf5 sf5 0 pulse(0 0 0 20p 20p 1n 2n)
Vf6 sf6 0 pulse(0 0 0 20p 20p 1n 2n)
Vf7 sf7 0 pulse(0 0 0 20p 20p 1n 2n)
Vf8 sf8 0 pulse(0 0 0 20p 20p 1n 2n)
Vf9 sf9 0 pulse(0 0 0 20p 20p 1n 2n)
Vf10 sf10 0 pulse(0 0 0 20p 20p 1n 2n)
Rf0 sf0 fine0 1k
Rf1 sf1 fine1 1k
Rf2 sf2 fine2 1k
Rf3 sf3 fine3 1k
Rf4 sf4 fine4 1k
Rf5 sf5 fine5 1k
Rf6 sf6 fine6 1k
Rf7 sf7 fine7 1k
Rf8 sf8 fine8 1k
Rf9 sf9 fine9 1k
Rf10 sf10 fine10 1k

* CONTROLS
* The ring is held from 10 ps to 0.84 ns, so every run restarts from the same held state. The two
* further hold trains make the ratio changes, and the divider reset follows hold as the release
* block drives it.
Ven sen 0 {vdd}
Xen en sen vdd 0 sg13g2_buf_1
Vhold0 sh0 0 pulse(0 {vdd} 10p 30p 30p 800p 10u 1)
Vhold1 sh1 sh0 pulse(0 0 0 30p 30p 1n 2n)
Vhold2 shold sh1 pulse(0 0 0 30p 30p 1n 2n)
Xhold hold shold vdd 0 sg13g2_buf_1
Xrst rst shold vdd 0 sg13g2_buf_1
* injection held off
Vinjp sinjp 0 {vcc-0.4}
Vinjn sinjn 0 {vcc}
Rinjp sinjp inj_p 200
Rinjn sinjn inj_n 200

* GATE ENABLE
* One train for the 3.2 GHz segments, one for the 2.0 GHz segments and a last long window.
Vgate_a sga 0 pulse(0 0 0 20p 20p 1n 2n)
Vgate_b sgb sga pulse(0 0 0 20p 20p 1n 2n)
Vgate_f sgate sgb pulse(0 0 0 20p 20p 1n 2n)
Xgen gate_en sgate vdd 0 sg13g2_buf_1

* OSCILLATOR
* The ring, replica and DAC have their own supplies only so that the bias point can be found
* without them.
Vvcco vcco 0 {vcc}
Vvddo vddo 0 {vdd}
Xbias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd 0 bias
Xreplica vload itail_copy vswing iref_rep en vcco vddo 0 replica
Xdac itail0 itail1 itail2 itail_copy band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 iref_dac en vddo 0 tail_dac
Xring op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref_inj hold vcco vddo 0 ring_core

* DEVICES UNDER TEST
Xgate gate_p gate_n op3 on3 gate_en iref_gate vcc vdd 0 out_gate
Xbuf clk_p clk_n gate_p gate_n iref_buf vcc 0 cml_buf
Cload_p clk_p 0 100f
Cload_n clk_n 0 100f

* RING LOADS
* The divider taps stage 2, as in the IP, and its outputs see the wire to the second divider.
Xdiv d1_p d1_n op2 on2 rst iref_div1 en vcc vdd 0 cml_div2
Xwdp d1_p 0 cparasitic c=20f
Xwdn d1_n 0 cparasitic c=20f
Xwop2 op2 0 cparasitic c=6f
Xwon2 on2 0 cparasitic c=6f
Xwop3 op3 0 cparasitic c=6f
Xwon3 on3 0 cparasitic c=6f
* unused bias outputs see a receiving diode like their blocks
XMpg iref_pg iref_pg 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdiv2 iref_div2 iref_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* BANDGAP CLAMP
* As in the ring bench, the operating point is found with the bandgap's nodes held by .ic at the
* bias block's own operating point, because Newton can lose the bandgap core in the full deck.
.param bias_na=0 bias_nb=0 bias_nb2=0 bias_pg=0 bias_nx=0 bias_nxa=0 bias_pga=0
.param bias_ntail=0 bias_nbn=0 bias_nst=0 bias_nk=0 bias_nqs=0 bias_enb=0 bias_nsw=0
.ic v(xbias.na)={bias_na} v(xbias.nb)={bias_nb} v(xbias.nb2)={bias_nb2} v(xbias.pg)={bias_pg}
.ic v(xbias.nx)={bias_nx} v(xbias.nxa)={bias_nxa} v(xbias.pga)={bias_pga} v(xbias.ntail)={bias_ntail}
.ic v(xbias.nbn)={bias_nbn} v(xbias.nst)={bias_nst} v(xbias.nk)={bias_nk} v(xbias.nqs)={bias_nqs}
.ic v(xbias.enb)={bias_enb} v(xbias.nsw)={bias_nsw}

.control
set num_threads=1
setplot const
let vddv = 0
let half = 0

* BIAS POINT
* The reset that loads the clamp values also undoes these alters.
let bias = 0
alter vvcco dc = 0
alter vvddo dc = 0
alter vinjp dc = 0
alter vinjn dc = 0
op
set run = $curplot
let vddv = v(vdd)
let half = vddv/2
foreach node na nb nb2 pg nx nxa pga ntail nbn nst nk nqs enb nsw
  let bias = v(xbias.$node)
  alterparam bias_$node = $&bias
end
setplot const
destroy {$run}
reset
option method=trap
* The step is left to the truncation error, tightened from 7 to 0.5, so that the holds cost few
* points. Running, the ring then takes steps of about 5 ps, and pulse widths agree within 1 ps
* with those of a fixed 6 ps step limit.
option trtol=0.5

* 3.2 AND 2.0 GHZ CODES
* The tail current is (16 + band)(184 + fine/64)/200 DAC units, and the frequency follows it
* closely. Each target takes a run at a first guess, one scaled by the frequency error and then
* secant steps on the realised current, at most four runs, until it lies within 0.3%.
let target = vector(2)
let target[0] = 3.2e9
let target[1] = 2.0e9
let code_band = vector(2)
let code_fine = vector(2)
let code_f = vector(2)
let fnow = 0
let ulast = 0
let flast = 0
let uprev = 0
let fprev = 0
let ucode = 40
let tg = 0
while tg < 2
  let tgt = target[tg]
  let tries = 0
  let done = 0
  if tg = 1
    let ucode = ulast*tgt/flast
  end
  while (tries < 4) & (done = 0)
    let band = floor(ucode - 16 + 0.5)
    if band < 0
      let band = 0
    end
    if band > 63
      let band = 63
    end
    let fine = floor(64*(200*ucode/(16 + band) - 184) + 0.5)
    if fine < 0
      let fine = 0
    end
    if fine > 2047
      let fine = 2047
    end
    let ureal = (16 + band)*(184 + fine/64)/200
    foreach k 0 1 2 3 4 5
      let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
      alter @vb{$k}[pulse] = [ $&bitv $&bitv 0 20e-12 20e-12 1e-9 2e-9 ]
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10
      let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
      alter @vf{$k}[pulse] = [ $&bitv $&bitv 0 20e-12 20e-12 1e-9 2e-9 ]
    end
    let tstop = 0.9e-9 + 8/tgt
    tran 25e-12 $&tstop 0 25e-12
    set run = $curplot
    meas tran trel when v(hold)=$&half fall=1
    meas tran ta when v(op3)=v(on3) rise=3 td=$&trel
    meas tran tb when v(op3)=v(on3) rise=5 td=$&trel
    let fnow = 2/(tb - ta)
    setplot const
    destroy {$run}
    echo "search for $&tgt Hz: band $&band, fine $&fine, $&fnow Hz"
    let code_band[tg] = band
    let code_fine[tg] = fine
    let code_f[tg] = fnow
    if abs(fnow/tgt - 1) < 0.003
      let done = 1
    end
    let uprev = ulast
    let fprev = flast
    let ulast = ureal
    let flast = fnow
    if tries = 0
      let ucode = ureal*tgt/fnow
    else
      let ucode = ureal + (tgt - fnow)*(ureal - uprev)/(fnow - fprev)
    end
    let tries = tries + 1
  end
  let tg = tg + 1
end
let band_3g2 = code_band[0]
let fine_3g2 = code_fine[0]
let f_3g2_ghz = code_f[0]/1e9
let band_2g0 = code_band[1]
let fine_2g0 = code_fine[1]
let f_2g0_ghz = code_f[1]/1e9
print band_3g2 fine_3g2 f_3g2_ghz band_2g0 fine_2g0 f_2g0_ghz

* SCHEDULE
* The ring first runs ten 3.2 GHz periods with the gate open, for the steady output figures.
* Then seventeen 3.2 GHz segments (a) alternate with sixteen 2.0 GHz segments (b), each five
* periods long. Each hold lasts one reference cycle, 10 ns, and the codes change 1 ns into it.
* In segment k the gate opens (k + 0.5)*3/16 periods after the release and closes
* (15.5 - k)*3/16 periods before the next hold, so both edges fall at sixteen phases 3/16 of a
* period apart, within three periods of a change, for either direction of change.
let ta_p = 1/code_f[0]
let tb_p = 1/code_f[1]
let hold_len = 10e-9
let seg_a = 5*ta_p
let seg_b = 5*tb_p
let cycle = seg_a + seg_b + 2*hold_len
let r0 = 0.855e-9 + 10*ta_p
let tr = 30e-12
let td1 = r0 + seg_a - tr/2
let td2 = r0 + seg_a + hold_len + seg_b - tr/2
let hold_w = hold_len - tr
alter @vhold1[pulse] = [ 0 $&vddv $&td1 $&tr $&tr $&hold_w $&cycle 16 ]
alter @vhold2[pulse] = [ 0 $&vddv $&td2 $&tr $&tr $&hold_w $&cycle 16 ]
let tdc = r0 + seg_a + 1e-9
let code_w = hold_len + seg_b - 20e-12
foreach k 0 1 2 3 4 5
  let bita = vddv*(floor(band_3g2/2^$k) - 2*floor(band_3g2/2^($k+1)))
  let bitb = vddv*(floor(band_2g0/2^$k) - 2*floor(band_2g0/2^($k+1)))
  alter @vb{$k}[pulse] = [ $&bita $&bitb $&tdc 20e-12 20e-12 $&code_w $&cycle 16 ]
end
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let bita = vddv*(floor(fine_3g2/2^$k) - 2*floor(fine_3g2/2^($k+1)))
  let bitb = vddv*(floor(fine_2g0/2^$k) - 2*floor(fine_2g0/2^($k+1)))
  alter @vf{$k}[pulse] = [ $&bita $&bitb $&tdc 20e-12 20e-12 $&code_w $&cycle 16 ]
end
let tde = 0.855e-9 + 1.2*ta_p
let wde = 8*ta_p
alter @vgate_f[pulse] = [ 0 $&vddv $&tde 20e-12 20e-12 $&wde 1e-6 1 ]
let tde = r0 + 1.5*ta_p/16 - 10e-12
let wde = seg_a - 3*ta_p - 20e-12
let pde = cycle + 3*ta_p/16
alter @vgate_a[pulse] = [ 0 $&vddv $&tde 20e-12 20e-12 $&wde $&pde 17 ]
let tde = r0 + seg_a + hold_len + 1.5*tb_p/16 - 10e-12
let wde = seg_b - 3*tb_p - 20e-12
let pde = cycle + 3*tb_p/16
alter @vgate_b[pulse] = [ 0 $&vddv $&tde 20e-12 20e-12 $&wde $&pde 16 ]
let tstop = r0 + 16*cycle + seg_a + 3*ta_p

* CHANGES
tran 25e-12 $&tstop 0 40e-12
rusage totcputime

* EDGES
* Releases and holds at the ring, enable edges at the gate, and the clock period of every
* segment from the second to the fourth clock rise after its release. Segment 0 holds the
* steady window and segment a0, and every later segment follows a change.
let nseg = 33
let t_rel = vector(nseg)
let t_hold = vector(nseg)
let t_seg = vector(nseg)
let t_open = vector(nseg + 1)
let t_close = vector(nseg + 1)
let s = 0
while s < nseg
  let k = s + 1
  meas tran tx when v(hold)=$&half fall=$&k
  let t_rel[s] = tx
  if s < nseg - 1
    meas tran tx when v(hold)=$&half rise=$&k td=0.5e-9
    let t_hold[s] = tx
  else
    let t_hold[s] = tstop
  end
  let trs = t_rel[s]
  meas tran tx when v(op3)=v(on3) rise=2 td=$&trs
  meas tran ty when v(op3)=v(on3) rise=4 td=$&trs
  let t_seg[s] = (ty - tx)/2
  let s = s + 1
end
let s = 0
while s < nseg + 1
  let k = s + 1
  meas tran tx when v(gate_en)=$&half rise=$&k
  let t_open[s] = tx
  meas tran tx when v(gate_en)=$&half fall=$&k
  let t_close[s] = tx
  let s = s + 1
end
let ta_ps = 0
let tb_ps = 0
let s = 1
while s < nseg
  if s - 2*floor(s/2) = 1
    let tb_ps = tb_ps + t_seg[s]*1e12/16
  else
    let ta_ps = ta_ps + t_seg[s]*1e12/16
  end
  let s = s + 1
end

* PULSE SCAN
* A pulse is judged against the period of the ratio whose clock made it, so one that starts
* before the release against the old period and one after it against the new. The gate is
* closed before the ring is held, so every pulse from before the close is judged against the
* old one. The replica has not settled one reference cycle after a change, so the ring runs off
* its ratio's period, and each pulse is judged against both that period and the one measured in
* its segment. The figure is the smaller share. Every window must pass at least one pulse, and
* no pulse may start later than three periods after the gate was told to close.
let out = v(clk_p) - v(clk_n)
let n = length(out)
let hi = out gt 0
let rises = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let falls = (hi[0,n-2] - hi[1,n-1]) gt 0.5
let nrise = floor(mean(rises)*length(rises) + 0.5)
let nfall = floor(mean(falls)*length(falls) + 0.5)
let start_low = 0
if out[0] < 0
  let start_low = 1
end
let per_window = vector(nseg + 1)*0
let pulses = 0
let stray = 0
let min_pct = 1000
let min_pct_measured = 1000
let worst_at = 0
let p = 1
while p <= nfall
  meas tran tx when v(clk_p)=v(clk_n) rise=$&p
  meas tran ty when v(clk_p)=v(clk_n) fall=$&p
  let seg = floor(mean(t_rel le tx)*nseg + 0.5) - 1
  if seg < 0
    let seg = 0
  end
  let nominal = 1/target[0]
  if seg - 2*floor(seg/2) = 1
    let nominal = 1/target[1]
  end
  let pct = 100*(ty - tx)/nominal
  if pct < min_pct
    let min_pct = pct
    let worst_at = tx
  end
  let pct = 100*(ty - tx)/t_seg[seg]
  if pct < min_pct_measured
    let min_pct_measured = pct
  end
  let owner = floor(mean(t_open le tx)*(nseg + 1) + 0.5) - 1
  if owner >= 0
    if tx <= t_close[owner] + 3*t_seg[seg]
      let per_window[owner] = per_window[owner] + 1
    else
      let stray = stray + 1
    end
  else
    let stray = stray + 1
  end
  let pulses = pulses + 1
  let p = p + 1
end
let empty = floor(mean(per_window eq 0)*(nseg + 1) + 0.5)

* STEADY OUTPUT
* Swing and delay over the last five periods of the steady window.
let t2 = t_close[0]
let t1 = t2 - 5*ta_p
meas tran hi_p max v(clk_p) from=$&t1 to=$&t2
meas tran lo_p min v(clk_p) from=$&t1 to=$&t2
meas tran tck when v(op3)=v(on3) rise=1 td=$&t1
meas tran tq when v(clk_p)=v(clk_n) rise=1 td=$&tck

* FIGURES
echo "windows without a pulse $&empty, stray pulses $&stray, complete pulses $&pulses, rises $&nrise"
echo "mean periods after a change: 3.2 GHz code $&ta_ps ps, 2.0 GHz code $&tb_ps ps"
echo "narrowest pulse starts at $&worst_at s"
print t_seg
print per_window
if (start_low = 1) & (empty = 0) & (stray = 0) & (pulses > 0) & (nrise - nfall < 2)
  let min_pulse_pct = min_pct
  if min_pct_measured < min_pct
    let min_pulse_pct = min_pct_measured
  end
  let min_pulse_nominal_pct = min_pct
  let min_pulse_measured_pct = min_pct_measured
  let swing_mv = (hi_p - lo_p)*1e3
  let delay_ps = (tq - tck)*1e12
  echo "min_pulse_pct = $&min_pulse_pct"
  echo "min_pulse_nominal_pct = $&min_pulse_nominal_pct"
  echo "min_pulse_measured_pct = $&min_pulse_measured_pct"
  echo "swing_mv = $&swing_mv"
  echo "delay_ps = $&delay_ps"
else
  echo "the gate missed a window or passed a pulse while closed, so no pulse or swing figure"
end
echo "band_3g2 = $&band_3g2"
echo "fine_3g2 = $&fine_3g2"
echo "band_2g0 = $&band_2g0"
echo "fine_2g0 = $&fine_2g0"

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
