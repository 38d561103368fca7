p2d converter, decision offset, magnitude symmetry, transfer curve, latency and energy

.include ../circuits/p2d.sp

* A truncation-error tolerance of 1 with no step limit costs a fifth of the CPU time of a 5 ps step
* limit. Against runs with 5 ps and 2 ps limits it moves the sign by 2 ps and pin edges by up to 1 ps.
.options trtol=1 klu

* SUPPLIES
vconverter vdd_converter 0 {vdd}
vdrive vdd_drive 0 {vdd}
vlogic vdd_logic 0 {vdd}

* INPUT EDGES
* Conversion k starts at 5 ns + k x 10 ns, and d is the time in ps by which div should follow refd
* at the converter's pins. A first short run sets skew so that the drivers' own skew cancels.
.param skew=0
.func edge(k, d) {5n + k*10n + d*1p + skew}
vref ref_source 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
vdiv div_source 0 pwl(
+ {edge(0, 25)} 0 {edge(0, 25) + 30p} {vdd} {edge(0, 25) + 5n} {vdd} {edge(0, 25) + 5.03n} 0
+ {edge(1, -5)} 0 {edge(1, -5) + 30p} {vdd} {edge(1, -5) + 5n} {vdd} {edge(1, -5) + 5.03n} 0
+ {edge(2, 19)} 0 {edge(2, 19) + 30p} {vdd} {edge(2, 19) + 5n} {vdd} {edge(2, 19) + 5.03n} 0
+ {edge(3, 13)} 0 {edge(3, 13) + 30p} {vdd} {edge(3, 13) + 5n} {vdd} {edge(3, 13) + 5.03n} 0
+ {edge(4, 9)} 0 {edge(4, 9) + 30p} {vdd} {edge(4, 9) + 5n} {vdd} {edge(4, 9) + 5.03n} 0
+ {edge(5, 5)} 0 {edge(5, 5) + 30p} {vdd} {edge(5, 5) + 5n} {vdd} {edge(5, 5) + 5.03n} 0
+ {edge(6, 3)} 0 {edge(6, 3) + 30p} {vdd} {edge(6, 3) + 5n} {vdd} {edge(6, 3) + 5.03n} 0
+ {edge(7, 2)} 0 {edge(7, 2) + 30p} {vdd} {edge(7, 2) + 5n} {vdd} {edge(7, 2) + 5.03n} 0
+ {edge(8, 1)} 0 {edge(8, 1) + 30p} {vdd} {edge(8, 1) + 5n} {vdd} {edge(8, 1) + 5.03n} 0
+ {edge(9, 0)} 0 {edge(9, 0) + 30p} {vdd} {edge(9, 0) + 5n} {vdd} {edge(9, 0) + 5.03n} 0
+ {edge(10, -1)} 0 {edge(10, -1) + 30p} {vdd} {edge(10, -1) + 5n} {vdd} {edge(10, -1) + 5.03n} 0
+ {edge(11, -2)} 0 {edge(11, -2) + 30p} {vdd} {edge(11, -2) + 5n} {vdd} {edge(11, -2) + 5.03n} 0
+ {edge(12, -3)} 0 {edge(12, -3) + 30p} {vdd} {edge(12, -3) + 5n} {vdd} {edge(12, -3) + 5.03n} 0
+ {edge(13, -5)} 0 {edge(13, -5) + 30p} {vdd} {edge(13, -5) + 5n} {vdd} {edge(13, -5) + 5.03n} 0
+ {edge(14, -9)} 0 {edge(14, -9) + 30p} {vdd} {edge(14, -9) + 5n} {vdd} {edge(14, -9) + 5.03n} 0
+ {edge(15, -13)} 0 {edge(15, -13) + 30p} {vdd} {edge(15, -13) + 5n} {vdd} {edge(15, -13) + 5.03n} 0
+ {edge(16, -19)} 0 {edge(16, -19) + 30p} {vdd} {edge(16, -19) + 5n} {vdd} {edge(16, -19) + 5.03n} 0
+ {edge(17, -3)} 0 {edge(17, -3) + 30p} {vdd} {edge(17, -3) + 5n} {vdd} {edge(17, -3) + 5.03n} 0
+ {edge(18, -2)} 0 {edge(18, -2) + 30p} {vdd} {edge(18, -2) + 5n} {vdd} {edge(18, -2) + 5.03n} 0
+ {edge(19, -1)} 0 {edge(19, -1) + 30p} {vdd} {edge(19, -1) + 5n} {vdd} {edge(19, -1) + 5.03n} 0
+ {edge(20, 0)} 0 {edge(20, 0) + 30p} {vdd} {edge(20, 0) + 5n} {vdd} {edge(20, 0) + 5.03n} 0
+ {edge(21, 1)} 0 {edge(21, 1) + 30p} {vdd} {edge(21, 1) + 5n} {vdd} {edge(21, 1) + 5.03n} 0
+ {edge(22, 2)} 0 {edge(22, 2) + 30p} {vdd} {edge(22, 2) + 5n} {vdd} {edge(22, 2) + 5.03n} 0
+ {edge(23, 3)} 0 {edge(23, 3) + 30p} {vdd} {edge(23, 3) + 5n} {vdd} {edge(23, 3) + 5.03n} 0
+ )
rref ref_source ref_in 300
rdiv div_source div_in 300

