ring: free-running frequency over band and fine codes

* SUPPLIES
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* CODES
* Bits are set from the control section through 1k, and the first operating point gives vdd.
Vb0 sb0 0 0
Vb1 sb1 0 0
Vb2 sb2 0 0
Vb3 sb3 0 0
Vb4 sb4 0 0
Vb5 sb5 0 0
Rb0 sb0 band0 1k
Rb1 sb1 band1 1k
Rb2 sb2 band2 1k
Rb3 sb3 band3 1k
Rb4 sb4 band4 1k
Rb5 sb5 band5 1k
Vf0 sf0 0 0
Vf1 sf1 0 0
Vf2 sf2 0 0
Vf3 sf3 0 0
Vf4 sf4 0 0
Vf5 sf5 0 0
Vf6 sf6 0 0
Vf7 sf7 0 0
Vf8 sf8 0 0
Vf9 sf9 0 0
Vf10 sf10 0 0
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
* Every run starts from the balanced operating point, is held from 10 ps and released near 0.85 ns,
* so that every run restarts from the same held state. The held state itself is a poor starting
* point for the operating point search at the top bands.
Ven sen 0 {vdd}
Xen en sen vdd 0 sg13g2_buf_1
Vhold shold 0 pulse(0 {vdd} 10p 30p 30p 800p 10u)
Xhold hold shold vdd 0 sg13g2_buf_1
Vinjp sinjp 0 {vcc-0.4}
Vinjn sinjn 0 {vcc}
Rinjp sinjp inj_p 200
Rinjn sinjn inj_n 200
Vrst srst 0 0
Rrst srst rst 1k

* OSCILLATOR
* The ring, replica and DAC draw from their own supplies, so that their power can be read alone.
Vvcco vcco 0 {vcc}
Vvddo vddo 0 {vdd}
Xbias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd 0 bias
Xreplica vload itail_copy vswing iref_rep en vcco vddo 0 replica
Xdac itail0 itail1 itail2 itail_copy band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 iref_dac en vddo 0 tail_dac
Vmt0 itail0 itail0_r 0
Xring op1 on1 op2 on2 op3 on3 itail0_r itail1 itail2 vload inj_p inj_n iref_inj hold vcco vddo 0 ring_core

* LOADS
Xgate gate_p gate_n op1 on1 en iref_gate vcc vdd 0 out_gate
Xdiv d1_p d1_n op2 on2 rst iref_div1 en vcc vdd 0 cml_div2
Xwgp gate_p 0 cparasitic c=20f
Xwgn gate_n 0 cparasitic c=20f
Xwdp d1_p 0 cparasitic c=20f
Xwdn d1_n 0 cparasitic c=20f
Xwop1 op1 0 cparasitic c=6f
Xwon1 on1 0 cparasitic c=6f
Xwop2 op2 0 cparasitic c=6f
Xwon2 on2 0 cparasitic c=6f
* unused bias outputs see a receiving diode like their blocks
XMpg iref_pg iref_pg 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdiv2 iref_div2 iref_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* BANDGAP CLAMP
* Newton loses the bandgap core (xbias.xq1) at some bands and corners, so each run's operating point
* is found with the bandgap's nodes held by .ic at the bias block's own operating point, found first
* with the ring, replica and DAC unpowered. The clamp is released at t = 0.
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
let vccv = 0
let half = 0
let fails = 0
let band = 0
let fine = 0
let tper = 1e-9
let fmid = vector(64)*0
let flo = vector(64)*0
let fhi = vector(64)*0
let swing = vector(64)*0
let swingtop = 0

* SUPPLY LEVELS AND BIAS POINT
* The reset that loads the clamp values also undoes these alters.
let bias = 0
alter vvcco dc = 0
alter vvddo dc = 0
alter vinjp dc = 0
alter vinjn dc = 0
op
set run = $curplot
let vddv = v(vdd)
let vccv = v(vcc)
let half = vddv/2
foreach node na nb nb2 pg nx nxa pga ntail nbn nst nk nqs enb nsw
  let bias = v(xbias.$node)
  alterparam bias_$node = $&bias
end
setplot const
destroy {$run}
reset
option method=trap

