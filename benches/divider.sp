divider chain: cml_div2, cml_div2, cml2cmos and tspc_counter

.param part=1 fin=3.2g fc=1g apre=0 npre=3 hh=0 tp=0
.param tr1=0.3n tr2=1.8n ts=2.8n

* SUPPLIES
* The chain draws from its own supplies so that power is read on the chain alone.
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}
Vccb vccb 0 {vcc}
Vddb vddb 0 {vdd}

* CONTROLS
* rst, en and mod reach the blocks through kit buffers, as they would from the logic.
Vrst rsts 0 pwl(0 0 {tr1} 0 {tr1+20p} {vdd} {tr2} {vdd} {tr2+20p} 0)
Xbrst rst rsts vddb 0 sg13g2_buf_2
Ven ens 0 {vdd}
Xben en ens vddb 0 sg13g2_buf_1

.if (part == 1)

* RING STAND-IN
* A ring stage: 1.2 mA steered by pulse-driven bases into 290 ohm loads, loaded by the next
* ring stage's pair. The clock may run a few cycles (apre), stops while the ring is held (low,
* or high when hh is set), and restarts at ts with a rising edge. With tp set it also pauses
* for tp before and after its 32nd rising edge, so that the edge raising div is known exactly.
Vbp bp0 0 0.95
Vpp bp1 bp0 pulse(0 {apre} 0.2n {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} {npre})
Vhp bp2 bp1 pwl(0 0 {0.3n+npre/fin} 0 {0.3n+npre/fin+50p} {hh} {ts-0.5/fin} {hh} {ts-0.5/fin+50p} 0)
Vap bp3 bp2 pulse(0 0.4 {ts} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} 31)
Vaq bp4 bp3 pulse(0 0.4 {ts+31/fin+tp} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} 1)
Var bp bp4 pulse(0 0.4 {ts+32/fin+2*tp} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin})
Vbn bn0 0 1.35
Vpn bn1 bn0 pulse(0 {-apre} 0.2n {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} {npre})
Vhn bn2 bn1 pwl(0 0 {0.3n+npre/fin} 0 {0.3n+npre/fin+50p} {-hh} {ts-0.5/fin} {-hh} {ts-0.5/fin+50p} 0)
Van bn3 bn2 pulse(0 -0.4 {ts} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} 31)
Vao bn4 bn3 pulse(0 -0.4 {ts+31/fin+tp} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin} 1)
Vas bn bn4 pulse(0 -0.4 {ts+32/fin+2*tp} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin})
Rgp bp bpr 100
Rgn bn bnr 100
XQR1 ckn bpr er 0 npn13G2 Nx=4
XQR2 ckp bnr er 0 npn13G2 Nx=4
Ier er 0 1.2m
Rlp vccb ckp 290
Rln vccb ckn 290
XQL1 lcn ckp el 0 npn13G2 Nx=4
XQL2 lcp ckn el 0 npn13G2 Nx=4
Iel el 0 1.2m
Rl1 vccb lcn 290
Rl2 vccb lcp 290
XCWP ckp 0 cparasitic c=10f
XCWN ckn 0 cparasitic c=10f

* CHAIN
* The bias block's 50 uA references are drawn from the chain's own vcc. mod = 3.
Vm3 m3s 0 {vdd}
Xbm3 mod3 m3s vddb 0 sg13g2_buf_1
XD1 q1p q1n ckp ckn rst ir1 en vccd vddd 0 cml_div2
XD2 q2p q2n q1p q1n rst ir2 en vccd vddd 0 cml_div2
XC2C cko q2p q2n ir3 en vccd vddd 0 cml2cmos
XCNT div tc cko mod3 mod3 rst vddd 0 tspc_counter
Ir1 vccd ir1 50u
Ir2 vccd ir2 50u
Ir3 vccd ir3 50u
XLD divb div vddb 0 sg13g2_inv_1
XLT tcb tc vddb 0 sg13g2_inv_1

.else