* REFD DRIVER
* align_delay's last two stages and the wire to the converter
xref_pre_n ref_mid ref_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xref_pre_p ref_mid ref_in vdd_drive vdd_drive sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xref_out_n refd ref_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xref_out_p refd ref_mid vdd_drive vdd_drive sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u m=1
xw_refd refd 0 cparasitic c=10f

* DIV DRIVER
* The counter's last flop stage (its pull-down is a stack of two), its output inverter, its own
* 10 fF and the wire to the converter
xdiv_pre_p div_mid div_in vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
xdiv_pre_n1 div_mid div_in div_stack 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
xdiv_pre_n2 div_stack div_in 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
xdiv_out_n div div_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
xdiv_out_p div div_mid vdd_drive vdd_drive sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08u ps=5.08u m=1
xc_div div 0 cparasitic c=10f
xw_div div 0 cparasitic c=10f

* CONVERTER
xdut sign mag0 mag1 mag2 mag3 mag4 mag5 update refd div vdd_converter 0 p2d

* LOGIC INPUTS
xsign sign_logic sign vdd_logic 0 sg13g2_inv_1
xmag0 mag0_logic mag0 vdd_logic 0 sg13g2_inv_1
xmag1 mag1_logic mag1 vdd_logic 0 sg13g2_inv_1
xmag2 mag2_logic mag2 vdd_logic 0 sg13g2_inv_1
xmag3 mag3_logic mag3 vdd_logic 0 sg13g2_inv_1
xmag4 mag4_logic mag4 vdd_logic 0 sg13g2_inv_1
xmag5 mag5_logic mag5 vdd_logic 0 sg13g2_inv_1
xupdate update_logic update vdd_logic 0 sg13g2_inv_1

* START-UP
* The PFD starts from its reset state. Both of its latches otherwise sit balanced at the operating
* point, which in some mismatch samples Newton cannot solve.
.ic v(xdut.up)=0 v(xdut.dn)=0

.control
* DRIVER SKEW
* Conversions 0 and 1 only, measured on the second, where div should lead by 5 ps. The skew
* there holds within 0.1 ps from -13 to +5 ps in a run with 2 ps steps.
tran 10n 15.6n
let half = v(vdd_converter)[0] / 2
meas tran refd_first when v(refd)=$&half rise=1 from=14.5n to=15.6n
meas tran div_first when v(div)=$&half rise=1 from=14.5n to=15.6n
let shift = -5p - (div_first - refd_first)
let driver_skew = (div_first - refd_first + 5p) * 1e12
echo "driver_skew_ps = $&driver_skew"
alterparam skew = $&shift
reset

