p2d converter, decision offset, magnitude symmetry, transfer curve, latency and energy

.include ../circuits/p2d.sp

* A truncation-error tolerance of 1 with no step limit costs a fifth of the CPU time of a 5 ps step
* limit. Against runs with 5 ps and 2 ps limits it moves the sign by 2 ps and pin edges by up to 1 ps.
.options trtol=1 klu

* SUPPLIES
vconverter vdd_converter 0 {vdd}
vdrive vdd_drive 0 {vdd}
vlogic vdd_logic 0 {vdd}

* DIVIDED EDGES
* The counter runs at mod 3 (N = 32) on the 800 MHz clock that cml2cmos gives at 3.2 GHz, here a
* source through 300 Ohm, and div rises every 10 ns from its eighth clock edge after the reset falls. Conversion k uses the div edge near
* first + k x 10 ns.
.param first=10.5n
vck ck_source 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
rck ck_source ck4 300
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
xrst rst rst_source vdd_logic 0 sg13g2_buf_1
xcount div tc ck4 mod_high mod_high rst vdd_drive 0 tspc_counter
xw_div div 0 cparasitic c=10f

* REFERENCE EDGES
* d is the time in ps by which div should follow refd at the converter's pins. ref leads its
* conversion by d and by align_delay's insertion (about 420 ps at tt), and a first short run sets
* skew so that the insertion's corner spread and the drivers' own skew cancel.
.param skew=0
.func edge(k, d) {first + k*10n - d*1p - 420p - skew}
vref ref_source 0 pwl(
+ {edge(0, 25)} 0 {edge(0, 25) + 50p} {vdd} {edge(0, 25) + 5n} {vdd} {edge(0, 25) + 5.05n} 0
+ {edge(1, -5)} 0 {edge(1, -5) + 50p} {vdd} {edge(1, -5) + 5n} {vdd} {edge(1, -5) + 5.05n} 0
+ {edge(2, 19)} 0 {edge(2, 19) + 50p} {vdd} {edge(2, 19) + 5n} {vdd} {edge(2, 19) + 5.05n} 0
+ {edge(3, 13)} 0 {edge(3, 13) + 50p} {vdd} {edge(3, 13) + 5n} {vdd} {edge(3, 13) + 5.05n} 0
+ {edge(4, 9)} 0 {edge(4, 9) + 50p} {vdd} {edge(4, 9) + 5n} {vdd} {edge(4, 9) + 5.05n} 0
+ {edge(5, 5)} 0 {edge(5, 5) + 50p} {vdd} {edge(5, 5) + 5n} {vdd} {edge(5, 5) + 5.05n} 0
+ {edge(6, 4)} 0 {edge(6, 4) + 50p} {vdd} {edge(6, 4) + 5n} {vdd} {edge(6, 4) + 5.05n} 0
+ {edge(7, 3)} 0 {edge(7, 3) + 50p} {vdd} {edge(7, 3) + 5n} {vdd} {edge(7, 3) + 5.05n} 0
+ {edge(8, 2)} 0 {edge(8, 2) + 50p} {vdd} {edge(8, 2) + 5n} {vdd} {edge(8, 2) + 5.05n} 0
+ {edge(9, 1)} 0 {edge(9, 1) + 50p} {vdd} {edge(9, 1) + 5n} {vdd} {edge(9, 1) + 5.05n} 0
+ {edge(10, 0)} 0 {edge(10, 0) + 50p} {vdd} {edge(10, 0) + 5n} {vdd} {edge(10, 0) + 5.05n} 0
+ {edge(11, -1)} 0 {edge(11, -1) + 50p} {vdd} {edge(11, -1) + 5n} {vdd} {edge(11, -1) + 5.05n} 0
+ {edge(12, -2)} 0 {edge(12, -2) + 50p} {vdd} {edge(12, -2) + 5n} {vdd} {edge(12, -2) + 5.05n} 0
+ {edge(13, -3)} 0 {edge(13, -3) + 50p} {vdd} {edge(13, -3) + 5n} {vdd} {edge(13, -3) + 5.05n} 0
+ {edge(14, -4)} 0 {edge(14, -4) + 50p} {vdd} {edge(14, -4) + 5n} {vdd} {edge(14, -4) + 5.05n} 0
+ {edge(15, -5)} 0 {edge(15, -5) + 50p} {vdd} {edge(15, -5) + 5n} {vdd} {edge(15, -5) + 5.05n} 0
+ {edge(16, -9)} 0 {edge(16, -9) + 50p} {vdd} {edge(16, -9) + 5n} {vdd} {edge(16, -9) + 5.05n} 0
+ {edge(17, -13)} 0 {edge(17, -13) + 50p} {vdd} {edge(17, -13) + 5n} {vdd} {edge(17, -13) + 5.05n} 0
+ {edge(18, -19)} 0 {edge(18, -19) + 50p} {vdd} {edge(18, -19) + 5n} {vdd} {edge(18, -19) + 5.05n} 0
+ {edge(19, -5)} 0 {edge(19, -5) + 50p} {vdd} {edge(19, -5) + 5n} {vdd} {edge(19, -5) + 5.05n} 0
+ {edge(20, -4)} 0 {edge(20, -4) + 50p} {vdd} {edge(20, -4) + 5n} {vdd} {edge(20, -4) + 5.05n} 0
+ {edge(21, -3)} 0 {edge(21, -3) + 50p} {vdd} {edge(21, -3) + 5n} {vdd} {edge(21, -3) + 5.05n} 0
+ {edge(22, -2)} 0 {edge(22, -2) + 50p} {vdd} {edge(22, -2) + 5n} {vdd} {edge(22, -2) + 5.05n} 0
+ {edge(23, -1)} 0 {edge(23, -1) + 50p} {vdd} {edge(23, -1) + 5n} {vdd} {edge(23, -1) + 5.05n} 0
+ {edge(24, 0)} 0 {edge(24, 0) + 50p} {vdd} {edge(24, 0) + 5n} {vdd} {edge(24, 0) + 5.05n} 0
+ {edge(25, 1)} 0 {edge(25, 1) + 50p} {vdd} {edge(25, 1) + 5n} {vdd} {edge(25, 1) + 5.05n} 0
+ {edge(26, 2)} 0 {edge(26, 2) + 50p} {vdd} {edge(26, 2) + 5n} {vdd} {edge(26, 2) + 5.05n} 0
+ {edge(27, 3)} 0 {edge(27, 3) + 50p} {vdd} {edge(27, 3) + 5n} {vdd} {edge(27, 3) + 5.05n} 0
+ {edge(28, 4)} 0 {edge(28, 4) + 50p} {vdd} {edge(28, 4) + 5n} {vdd} {edge(28, 4) + 5.05n} 0
+ {edge(29, 5)} 0 {edge(29, 5) + 50p} {vdd} {edge(29, 5) + 5n} {vdd} {edge(29, 5) + 5.05n} 0
+ )
rref ref_source ref 300
xw_ref ref 0 cparasitic c=10f
xalign refd ref align_low align_low align_low align_low align_low align_low align_low align_low align_high
+ mod_high mod_high vdd_drive 0 align_delay
xw_refd refd 0 cparasitic c=10f