* COUNTER TEST
* cml2cmos takes the levels and the 1.17k source impedance of a cml_div2 output stage. The
* modulus starts at 0 and steps up in the middle of the 2nd, 4th and 6th division periods, so
* the div edges come 5, 10, 16, 22, 29, 36, 44 and 52 clock edges after reset.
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
Vm0 m0s 0 pwl(0 0 {ts+6.5/fc} 0 {ts+6.5/fc+20p} {vdd} {ts+18/fc} {vdd} {ts+18/fc+20p} 0
+ {ts+31.5/fc} 0 {ts+31.5/fc+20p} {vdd})
Vm1 m1s 0 pwl(0 0 {ts+18/fc} 0 {ts+18/fc+20p} {vdd})
Xbm0 mod0 m0s vddb 0 sg13g2_buf_1
Xbm1 mod1 m1s vddb 0 sg13g2_buf_1
XTC cko tcp tcn ir4 en vccd vddd 0 cml2cmos
XTN div tc cko mod0 mod1 rst vddd 0 tspc_counter
Ir4 vccd ir4 50u
XLD divb div vddb 0 sg13g2_inv_1
XLT tcb tc vddb 0 sg13g2_inv_1

.endif

.control
set num_threads=1

* SEARCH STATE
* Declared before the first analysis, so that every later plot can read and update them. Time
* steps stay at or below 1/40 of a period and 20 ps, because steps of 40 ps stall the HBT model
* here. Edges are counted only after rst falls, because the DC start leaves div at either level.
let vh = 0.6
let hold = 0
let edge_count = 0
let first_edge_count = 0
let first_edge_count_ck_high = 0
let flo = 0
let fhi = 0
let fpass = 0
let ftry = 0
let step = 0
let ok = 0
let k = 0
let tstop = 0
let tmax = 0
let expected = vector(8)
let expected[0] = 5
let expected[1] = 5
let expected[2] = 6
let expected[3] = 6
let expected[4] = 7
let expected[5] = 7
let expected[6] = 8
let expected[7] = 8

* FIRST EDGE AFTER RESET
* The clock runs three cycles first so that reset meets a divider in an arbitrary state with the
* clock stopped, first held low and then held high. The run ends in the pause after the 32nd
* edge, so div must rise exactly once after release, and the last ring edge before it is the
* one that raised it.
alterparam part = 1
alterparam fin = 3.2e9
alterparam apre = 0.4
alterparam tp = 1n
alterparam tr1 = 1.5n
alterparam tr2 = 2.5n
alterparam ts = 3.5n
while hold < 2
  let hval = 0.4*hold
  alterparam hh = $&hval
  reset
  tran 1p 15.5n 0 7.8p
  let n = length(time)
  let tt = time[1,n-1]
  let vh = v(vddd)[0]/2
  let hd = v(div) gt vh
  let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
  let released = tt gt 2.4e-9
  let ndiv = mean(rd*released)*length(rd)
  let edge_count = -1
  if ndiv = 1
    meas tran tdiv when v(div)=$&vh rise=LAST
    let hc = (v(ckp) - v(ckn)) gt 0
    let rc = (hc[1,n-1] - hc[0,n-2]) gt 0.5
    let restarted = tt gt 3.4e-9
    let before = tt lt tdiv
    let edge_count = mean(rc*restarted*before)*length(rc)
  else
    echo "first edge run with the clock held at $&hold: $&ndiv div edges after release, one expected"
  end
  if hold = 0
    let first_edge_count = edge_count
  else
    let first_edge_count_ck_high = edge_count
  end
  let hold = hold + 1
end
print first_edge_count first_edge_count_ck_high