* CONVERSIONS
* 0 and 1 set every latch both ways. 2 to 16 step d down from +19 to -19 ps, by 1 ps within 3 ps
* of zero and by 2 to 6 ps beyond, and 17 to 23 step it back up from -3 to +3 ps by 1 ps.
tran 10n 245n
let half = v(vdd_converter)[0] / 2
let count = 24
let refd_at = vector(24)
let div_at = vector(24)
let delta = vector(24)
let clear = vector(24)
let sign_at = vector(24)
let mag_at = vector(24)
let code_at = vector(24)
let bubbles = 0
let k = 0
while k < count
  let window_start = 4.5n + k * 10n
  let window_end = window_start + 2n
  let reading = 10n + k * 10n
  meas tran refd_rise when v(refd)=$&half rise=1 from=$&window_start to=$&window_end
  meas tran div_rise when v(div)=$&half rise=1 from=$&window_start to=$&window_end
  meas tran up_fall when v(xdut.up)=$&half fall=1 from=$&window_start to=$&window_end
  meas tran dn_fall when v(xdut.dn)=$&half fall=1 from=$&window_start to=$&window_end
  meas tran sign_read find v(sign) at=$&reading
  meas tran bit0 find v(mag0) at=$&reading
  meas tran bit1 find v(mag1) at=$&reading
  meas tran bit2 find v(mag2) at=$&reading
  meas tran bit3 find v(mag3) at=$&reading
  meas tran bit4 find v(mag4) at=$&reading
  meas tran bit5 find v(mag5) at=$&reading
  let refd_at[k] = refd_rise
  let div_at[k] = div_rise
  let delta[k] = (div_rise - refd_rise) * 1e12
  let clear[k] = (up_fall - dn_fall) * 1e12
  let sign_at[k] = sign_read gt half
  let b0 = bit0 gt half
  let b1 = bit1 gt half
  let b2 = bit2 gt half
  let b3 = bit3 gt half
  let b4 = bit4 gt half
  let b5 = bit5 gt half
  let mag_at[k] = b0 + b1 + b2 + b3 + b4 + b5
  let code_at[k] = (2 * sign_at[k] - 1) * mag_at[k]
  let ordered = b0 ge b1 and b1 ge b2 and b2 ge b3 and b3 ge b4 and b4 ge b5
  if ordered = 0
    let bubbles = bubbles + 1
  end
  let k = k + 1
end
echo "mag_bubbles = $&bubbles"

* LATENCY
* Conversion 1 has refd later and sign falling, conversion 2 has div later and sign rising.
let refd_late = refd_at[1]
let div_late = div_at[2]
meas tran sign_fall when v(sign)=$&half fall=1 from=14.5n to=24.5n
meas tran sign_rise when v(sign)=$&half rise=1 from=24.5n to=34.5n
meas tran update_rise when v(update)=$&half rise=1 from=24.5n to=34.5n
let fall_latency = (sign_fall - refd_late) * 1e12
let rise_latency = (sign_rise - div_late) * 1e12
let latency = fall_latency
if rise_latency > fall_latency
  let latency = rise_latency
end
let update_latency = (update_rise - div_late) * 1e12
echo "latency_ps = $&latency"
echo "update_latency_ps = $&update_latency"

* SELECT MARGIN
* A new sign must reach the mux before the earlier delayed edge does, or the magnitude reads 0.
meas tran dn_late_fall_case when v(xdut.xmux.dn_late)=$&half rise=1 from=14.5n to=24.5n
meas tran up_late_rise_case when v(xdut.xmux.up_late)=$&half rise=1 from=24.5n to=34.5n
let fall_margin = (dn_late_fall_case - sign_fall) * 1e12
let rise_margin = (up_late_rise_case - sign_rise) * 1e12
let select_margin = fall_margin
if rise_margin < fall_margin
  let select_margin = rise_margin
end
echo "select_margin_ps = $&select_margin"

* ENERGY
* Conversions 2 to 23, each with its 10 ns of standby
let power = -v(vdd_converter) * i(vconverter)
meas tran sweep_energy integ power from=24.5n to=244.5n
let energy = sweep_energy / 22 * 1e12
echo "energy_pj = $&energy"

* PFD CLEAR
* The pdc's arbiter flips if one of up and dn falls first while the other is still high.
let clear_skew = 0
let k = 2
while k < count
  let size = abs(clear[k])
  if size > clear_skew
    let clear_skew = size
  end
  let k = k + 1
end
echo "pfd_clear_skew_ps = $&clear_skew"
meas tran up_rise_zero when v(xdut.up)=$&half rise=1 from=94.5n to=96.5n
meas tran up_fall_zero when v(xdut.up)=$&half fall=1 from=94.5n to=96.5n
let pfd_width = (up_fall_zero - up_rise_zero) * 1e12
echo "pfd_output_ps = $&pfd_width"

