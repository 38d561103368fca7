divider chain on the ring: cml_div2, cml_div2, cml2cmos and tspc_counter

.param part=1 fc=1g ts=2.8n

* SUPPLIES
* The chain draws from its own supplies so that power is read on the chain alone, and the ring,
* replica and DAC from theirs so that the bias point can be found without them.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}

* CONTROLS
* rst, en and mod reach the blocks through kit buffers, as they would from the logic. rst falls
* before hold, as the release block frees it. Each mod bit is the sum of two pulse sources, so that
* the control section can place three modulus changes.
Ven sen 0 {vdd}
Xen en sen vdd 0 sg13g2_buf_1
Vrst srst 0 pulse(0 {vdd} 10p 20p 20p 0.6n 1u 1)
Xrst rst srst vdd 0 sg13g2_buf_2
Vm0a m0a 0 pulse(0 0 0 20p 20p 1n 1u 1)
Vm0b m0s m0a pulse(0 0 0 20p 20p 1n 1u 1)
Vm1 m1s 0 pulse(0 0 0 20p 20p 1n 1u 1)
Xbm0 mod0 m0s vdd 0 sg13g2_buf_1
Xbm1 mod1 m1s vdd 0 sg13g2_buf_1

* BIAS
Xbias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd 0 bias
XMpg iref_pg iref_pg 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

.if (part == 1)

* CODES
* Bits come from the control section through 1k.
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

* RING CONTROLS
* The ring is held from 10 ps to 1.1 ns, so every run starts from the same held state, and
* injection is held off.
Vhold shold 0 pulse(0 {vdd} 10p 30p 30p 1.06n 1u 1)
Xhold hold shold vdd 0 sg13g2_buf_1
Vinjp sinjp 0 {vcc-0.4}
Vinjn sinjn 0 {vcc}
Rinjp sinjp inj_p 200
Rinjn sinjn inj_n 200

* OSCILLATOR
Vvcco vcco 0 {vcc}
Vvddo vddo 0 {vdd}
Xreplica vload itail_copy vswing iref_rep en vcco vddo 0 replica
Xdac itail0 itail1 itail2 itail_copy band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 iref_dac en vddo 0 tail_dac
Xring op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref_inj hold vcco vddo 0 ring_core

* RING LOADS
* The output gate taps stage 1 as in the IP, and its outputs see the wire to the buffer.
Xgate gate_p gate_n op1 on1 en iref_gate vcc vdd 0 out_gate
Xwgp gate_p 0 cparasitic c=20f
Xwgn gate_n 0 cparasitic c=20f
Xwop1 op1 0 cparasitic c=6f
Xwon1 on1 0 cparasitic c=6f
Xwop2 op2 0 cparasitic c=6f
Xwon2 on2 0 cparasitic c=6f

* CHAIN
XD1 d1_p d1_n op2 on2 rst iref_div1 en vccd vddd 0 cml_div2
XD2 d2_p d2_n d1_p d1_n rst iref_div2 en vccd vddd 0 cml_div2
XC2C cko d2_p d2_n iref_c2c en vccd vddd 0 cml2cmos
XCNT div tc cko mod0 mod1 rst vddd 0 tspc_counter

.else

* COUNTER STAND-IN
* Used only above the ring's reach. cml2cmos takes the levels and the 1.17k source impedance of a
* cml_div2 output stage. The modulus starts at 0 and steps up in the middle of the 2nd, 4th and 6th
* division periods, so the div edges come 5, 10, 16, 22, 29, 36, 44 and 52 clock edges after reset.
Vccb vccb 0 {vcc}
Vtp tp0 0 0.95
Vtpp tp tp0 pulse(0 0.4 {ts} {0.25/fc} {0.25/fc} {0.25/fc} {1/fc})
Vtn tn0 0 1.35
Vtnn tn tn0 pulse(0 -0.4 {ts} {0.25/fc} {0.25/fc} {0.25/fc} {1/fc})
XQT1 tcn tp et 0 npn13G2 Nx=1
XQT2 tcp tn et 0 npn13G2 Nx=1
Iet et 0 0.3m
Rtp vccb tcp 1.17k
Rtn vccb tcn 1.17k
XCTP tcp 0 cparasitic c=15f
XCTN tcn 0 cparasitic c=15f
XC2C cko tcp tcn iref_c2c en vccd vddd 0 cml2cmos
XCNT div tc cko mod0 mod1 rst vddd 0 tspc_counter
XMrep iref_rep iref_rep 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdac iref_dac iref_dac 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMinj iref_inj iref_inj 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMgate iref_gate iref_gate 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdiv1 iref_div1 iref_div1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdiv2 iref_div2 iref_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