* CODES
* align 256 and mod 3, held by the logic
xalign_low align_low vdd_logic vdd_logic 0 sg13g2_inv_1
xalign_high align_high 0 vdd_logic 0 sg13g2_inv_1
xmod_high mod_high 0 vdd_logic 0 sg13g2_inv_1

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
* SKEW
* Conversions 0 and 1 only, measured on the second, where div should lead by 5 ps. first is the
* deck's parameter of that name.
let first = 10.5n
let count = 30
let skew_end = first + 11.1n
tran 10n $&skew_end
let half = v(vdd_converter)[0] / 2
let window_start = first + 9.5n
let window_end = first + 11.1n
let ref_start = first + 8.5n
meas tran ref_first when v(ref)=$&half rise=1 from=$&ref_start to=$&window_end
meas tran refd_first when v(refd)=$&half rise=1 from=$&window_start to=$&window_end
meas tran div_first when v(div)=$&half rise=1 from=$&window_start to=$&window_end
let shift = -5p - (div_first - refd_first)
let insertion = (refd_first - ref_first) * 1e12
echo "align_insertion_ps = $&insertion"
alterparam skew = $&shift
reset

* CONVERSIONS
* 0 and 1 set every latch both ways. 2 to 18 step d down from +19 to -19 ps, by 1 ps within 5 ps
* of zero and by 4 to 6 ps beyond, and 19 to 29 step it back up from -5 to +5 ps by 1 ps, so
* each sign flip is read after a decision of the other sign.
let run_end = first + count * 10n
tran 10n $&run_end
let half = v(vdd_converter)[0] / 2
let refd_at = vector(count)
let div_at = vector(count)
let delta = vector(count)
let clear = vector(count)
let sign_at = vector(count)
let mag_at = vector(count)
let code_at = vector(count)
let bubbles = 0
let k = 0
while k < count
  let window_start = first - 0.5n + k * 10n
  let window_end = window_start + 2n
  let reading = first + 4.5n + k * 10n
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

* PIN EDGES
* 10-90% rise of refd and div at the converter's pins, on conversion 10
let low = v(vdd_converter)[0] / 10
let high = v(vdd_converter)[0] * 9 / 10
let window_start = first + 99.5n
let window_end = first + 101.5n
meas tran refd_low when v(refd)=$&low rise=1 from=$&window_start to=$&window_end
meas tran refd_high when v(refd)=$&high rise=1 from=$&window_start to=$&window_end
meas tran div_low when v(div)=$&low rise=1 from=$&window_start to=$&window_end
meas tran div_high when v(div)=$&high rise=1 from=$&window_start to=$&window_end
let refd_rise_time = (refd_high - refd_low) * 1e12
let div_rise_time = (div_high - div_low) * 1e12
echo "refd_rise_ps = $&refd_rise_time"
echo "div_rise_ps = $&div_rise_time"