* CHAIN MAXIMUM FREQUENCY, LATENCY AND POWER
* Bisection on the ring frequency with mod = 3, from 3.2 GHz, which must pass, towards 12 GHz.
* A frequency passes when the run holds exactly two div edges, 32 input periods apart. The
* 3.2 GHz run also gives the latency of the first div edge and the power over one div period.
alterparam apre = 0
alterparam hh = 0
alterparam tp = 0
alterparam tr1 = 0.3n
alterparam tr2 = 1.8n
alterparam ts = 2.8n
let flo = 3.2e9
let fhi = 12e9
let fpass = 0
let step = 0
while step < 4
  if step = 0
    let ftry = flo
  else
    let ftry = (flo + fhi)/2
  end
  alterparam fin = $&ftry
  reset
  let tstop = 2.8e-9 + 68/ftry + 0.6e-9
  let tmax = 1/(40*ftry)
  tran 1p $&tstop 0 $&tmax
  let n = length(time)
  let vh = v(vddd)[0]/2
  let hd = v(div) gt vh
  let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
  let released = time[1,n-1] gt 1.7e-9
  let ndiv = mean(rd*released)*length(rd)
  let ok = 0
  if ndiv = 2
    meas tran tdiv1 when v(div)=$&vh rise=1 td=1.7n
    meas tran tdiv2 when v(div)=$&vh rise=2 td=1.7n
    if abs((tdiv2 - tdiv1)*ftry - 32) < 0.25
      let ok = 1
    end
  end
  if ok = 1
    let fpass = ftry
    let flo = ftry
  else
    if step = 0
      echo "chain fails at 3.2 GHz"
      break
    end
    let fhi = ftry
  end
  if step = 0
    if first_edge_count > 0
      meas tran tedge when v(ckp)=v(ckn) rise=$&first_edge_count td=1.7n
      let latency_ps = (tdiv1 - tedge)*1e12
      meas tran iccd avg i(Vccd) from=$&tdiv1 to=$&tdiv2
      meas tran iddd avg i(Vddd) from=$&tdiv1 to=$&tdiv2
      let power_mw = -(iccd*v(vccd)[0] + iddd*v(vddd)[0])*1e3
      print latency_ps power_mw
    end
  end
  let step = step + 1
end
if fpass > 0
  let chain_fmax_mhz = fpass/1e6
  print chain_fmax_mhz
end

* COUNTER MAXIMUM FREQUENCY
* Bisection on the counter clock between 0.5 and 4.5 GHz. A frequency passes when the run holds
* exactly eight div edges, the first at the 5th clock edge and the rest with the periods of the
* modulus sequence. The figure is the highest frequency that passed, and none is printed when
* every trial fails.
alterparam part = 0
alterparam tr1 = 0.3n
alterparam tr2 = 1.8n
alterparam ts = 2.8n
let flo = 0.5e9
let fhi = 4.5e9
let fpass = 0
let step = 0
while step < 4
  let ftry = (flo + fhi)/2
  alterparam fc = $&ftry
  reset
  let tstop = 2.8e-9 + 54/ftry + 0.5e-9
  let tmax = 1/(40*ftry)
  if tmax > 20e-12
    let tmax = 20e-12
  end
  tran 1p $&tstop 0 $&tmax
  let n = length(time)
  let vh = v(vddd)[0]/2
  let hd = v(div) gt vh
  let rd = (hd[1,n-1] - hd[0,n-2]) gt 0.5
  let released = time[1,n-1] gt 1.7e-9
  let ndiv = mean(rd*released)*length(rd)
  let ok = 0
  if ndiv = 8
    let ok = 1
    meas tran tprev when v(div)=$&vh rise=1 td=1.7n
    meas tran tfirst when v(cko)=$&vh rise=1 td=1.7n
    if abs((tprev - tfirst)*ftry - 4.5) > 0.5
      let ok = 0
    end
    let k = 1
    while k < 8
      let kk = k + 1
      meas tran tnext when v(div)=$&vh rise=$&kk td=1.7n
      if abs((tnext - tprev)*ftry - expected[k]) > 0.25
        let ok = 0
      end
      let tprev = tnext
      let k = k + 1
    end
  end
  if ok = 1
    let fpass = ftry
    let flo = ftry
  else
    let fhi = ftry
  end
  let step = step + 1
end
if fpass > 0
  let tspc_fmax_mhz = fpass/1e6
  print tspc_fmax_mhz
else
  echo "counter fails at every trial frequency"
end

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
.end