.endif

* COUNTER LOADS
Xwdiv div 0 cparasitic c=10f
XLD divb div vdd 0 sg13g2_inv_1
XLT tcb tc vdd 0 sg13g2_inv_1

* BANDGAP CLAMP
* Without this clamp the operating point at ff (-40 C) goes to NaN in the bandgap core (xbias.xq1)
* and gmin and source stepping fail. As in the ring bench, each run's operating point is found with
* the bandgap's nodes held by .ic at the bias block's own operating point, found first with the
* ring, replica and DAC unpowered. With the clamp alone the tt operating point at band 22 and
* mod = 3 still failed in the same HBT, so the ring runs also put 1 TOhm from every node to ground.
* The bias block's own operating point is found without it, because at ff it fails with it.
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
let trel = 0
let fring = 0
let fcount = 0
let pnow = 0
let ok = 0
let tstop = 0
let tmax = 0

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
option method=trap

* SEARCH STATE
* Declared before the first analysis, so that every later plot can read and update them. Time
* steps stay at or below 20 ps, because longer steps stall the bandgap's HBT here. Edges are
* counted only after rst falls, because the DC start leaves div at either level.
let first_edge_count = -1
let latency_ps = 0
let band = 0
let fine = 0
let ndiv = 0
let fpass = 0
let ftop = 0
let ring_mhz = 0
let power_mw = 0
let flo = 0
let fhi = 0
let ftry = 0
let step = 0
let k = 0
let bhi = 63
let blo = 0
let fbot = 0
let ring_band = -1
let ring_3g2_mhz = 0
let band_3g2 = 0
let fine_3g2 = 0
let f_3g2 = 0
let fnow = 0
let expected = vector(8)
let expected[0] = 5
let expected[1] = 5
let expected[2] = 6
let expected[3] = 6
let expected[4] = 7
let expected[5] = 7
let expected[6] = 8
let expected[7] = 8
let clockexp = vector(5)
let clockexp[0] = 5
let clockexp[1] = 5
let clockexp[2] = 6
let clockexp[3] = 7
let clockexp[4] = 8
let nexp = 0

* FIRST EDGE AFTER RESET
* At band 0 and fine 0 the chain's latency is shorter than a ring period, so the last rising ring
* crossing before div is the one that raised it. mod = 3, so it must be the 32nd after release.
reset
option rshunt=1e12
foreach k 0 1 2 3 4 5
  alter vb$k dc = 0
end
foreach k 0 1 2 3 4 5 6 7 8 9 10
  alter vf$k dc = 0
end
alter @vm0a[pulse] = [ 0 $&vddv 0.2e-9 20e-12 20e-12 1e-6 2e-6 1 ]
alter @vm1[pulse] = [ 0 $&vddv 0.2e-9 20e-12 20e-12 1e-6 2e-6 1 ]
tran 1e-12 6e-9 0 20e-12
set run = $curplot
meas tran trel when v(hold)=$&half fall=1
meas tran ta when v(op2)=v(on2) rise=3 td=$&trel
meas tran tb when v(op2)=v(on2) rise=4 td=$&trel
let fring = 1/(tb - ta)
let fbot = fring
setplot const
destroy {$run}
let tstop = trel + 36/fring
let tmax = 1/(30*fring)
if tmax > 20e-12
  let tmax = 20e-12