* LATENCY
* Conversion 1 has refd later and sign falling, conversion 2 has div later and sign rising.
let refd_late = refd_at[1]
let div_late = div_at[2]
let from_one = first + 9.5n
let from_two = first + 19.5n
let from_three = first + 29.5n
meas tran sign_fall when v(sign)=$&half fall=1 from=$&from_one to=$&from_two
meas tran sign_rise when v(sign)=$&half rise=1 from=$&from_two to=$&from_three
meas tran update_rise when v(update)=$&half rise=1 from=$&from_two to=$&from_three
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
meas tran dn_late_fall_case when v(xdut.xmux.dn_late)=$&half rise=1 from=$&from_one to=$&from_two
meas tran up_late_rise_case when v(xdut.xmux.up_late)=$&half rise=1 from=$&from_two to=$&from_three
let fall_margin = (dn_late_fall_case - sign_fall) * 1e12
let rise_margin = (up_late_rise_case - sign_rise) * 1e12
let select_margin = fall_margin
if rise_margin < fall_margin
  let select_margin = rise_margin
end
echo "select_margin_ps = $&select_margin"

* ENERGY
* Conversions 2 to 29, each with its 10 ns of standby
let power = -v(vdd_converter) * i(vconverter)
let sweep_start = first + 19.5n
let sweep_end = first + 299.5n
meas tran sweep_energy integ power from=$&sweep_start to=$&sweep_end
let energy = sweep_energy / 28 * 1e12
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
let window_start = first + 99.5n
let window_end = first + 101.5n
meas tran up_rise_zero when v(xdut.up)=$&half rise=1 from=$&window_start to=$&window_end
meas tran up_fall_zero when v(xdut.up)=$&half fall=1 from=$&window_start to=$&window_end
let pfd_width = (up_fall_zero - up_rise_zero) * 1e12
echo "pfd_output_ps = $&pfd_width"

* DECISION OFFSET
* Each flip lies midway between the two conversions around it, so it is known to half the step
* there, and it is read after a decision of the other sign. The offset is the flip further from
* zero, the mean of the two is printed beside it, and their difference is the hysteresis.
let down_flips = 0
let down_flip = 0
let down_step = 0
let k = 2
while k < 18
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
let k = 18
while k < 29
  if sign_at[k + 1] ne sign_at[k]
    let up_flips = up_flips + 1
    let up_flip = (delta[k] + delta[k + 1]) / 2
    let up_step = delta[k + 1] - delta[k]
  end
  let k = k + 1
end
let first_sign = sign_at[2]
let last_sign = sign_at[18]
echo "down_flips = $&down_flips"
echo "up_flips = $&up_flips"
if down_flips = 1 and up_flips = 1 and first_sign = 1 and last_sign = 0
  let offset = floor((down_flip + up_flip) * 50 + 0.5) / 100
  let offset_size = abs(down_flip)
  if abs(up_flip) > offset_size
    let offset_size = abs(up_flip)
  end
  let offset_size = floor(offset_size * 100 + 0.5) / 100
  let hysteresis = floor((up_flip - down_flip) * 100 + 0.5) / 100
  let resolution = down_step
  if up_step > resolution
    let resolution = up_step
  end
  let resolution = floor(resolution * 100 + 0.5) / 100
  echo "offset_mean_ps = $&offset"
  echo "down_flip_ps = $&down_flip"
  echo "up_flip_ps = $&up_flip"
  echo "offset_ps = $&offset_size"
  echo "offset_resolution_ps = $&resolution"
  echo "offset_hysteresis_ps = $&hysteresis"
else
  echo "offset_ps = failed"
  echo "offset_resolution_ps = failed"
  echo "offset_hysteresis_ps = failed"
end

* MAGNITUDE SYMMETRY
* Conversions 5 and 15, at d = +5 and -5 ps
let delta_p5 = delta[5]
let delta_m5 = delta[15]
let code_p5 = code_at[5]
let code_m5 = code_at[15]
let asymmetry = abs(mag_at[5] - mag_at[15])
echo "delta_at_p5_ps = $&delta_p5"
echo "delta_at_m5_ps = $&delta_m5"
echo "code_at_p5 = $&code_p5"
echo "code_at_m5 = $&code_m5"
let sign_p5 = sign_at[5]
let sign_m5 = sign_at[15]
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
  while k < 10
    if code_at[k] ge j
      let rise = (delta[k] + delta[k + 1]) / 2
    end
    let k = k + 1
  end
  let fall = -100
  let k = 18
  while k > 10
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
let code_m19 = code_at[18]
let code_m9 = code_at[16]
let code_m3 = code_at[13]
let code_p3 = code_at[7]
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