* FINE 1024 IN EVERY BAND
* Each run starts from the held state at its own operating point and times two periods after
* two have passed. The step limit is a 60th of the period of the band below, the longer one.
let b = 0
while b < 64
  let band = b
  let fine = 1024
  foreach k 0 1 2 3 4 5
    let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vb$k dc = $&bitv
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vf$k dc = $&bitv
  end
  let tmax = tper/60
  let tstop = 0.9e-9 + 6*tper
  tran 1e-12 $&tstop 0 $&tmax
  set run = $curplot
  meas tran trel when v(hold)=$&half fall=1
  meas tran ta when v(op2)=v(on2) rise=3 td=$&trel
  meas tran tb when v(op2)=v(on2) rise=5 td=$&trel
  if length(tb) > 0
    let fmid[b] = 2/(tb-ta)
    let tper = (tb-ta)/2
    meas tran hib max v(op2) from=$&ta to=$&tb
    meas tran lob min v(op2) from=$&ta to=$&tb
    let swing[b] = (hib - lob)*1e3
  else
    let fails = fails + 1
  end
  setplot const
  destroy {$run}
  let b = b + 1
end

* FINE EXTREMES AROUND THE 2.0 TO 3.2 GHZ WINDOW
* A fine code moves the tail by 8% at most and the frequency by less, so every band whose
* fine range can touch the window lies within 12% of it at code 1024. One band more on each
* side completes the adjacent pairs.
let first = 63
let last = 0
let b = 0
while b < 64
  if fmid[b]*1.12 >= 2.0e9
    if fmid[b]*0.88 <= 3.2e9
      if b < first
        let first = b
      end
      if b > last
        let last = b
      end
    end
  end
  let b = b + 1
end
if first > 0
  let first = first - 1
end
if last < 63
  let last = last + 1
end

let b = first
let tper = 1/(0.85*fmid[b])
while b <= last
  let band = b
  foreach k 0 1 2 3 4 5
    let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vb$k dc = $&bitv
  end
  foreach fine 0 2047
    foreach k 0 1 2 3 4 5 6 7 8 9 10
      let bitv = vddv*(floor($fine/2^$k) - 2*floor($fine/2^($k+1)))
      alter vf$k dc = $&bitv
    end
    let tmax = tper/60
    let tstop = 0.9e-9 + 6*tper
    tran 1e-12 $&tstop 0 $&tmax
    set run = $curplot
    meas tran trel when v(hold)=$&half fall=1
    meas tran ta when v(op2)=v(on2) rise=3 td=$&trel
    meas tran tb when v(op2)=v(on2) rise=5 td=$&trel
    if length(tb) > 0
      if $fine = 0
        let flo[b] = 2/(tb-ta)
      else
        let fhi[b] = 2/(tb-ta)
        if b = 63
          meas tran hib max v(op2) from=$&ta to=$&tb
          meas tran lob min v(op2) from=$&ta to=$&tb
          let swingtop = (hib - lob)*1e3
        end
      end
    else
      let fails = fails + 1
    end
    setplot const
    destroy {$run}
  end
  let tper = 1/(0.85*fmid[b])
  let b = b + 1
end

* RANGE ENDS
* Band 0 and band 63 are run here only when the window has not reached them.
let n = 0
while n < 2
  let band = 63*n
  let fine = 2047*n
  if ((n = 0) & (flo[0] = 0)) | ((n = 1) & (fhi[63] = 0))
    foreach k 0 1 2 3 4 5
      let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
      alter vb$k dc = $&bitv
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10
      let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
      alter vf$k dc = $&bitv
    end
    let tper = 1/(0.85*fmid[band])
    let tmax = tper/60
    let tstop = 0.9e-9 + 6*tper
    tran 1e-12 $&tstop 0 $&tmax
    set run = $curplot
    meas tran trel when v(hold)=$&half fall=1
    meas tran ta when v(op2)=v(on2) rise=3 td=$&trel
    meas tran tb when v(op2)=v(on2) rise=5 td=$&trel
    if length(tb) > 0
      if n = 0
        let flo[0] = 2/(tb-ta)
      else
        let fhi[63] = 2/(tb-ta)
        meas tran hib max v(op2) from=$&ta to=$&tb
        meas tran lob min v(op2) from=$&ta to=$&tb
        let swingtop = (hib - lob)*1e3
      end
    else
      let fails = fails + 1
    end
    setplot const
    destroy {$run}
  end
  let n = n + 1
end

* 3.2 GHZ POINT
* The band whose 3.2 GHz code lies nearest mid-range, the code interpolated between its three
* measured codes, and one longer run there. The hold lasts 2 ns here, so the restart delay is
* taken from a settled held state.
let target = 3.2e9
let best = -1
let bestdist = 2048
let code = 1024
let b = first
while b <= last
  if (flo[b] > 0) & (fhi[b] > 0) & (flo[b] <= target) & (fhi[b] >= target)
    if target <= fmid[b]
      let c = 1024*(target - flo[b])/(fmid[b] - flo[b])
    else
      let c = 1024 + 1023*(target - fmid[b])/(fhi[b] - fmid[b])
    end
    if abs(c - 1024) < bestdist
      let bestdist = abs(c - 1024)
      let best = b
      let code = floor(c + 0.5)
    end
  end
  let b = b + 1