end
tran 1e-12 $&tstop 0 $&tmax
set run = $curplot
let n = length(time)
let tt = time[1,n-1]
let hd = v(div) gt half
let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
let released = tt gt trel
let ndiv = floor(mean(rd*released)*length(rd) + 0.5)
if ndiv = 1
  meas tran tdiv when v(div)=$&half rise=1 td=$&trel
  let hc = (v(op2) - v(on2)) gt 0
  let rc = (hc[1,n-1] - hc[0,n-2]) gt 0.5
  let before = tt lt tdiv
  let first_edge_count = floor(mean(rc*released*before)*length(rc) + 0.5)
  print first_edge_count
  if first_edge_count > 0
    meas tran tedge when v(op2)=v(on2) rise=$&first_edge_count td=$&trel
    let latency_ps = (tdiv - tedge)*1e12
    print latency_ps
  end
else
  echo "first edge run: $&ndiv div edges after release, one expected"
end
setplot const
destroy {$run}

* RING TOP
let band = 63
let fine = 2047
reset
option rshunt=1e12
foreach k 0 1 2 3 4 5
  alter vb$k dc = $&vddv
end
foreach k 0 1 2 3 4 5 6 7 8 9 10
  alter vf$k dc = $&vddv
end
tran 1e-12 3.2e-9 0 5e-12
set run = $curplot
meas tran trel when v(hold)=$&half fall=1
meas tran ta when v(op2)=v(on2) rise=4 td=$&trel
meas tran tb when v(op2)=v(on2) rise=6 td=$&trel
let ftop = 2/(tb - ta)
setplot const
destroy {$run}

* 3.2 GHZ CODE
* The band is found at fine 1024 by false position between band 0 and the top, at most four short
* runs. The lowest band tried that reaches 3.22 GHz is kept, and the search ends once it lies within
* 1% of that or the band below falls short. The margin covers the short run's reading, which lies up
* to 0.3% above the ring's later periods.
let target = 3.22e9
let ua = 0
let fa = fbot
let ub = 63
let fb = ftop
let ucode = 63*(target - fbot)/(ftop - fbot)
let tries = 0
let done = 0
while (tries < 4) & (done = 0)
  let band = floor(ucode + 0.5)
  if band > ub - 1
    let band = ub - 1
  end
  if band < ua + 1
    let band = ua + 1
  end
  let fine = 1024
  reset
  option rshunt=1e12
  foreach k 0 1 2 3 4 5
    let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vb$k dc = $&bitv
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vf$k dc = $&bitv
  end
  tran 1e-12 3.8e-9 0 10e-12
  set run = $curplot
  meas tran trel when v(hold)=$&half fall=1
  meas tran ta when v(op2)=v(on2) rise=4 td=$&trel
  meas tran tb when v(op2)=v(on2) rise=6 td=$&trel
  let fnow = 2/(tb - ta)
  setplot const
  destroy {$run}
  echo "search for 3.2 GHz: band $&band, fine $&fine, $&fnow Hz"
  if fnow >= target
    if (f_3g2 = 0) | (fnow < f_3g2)
      let band_3g2 = band
      let fine_3g2 = fine
      let f_3g2 = fnow
    end
    let ub = band
    let fb = fnow
  else
    let ua = band
    let fa = fnow
  end
  if (f_3g2 > 0) & (f_3g2 < 1.01*target)
    let done = 1
  end
  if ub - ua < 2
    let done = 1
  end
  let ucode = ua + (target - fa)*(ub - ua)/(fb - fa)
  let tries = tries + 1
end
if f_3g2 = 0
  echo "no band at fine 1024 reaches 3.22 GHz, so the top code stands in for it"
  let band_3g2 = 63
  let fine_3g2 = 2047
  let f_3g2 = ftop
end

