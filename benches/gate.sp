gate bench: out_gate and cml_buf opened and closed at swept phases across period changes

* SCHEDULE
* The clock runs at 3.2 GHz, 2.0 GHz from t1, and 3.2 GHz again from t2. Both steps fall
* three quarters into a cycle, in the clock's low phase, so no high phase spans a step.
.param fa=3.2g fb=2.0g
.param t1={91.75/fa} t2={t1 + 70/fb} tstop=86n
.param p1={t1*fa} p2={p1 + (t2 - t1)*fb} p3={p2 + (tstop - t2)*fa}
* Each enable period is 4.3125 clock periods, so sixteen pulses put both enable edges at
* sixteen phases spread evenly over a period.
.param pena={4.3125/fa} penb={4.3125/fb}
.csparam fa={fa} fb={fb} t1={t1} t2={t2} tstop={tstop}
.param tda=6.5n tdb={t1 + 0.2n} tdc={t2 + 0.2n}

* SUPPLIES
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}
Vccs vccs 0 {vcc}
Vdds vdds 0 {vdd}

* RING STAGE COPY
* A continuous phase, so the period changes as a ring's does. The pair and its loads
* match a ring stage at 1.2 mA and 350 mV.
Vphase phase 0 pwl(0 0 {t1} {p1} {t2} {p2} {tstop} {p3})
Bdrive_p drive_p 0 v = {vcc} - 0.175 + 0.12*sin(2*pi*v(phase))
Bdrive_n drive_n 0 v = {vcc} - 0.175 - 0.12*sin(2*pi*v(phase))
Rdrive_p drive_p base_p 300
Rdrive_n drive_n base_n 300
XQs1 ck_n base_p ring_tail 0 npn13G2 Nx=2
XQs2 ck_p base_n ring_tail 0 npn13G2 Nx=2
Itail ring_tail 0 1.2m
Rload_p vccs ck_p 292
Rload_n vccs ck_n 292
Cring_p ck_p 0 25f
Cring_n ck_n 0 25f

* ENABLE
* Power window, then one pulse train for each clock segment.
Ven_w en_w 0 pulse(0 {vdd} 1.5n 20p 20p 4n 100n 1)
Ven_a en_a en_w pulse(0 {vdd} {tda} 20p 20p {pena/2} {pena} 16)
Ven_b en_b en_a pulse(0 {vdd} {tdb} 20p 20p {penb/2} {penb} 16)
Ven_c en_c en_b pulse(0 {vdd} {tdc} 20p 20p {pena/2} {pena} 16)
Xen en en_c vdds 0 sg13g2_buf_1

* DEVICES UNDER TEST
Igate vccd iref_gate 50u
Ibuf vccd iref_buf 50u
Xgate q_p q_n ck_p ck_n en iref_gate vccd vddd 0 out_gate
Xbuf clk_p clk_n q_p q_n iref_buf vccd 0 cml_buf
Cload_p clk_p 0 100f
Cload_n clk_n 0 100f

.control
set num_threads=1
option method=trap
tran 1p $&tstop 0 5p
let power = -(v(vccd)*i(vccd) + v(vddd)*i(vddd))
linearize v(clk_p) v(clk_n) v(ck_p) v(ck_n) v(en) power

* POWER OVER EIGHT OPEN CYCLES AT 3.2 GHZ
let first = floor(2.5e-9/1e-12)
let last = floor(5.0e-9/1e-12)
let power_mw = mean(power[first,last])*1e3

* PULSE SCAN
* A pulse is judged against the period in force when it rises. Every enable window must
* give one burst, and no pulse may start later than four periods after en falls.
let out = v(clk_p) - v(clk_n)
let clock = v(ck_p) - v(ck_n)
let high = v(clk_p)
let enable = v(en) - vecmax(v(en))/2
let count = length(out)
let i = floor(1e-9/1e-12)
let pulses = 0
let fast_pulses = 0
let bursts = 0
let windows = 0
let stray = 0
let delay_sum = 0
let min_pct = 1000
let min_swing = 10
let rise = -1
let last_rise = -1
let clock_rise = -1
let enable_fall = -1
let top = -10
let bottom = 10
let have_swing = 0
while i < count
  let period = 1/fa
  if time[i] >= t1
    if time[i] < t2
      let period = 1/fb
    end
  end
  if enable[i] > 0
    if enable[i-1] <= 0
      let windows = windows + 1
    end
  end
  if enable[i] <= 0
    if enable[i-1] > 0
      let enable_fall = time[i]
    end
  end
  if clock[i] > 0
    if clock[i-1] <= 0
      let clock_rise = time[i-1] + (time[i]-time[i-1])*(0-clock[i-1])/(clock[i]-clock[i-1])
    end
  end
  if out[i] > 0
    if out[i-1] <= 0
      if have_swing > 0
        let swing = top - bottom
        if swing < min_swing
          let min_swing = swing
        end
      end
      let rise = time[i-1] + (time[i]-time[i-1])*(0-out[i-1])/(out[i]-out[i-1])
      if rise - last_rise > 1.5*period
        let bursts = bursts + 1
      end
      if enable[i] <= 0
        if rise - enable_fall > 4*period
          let stray = stray + 1
        end
      end
      let last_rise = rise
      let top = high[i]
      let have_swing = 0
      if period < 1/fb
        let fast_pulses = fast_pulses + 1
        let delay_sum = delay_sum + rise - clock_rise
      end
    end
    if high[i] > top
      let top = high[i]
    end
  end
  if out[i] <= 0
    if out[i-1] > 0
      if rise > 0
        let fall = time[i-1] + (time[i]-time[i-1])*(0-out[i-1])/(out[i]-out[i-1])
        let judged = 1/fa
        if rise >= t1
          if rise < t2
            let judged = 1/fb
          end
        end
        let pct = 100*(fall - rise)/judged
        if pct < min_pct
          let min_pct = pct
        end
        let pulses = pulses + 1
        let bottom = high[i]
        let have_swing = 1
      end
    end
    if high[i] < bottom
      let bottom = high[i]
    end
  end
  let i = i + 1
end
if have_swing > 0
  let swing = top - bottom
  if swing < min_swing
    let min_swing = swing
  end
end

* FIGURES
echo "enable windows $&windows, output bursts $&bursts, stray pulses $&stray"
echo "complete output pulses $&pulses, of which $&fast_pulses at 3.2 GHz"
let working = 0
if fast_pulses > 0
  if bursts = windows
    if stray = 0
      let working = 1
    end
  end
end
if working > 0
  let min_pulse_pct = min_pct
  let swing_mv = min_swing*1e3
  let delay_ps = delay_sum/fast_pulses*1e12
  echo "min_pulse_pct = $&min_pulse_pct"
  echo "swing_mv = $&swing_mv"
  echo "delay_ps = $&delay_ps"
else
  echo "the gate missed an enable window or passed a pulse while closed, so no pulse, swing or delay figure"
end
echo "power_mw = $&power_mw"
.endc

.end