* DECISION OFFSET
* Each flip lies midway between the two conversions around it, so it is known to half the step
* there. The offset is the mean of the flips on the way down and up, and their difference is the
* hysteresis.
let down_flips = 0
let down_flip = 0
let down_step = 0
let k = 2
while k < 16
  if sign_at[k + 1] ne sign_at[k]
    let down_flips = down_flips + 1
    let down_flip = (delta[k] + delta[k + 1]) / 2
    let down_step = delta[k] - delta[k + 1]
  end
  let k = k + 1
end
let up_flips = 0
let up_flip = 0
let up_step = 0
let k = 16
while k < 23
  if sign_at[k + 1] ne sign_at[k]
    let up_flips = up_flips + 1
    let up_flip = (delta[k] + delta[k + 1]) / 2
    let up_step = delta[k + 1] - delta[k]
  end
  let k = k + 1
end
let first_sign = sign_at[2]
let last_sign = sign_at[16]
echo "down_flips = $&down_flips"
echo "up_flips = $&up_flips"
if down_flips = 1 and up_flips = 1 and first_sign = 1 and last_sign = 0
  let offset = floor((down_flip + up_flip) * 50 + 0.5) / 100
  let offset_size = abs(offset)
  let hysteresis = floor((up_flip - down_flip) * 100 + 0.5) / 100
  let resolution = down_step
  if up_step > resolution
    let resolution = up_step
  end
  let resolution = floor(resolution * 100 + 0.5) / 100
  echo "offset_signed_ps = $&offset"
  echo "offset_ps = $&offset_size"
  echo "offset_resolution_ps = $&resolution"
  echo "offset_hysteresis_ps = $&hysteresis"
else
  echo "offset_ps = failed"
  echo "offset_resolution_ps = failed"
  echo "offset_hysteresis_ps = failed"
end

* MAGNITUDE SYMMETRY
* Conversions 5 and 13, at d = +5 and -5 ps
let delta_p5 = delta[5]
let delta_m5 = delta[13]
let code_p5 = code_at[5]
let code_m5 = code_at[13]
let asymmetry = abs(mag_at[5] - mag_at[13])
echo "delta_at_p5_ps = $&delta_p5"
echo "delta_at_m5_ps = $&delta_m5"
echo "code_at_p5 = $&code_p5"
echo "code_at_m5 = $&code_m5"
let sign_p5 = sign_at[5]
let sign_m5 = sign_at[13]
if sign_p5 = 1 and sign_m5 = 0
  echo "mag_asymmetry_stages = $&asymmetry"
else
  echo "mag_asymmetry_stages = failed"
end

* TRANSFER CURVE
* Magnitude j is first reached midway between two conversions, on each side of zero. A threshold
* beyond 19 ps is not printed, and the step is the mean over those that are.
let span = 0
let gaps = 0
let j = 1
while j < 7
  let rise = 100
  let k = 2
  while k < 9
    if code_at[k] ge j
      let rise = (delta[k] + delta[k + 1]) / 2
    end
    let k = k + 1
  end
  let fall = -100
  let k = 16
  while k > 9
    if code_at[k] le -j
      let fall = (delta[k] + delta[k - 1]) / 2
    end
    let k = k - 1
  end
  if rise < 100
    echo "threshold_ps_p$&j = $&rise"
    if j > 1
      let span = span + rise - last_rise
      let gaps = gaps + 1
    end
    let last_rise = rise
  end
  if fall > -100
    echo "threshold_ps_m$&j = $&fall"
    if j > 1
      let span = span + last_fall - fall
      let gaps = gaps + 1
    end
    let last_fall = fall
  end
  let j = j + 1
end
if gaps > 1
  let lsb = span / gaps
  echo "lsb_ps = $&lsb"
else
  echo "lsb_ps = failed"
end
let code_m19 = code_at[16]
let code_m9 = code_at[14]
let code_m3 = code_at[12]
let code_p3 = code_at[6]
let code_p9 = code_at[4]
let code_p19 = code_at[2]
echo "code_at_m19 = $&code_m19"
echo "code_at_m9 = $&code_m9"
echo "code_at_m3 = $&code_m3"
echo "code_at_p3 = $&code_p3"
echo "code_at_p9 = $&code_p9"
echo "code_at_p19 = $&code_p19"

* CPU
shell python3 $ROOT/pemtick/cpu.py --deck
.endc