* COUNTER ON THE RING
* The chain runs first at the 3.2 GHz code with mod = 3, as the IP runs at N = 32, and must make
* exactly two div edges, 8 counter clock edges apart and 32 rising ring crossings apart. Power is
* read over that division period. It then runs at band 63 and fine 2047, the ring's top, and when
* the top fails, at bands between the two with fine 2047. There the modulus starts at 0 and steps up
* in the middle of the 2nd, 3rd and 4th division periods, so that each change waits for the
* terminal count, and a code passes when the run holds exactly five div edges with 5, 5, 6, 7 and 8
* counter clock edges before them and 20, 24, 28 and 32 rising ring crossings between them. The
* short run's frequency places the modulus changes and the time step.
let band = band_3g2
let fine = fine_3g2
let fring = f_3g2
let blo = band_3g2
let bhi = 63
let step = 0
while step < 5
  reset
  option rshunt=1e12
  foreach k 0 1 2 3 4 5
    let bitv = vddv*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vb$k dc = $&bitv
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let bitv = vddv*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vf$k dc = $&bitv
  end
  if step > 1
    let tstop = 1.3e-9 + 7/fbot
    let tmax = 1/(40*ftop)
    tran 1e-12 $&tstop 0 $&tmax
    set run = $curplot
    meas tran trel when v(hold)=$&half fall=1
    meas tran ta when v(op2)=v(on2) rise=4 td=$&trel
    meas tran tb when v(op2)=v(on2) rise=6 td=$&trel
    let fring = 2/(tb - ta)
    setplot const
    destroy {$run}
  end

  if step = 0
    alter @vm0a[pulse] = [ 0 $&vddv 0.2e-9 20e-12 20e-12 1e-6 2e-6 1 ]
    alter @vm1[pulse] = [ 0 $&vddv 0.2e-9 20e-12 20e-12 1e-6 2e-6 1 ]
    let nexp = 2
    let tstop = trel + 64/fring + 1.2e-9
  else
    let t1 = trel + 0.4e-9 + 30/fring
    let t2 = trel + 0.4e-9 + 52/fring
    let t3 = trel + 0.4e-9 + 78/fring
    let w1 = t2 - t1
    alter @vm0a[pulse] = [ 0 $&vddv $&t1 20e-12 20e-12 $&w1 1e-6 1 ]
    alter @vm0b[pulse] = [ 0 $&vddv $&t3 20e-12 20e-12 1e-6 2e-6 1 ]
    alter @vm1[pulse] = [ 0 $&vddv $&t2 20e-12 20e-12 1e-6 2e-6 1 ]
    let nexp = 5
    let tstop = trel + 128/fring + 1.2e-9
  end
  let tmax = 1/(30*fring)
  tran 1e-12 $&tstop 0 $&tmax
  set run = $curplot
  let n = length(time)
  let tt = time[1,n-1]
  let hd = v(div) gt half
  let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
  let released = tt gt trel
  let ndiv = floor(mean(rd*released)*length(rd) + 0.5)
  let ok = 0
  if ndiv = nexp
    let ok = 1
    let hk = v(cko) gt half
    let rk = (hk[1,n-1] - hk[0,n-2]) gt 0.5
    let hc = (v(op2) - v(on2)) gt 0
    let rc = (hc[1,n-1] - hc[0,n-2]) gt 0.5
    let tprev = trel
    let k = 0
    let span = 0
    while k < nexp
      let kk = k + 1
      meas tran tnext when v(div)=$&half rise=$&kk td=$&trel
      let inside = (tt ge tprev)*(tt lt tnext)
      let clocks = mean(rk*inside)*length(rk)
      let want = clockexp[k]
      if step = 0
        let want = 8
      end
      if abs(clocks - want) > 0.5
        let ok = 0
      end
      if k > 0
        let span = span + want
        let crossings = mean(rc*inside)*length(rc)
        if abs(crossings - 4*want) > 0.5
          let ok = 0
        end
      end
      echo "code $&band/$&fine, div edge $&kk: $&clocks counter clocks"
      if k = 0
        let tfirst = tnext
      end
      let tprev = tnext
      let k = k + 1
    end
    if ok = 1
      let fcount = span/(tprev - tfirst)
      meas tran iccd avg i(vccd) from=$&tfirst to=$&tprev
      meas tran iddd avg i(vddd) from=$&tfirst to=$&tprev
      let pnow = -(iccd*v(vccd)[0] + iddd*v(vddd)[0])*1e3
    end
  end
  setplot const
  destroy {$run}
  echo "code $&band/$&fine: ring $&fring Hz, $&ndiv div edges, pass $&ok"

  if step = 0
    if ok = 0
      echo "the counter fails on the ring at the 3.2 GHz code"
      break
    end
    let fpass = fcount
    let ring_3g2_mhz = 4*fcount/1e6
    let power_mw = pnow
    let band = 63
    let fine = 2047
    let fring = ftop
  else
    if ok = 1
      let fpass = fcount
      let ring_band = band
      let blo = band
    else
      let bhi = band
    end
    if (ok = 1) & (step = 1)
      break
    end
    if bhi - blo < 2
      break
    end
    let band = floor((blo + bhi)/2)
  end
  let step = step + 1