end

if best >= 0
  let band = best
  let fine = code
  foreach k 0 1 2 3 4 5
    let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vb$k dc = $&bitv
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vf$k dc = $&bitv
  end
  let tper = 1/(0.9*target)
  let tmax = tper/60
  let tstop = 2.1e-9 + 12*tper
  alter @vhold[pulse] = [ 0 $&vddv 10e-12 30e-12 30e-12 2e-9 10e-6 ]
  tran 1e-12 $&tstop 0 $&tmax
  set run = $curplot
  meas tran thold when v(hold)=$&half fall=1
  meas tran tfirst when v(op2)=v(on2) rise=1 td=$&thold
  meas tran ta when v(op2)=v(on2) rise=4 td=$&thold
  meas tran tb when v(op2)=v(on2) rise=10 td=$&thold
  meas tran r1 when v(op1)=v(on1) rise=6 td=$&thold
  meas tran r2 when v(op2)=v(on2) rise=6 td=$&thold
  meas tran r3 when v(op3)=v(on3) rise=6 td=$&thold
  meas tran f1 when v(op1)=v(on1) fall=6 td=$&thold
  if length(tb) > 0
    let fpoint = 6/(tb - ta)/1e9
    let restart = (tfirst - thold)*1e12
    let delay12 = (r2 - r1)*1e12
    let delay23 = (r3 - r2)*1e12
    let delay31 = (f1 - r3)*1e12
    meas tran itailavg avg i(vmt0) from=$&ta to=$&tb
    meas tran icco avg i(vvcco) from=$&ta to=$&tb
    meas tran iddo avg i(vvddo) from=$&ta to=$&tb
    meas tran hi2 max v(op2) from=$&ta to=$&tb
    meas tran lo2 min v(op2) from=$&ta to=$&tb
    let tail_ma = -itailavg*1e3
    let power_mw = -(icco*vccv + iddo*vddv)*1e3
    let swing_mv = (hi2 - lo2)*1e3
    let high_mv = (vccv - hi2)*1e3
    let lsb_khz = (fhi[best] - flo[best])/2047/1e3
    echo "band_3g2 = $&best"
    echo "fine_3g2 = $&code"
    echo "f_3g2_ghz = $&fpoint"
    echo "tail_3g2_ma = $&tail_ma"
    echo "power_3g2_mw = $&power_mw"
    echo "fine_lsb_khz = $&lsb_khz"
    echo "restart_ps = $&restart"
    echo "delay12_ps = $&delay12"
    echo "delay23_ps = $&delay23"
    echo "delay31_ps = $&delay31"
    echo "swing_mv = $&swing_mv"
    echo "high_below_vcc_mv = $&high_mv"
  else
    let fails = fails + 1
  end
  setplot const
  destroy {$run}
else
  let fails = fails + 1
end

* FIGURES
* A figure is printed only when every run that it needs has been measured.
let b = 0
while b < 64
  if fmid[b] > 0
    let fg = fmid[b]/1e9
    set bs = "$&b"
    let sw = swing[b]
    if b < 10
      echo "f_b0{$bs}_ghz = $&fg"
      echo "swing_b0{$bs}_mv = $&sw"
    else
      echo "f_b{$bs}_ghz = $&fg"
      echo "swing_b{$bs}_mv = $&sw"
    end
  end
  let b = b + 1
end

if flo[0] > 0
  let fg = flo[0]/1e9
  echo "f_min_ghz = $&fg"
end
if fhi[63] > 0
  let fg = fhi[63]/1e9
  echo "f_max_ghz = $&fg"
  echo "swing_top_mv = $&swingtop"
end

let minov = 1e9
let pairs = 0
let missing = 0
let b = first
while b < last
  if (fhi[b+1] >= 2.0e9) & (flo[b] <= 3.2e9)
    if (flo[b] > 0) & (fhi[b] > 0) & (flo[b+1] > 0)
      let ov = 100*(fhi[b] - flo[b+1])/(fhi[b] - flo[b])
      let pairs = pairs + 1
      if ov < minov
        let minov = ov
      end
    else
      let missing = missing + 1
    end
  end
  let b = b + 1
end
if (pairs > 0) & (missing = 0)
  echo "overlap_pct = $&minov"
end
echo "overlap_pairs = $&pairs"
echo "failed_runs = $&fails"

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