end
if fpass > 0
  let tspc_ring_mhz = fpass/1e6
  print band_3g2 fine_3g2 ring_3g2_mhz power_mw tspc_ring_mhz
  if ring_band >= 0
    print ring_band
  end
end

* COUNTER ABOVE THE RING
* The ring's top divided by four lies below the counter's own limit at every corner, so that part of
* the range is reached only on the stand-in clock. It is used only when the chain passes at the
* ring's top, by bisection from the ring's counter clock towards 4.5 GHz. A frequency passes when the run holds
* exactly eight div edges, the first at the 5th clock edge and the rest with the periods of the
* modulus sequence. The figure is the highest frequency that passed, on the ring or above it.
if (fpass > 0) & (ring_band = 63)
  alterparam part = 0
  let flo = fpass
  let fhi = 4.5e9
  let step = 0
  while step < 3
    let ftry = (flo + fhi)/2
    alterparam fc = $&ftry
    reset
    let mhi = vddv
    let t1 = 2.8e-9 + 6.5/ftry
    let t2 = 2.8e-9 + 18/ftry
    let t3 = 2.8e-9 + 31.5/ftry
    let w1 = t2 - t1
    let rstw = 1.5e-9
    alter @vrst[pulse] = [ 0 $&vddv 0.3e-9 20e-12 20e-12 $&rstw 1e-6 1 ]
    alter @vm0a[pulse] = [ 0 $&vddv $&t1 20e-12 20e-12 $&w1 1e-6 1 ]
    alter @vm0b[pulse] = [ 0 $&vddv $&t3 20e-12 20e-12 1e-6 2e-6 1 ]
    alter @vm1[pulse] = [ 0 $&vddv $&t2 20e-12 20e-12 1e-6 2e-6 1 ]
    let tstop = 2.8e-9 + 54/ftry + 0.5e-9
    let tmax = 1/(40*ftry)
    if tmax > 20e-12
      let tmax = 20e-12
    end
    tran 1p $&tstop 0 $&tmax
    set run = $curplot
    let n = length(time)
    let hd = v(div) gt half
    let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
    let released = time[1,n-1] gt 1.7e-9
    let ndiv = floor(mean(rd*released)*length(rd) + 0.5)
    let ok = 0
    if ndiv = 8
      let ok = 1
      meas tran tprev when v(div)=$&half rise=1 td=1.7n
      meas tran tfirst when v(cko)=$&half rise=1 td=1.7n
      if abs((tprev - tfirst)*ftry - 4.5) > 0.5
        let ok = 0
      end
      let k = 1
      while k < 8
        let kk = k + 1
        meas tran tnext when v(div)=$&half rise=$&kk td=1.7n
        if abs((tnext - tprev)*ftry - expected[k]) > 0.25
          let ok = 0
        end
        let tprev = tnext
        let k = k + 1
      end
    end
    setplot const
    destroy {$run}
    echo "stand-in clock $&ftry Hz: $&ndiv div edges, pass $&ok"
    if ok = 1
      let fpass = ftry
      let flo = ftry
    else
      let fhi = ftry
    end
    let step = step + 1
  end
end
if fpass > 0
  let tspc_fmax_mhz = fpass/1e6
  print tspc_fmax_mhz
end

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
