p2d converter, decision offset, transfer curve, latency and energy

.include ../circuits/p2d.sp

* SUPPLIES
vconverter vdd_converter 0 {vdd}
vlogic vdd_logic 0 {vdd}

* INPUT EDGES
* Conversion k starts at 5 ns + k x 10 ns. The divided edge is moved against the reference by
* +30, -30 and +30 ps to set every latch, then ramps from -30 to +30 ps in 1 ps steps, then from
* +2 down to -2 ps and back up to +2 ps in 0.25 ps steps. Both inputs get the same 30 ps ramp and
* source resistance.
vref ref_source 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
vdiv div_source 0 pwl(
+ 5.03000n 0 5.06000n {vdd} 10.03000n {vdd} 10.06000n 0
+ 14.97000n 0 15.00000n {vdd} 19.97000n {vdd} 20.00000n 0
+ 25.03000n 0 25.06000n {vdd} 30.03000n {vdd} 30.06000n 0
+ 34.97000n 0 35.00000n {vdd} 39.97000n {vdd} 40.00000n 0
+ 44.97100n 0 45.00100n {vdd} 49.97100n {vdd} 50.00100n 0
+ 54.97200n 0 55.00200n {vdd} 59.97200n {vdd} 60.00200n 0
+ 64.97300n 0 65.00300n {vdd} 69.97300n {vdd} 70.00300n 0
+ 74.97400n 0 75.00400n {vdd} 79.97400n {vdd} 80.00400n 0
+ 84.97500n 0 85.00500n {vdd} 89.97500n {vdd} 90.00500n 0
+ 94.97600n 0 95.00600n {vdd} 99.97600n {vdd} 100.00600n 0
+ 104.97700n 0 105.00700n {vdd} 109.97700n {vdd} 110.00700n 0
+ 114.97800n 0 115.00800n {vdd} 119.97800n {vdd} 120.00800n 0
+ 124.97900n 0 125.00900n {vdd} 129.97900n {vdd} 130.00900n 0
+ 134.98000n 0 135.01000n {vdd} 139.98000n {vdd} 140.01000n 0
+ 144.98100n 0 145.01100n {vdd} 149.98100n {vdd} 150.01100n 0
+ 154.98200n 0 155.01200n {vdd} 159.98200n {vdd} 160.01200n 0
+ 164.98300n 0 165.01300n {vdd} 169.98300n {vdd} 170.01300n 0
+ 174.98400n 0 175.01400n {vdd} 179.98400n {vdd} 180.01400n 0
+ 184.98500n 0 185.01500n {vdd} 189.98500n {vdd} 190.01500n 0
+ 194.98600n 0 195.01600n {vdd} 199.98600n {vdd} 200.01600n 0
+ 204.98700n 0 205.01700n {vdd} 209.98700n {vdd} 210.01700n 0
+ 214.98800n 0 215.01800n {vdd} 219.98800n {vdd} 220.01800n 0
+ 224.98900n 0 225.01900n {vdd} 229.98900n {vdd} 230.01900n 0
+ 234.99000n 0 235.02000n {vdd} 239.99000n {vdd} 240.02000n 0
+ 244.99100n 0 245.02100n {vdd} 249.99100n {vdd} 250.02100n 0
+ 254.99200n 0 255.02200n {vdd} 259.99200n {vdd} 260.02200n 0
+ 264.99300n 0 265.02300n {vdd} 269.99300n {vdd} 270.02300n 0
+ 274.99400n 0 275.02400n {vdd} 279.99400n {vdd} 280.02400n 0
+ 284.99500n 0 285.02500n {vdd} 289.99500n {vdd} 290.02500n 0
+ 294.99600n 0 295.02600n {vdd} 299.99600n {vdd} 300.02600n 0
+ 304.99700n 0 305.02700n {vdd} 309.99700n {vdd} 310.02700n 0
+ 314.99800n 0 315.02800n {vdd} 319.99800n {vdd} 320.02800n 0
+ 324.99900n 0 325.02900n {vdd} 329.99900n {vdd} 330.02900n 0
+ 335.00000n 0 335.03000n {vdd} 340.00000n {vdd} 340.03000n 0
+ 345.00100n 0 345.03100n {vdd} 350.00100n {vdd} 350.03100n 0
+ 355.00200n 0 355.03200n {vdd} 360.00200n {vdd} 360.03200n 0
+ 365.00300n 0 365.03300n {vdd} 370.00300n {vdd} 370.03300n 0
+ 375.00400n 0 375.03400n {vdd} 380.00400n {vdd} 380.03400n 0
+ 385.00500n 0 385.03500n {vdd} 390.00500n {vdd} 390.03500n 0
+ 395.00600n 0 395.03600n {vdd} 400.00600n {vdd} 400.03600n 0
+ 405.00700n 0 405.03700n {vdd} 410.00700n {vdd} 410.03700n 0
+ 415.00800n 0 415.03800n {vdd} 420.00800n {vdd} 420.03800n 0
+ 425.00900n 0 425.03900n {vdd} 430.00900n {vdd} 430.03900n 0
+ 435.01000n 0 435.04000n {vdd} 440.01000n {vdd} 440.04000n 0
+ 445.01100n 0 445.04100n {vdd} 450.01100n {vdd} 450.04100n 0
+ 455.01200n 0 455.04200n {vdd} 460.01200n {vdd} 460.04200n 0
+ 465.01300n 0 465.04300n {vdd} 470.01300n {vdd} 470.04300n 0
+ 475.01400n 0 475.04400n {vdd} 480.01400n {vdd} 480.04400n 0
+ 485.01500n 0 485.04500n {vdd} 490.01500n {vdd} 490.04500n 0
+ 495.01600n 0 495.04600n {vdd} 500.01600n {vdd} 500.04600n 0
+ 505.01700n 0 505.04700n {vdd} 510.01700n {vdd} 510.04700n 0
+ 515.01800n 0 515.04800n {vdd} 520.01800n {vdd} 520.04800n 0
+ 525.01900n 0 525.04900n {vdd} 530.01900n {vdd} 530.04900n 0
+ 535.02000n 0 535.05000n {vdd} 540.02000n {vdd} 540.05000n 0
+ 545.02100n 0 545.05100n {vdd} 550.02100n {vdd} 550.05100n 0
+ 555.02200n 0 555.05200n {vdd} 560.02200n {vdd} 560.05200n 0
+ 565.02300n 0 565.05300n {vdd} 570.02300n {vdd} 570.05300n 0
+ 575.02400n 0 575.05400n {vdd} 580.02400n {vdd} 580.05400n 0
+ 585.02500n 0 585.05500n {vdd} 590.02500n {vdd} 590.05500n 0
+ 595.02600n 0 595.05600n {vdd} 600.02600n {vdd} 600.05600n 0
+ 605.02700n 0 605.05700n {vdd} 610.02700n {vdd} 610.05700n 0
+ 615.02800n 0 615.05800n {vdd} 620.02800n {vdd} 620.05800n 0
+ 625.02900n 0 625.05900n {vdd} 630.02900n {vdd} 630.05900n 0
+ 635.03000n 0 635.06000n {vdd} 640.03000n {vdd} 640.06000n 0
+ 645.00200n 0 645.03200n {vdd} 650.00200n {vdd} 650.03200n 0
+ 655.00175n 0 655.03175n {vdd} 660.00175n {vdd} 660.03175n 0
+ 665.00150n 0 665.03150n {vdd} 670.00150n {vdd} 670.03150n 0
+ 675.00125n 0 675.03125n {vdd} 680.00125n {vdd} 680.03125n 0
+ 685.00100n 0 685.03100n {vdd} 690.00100n {vdd} 690.03100n 0
+ 695.00075n 0 695.03075n {vdd} 700.00075n {vdd} 700.03075n 0
+ 705.00050n 0 705.03050n {vdd} 710.00050n {vdd} 710.03050n 0
+ 715.00025n 0 715.03025n {vdd} 720.00025n {vdd} 720.03025n 0
+ 725.00000n 0 725.03000n {vdd} 730.00000n {vdd} 730.03000n 0
+ 734.99975n 0 735.02975n {vdd} 739.99975n {vdd} 740.02975n 0
+ 744.99950n 0 745.02950n {vdd} 749.99950n {vdd} 750.02950n 0
+ 754.99925n 0 755.02925n {vdd} 759.99925n {vdd} 760.02925n 0
+ 764.99900n 0 765.02900n {vdd} 769.99900n {vdd} 770.02900n 0
+ 774.99875n 0 775.02875n {vdd} 779.99875n {vdd} 780.02875n 0
+ 784.99850n 0 785.02850n {vdd} 789.99850n {vdd} 790.02850n 0
+ 794.99825n 0 795.02825n {vdd} 799.99825n {vdd} 800.02825n 0
+ 804.99800n 0 805.02800n {vdd} 809.99800n {vdd} 810.02800n 0
+ 814.99800n 0 815.02800n {vdd} 819.99800n {vdd} 820.02800n 0
+ 824.99825n 0 825.02825n {vdd} 829.99825n {vdd} 830.02825n 0
+ 834.99850n 0 835.02850n {vdd} 839.99850n {vdd} 840.02850n 0
+ 844.99875n 0 845.02875n {vdd} 849.99875n {vdd} 850.02875n 0
+ 854.99900n 0 855.02900n {vdd} 859.99900n {vdd} 860.02900n 0
+ 864.99925n 0 865.02925n {vdd} 869.99925n {vdd} 870.02925n 0
+ 874.99950n 0 875.02950n {vdd} 879.99950n {vdd} 880.02950n 0
+ 884.99975n 0 885.02975n {vdd} 889.99975n {vdd} 890.02975n 0
+ 895.00000n 0 895.03000n {vdd} 900.00000n {vdd} 900.03000n 0
+ 905.00025n 0 905.03025n {vdd} 910.00025n {vdd} 910.03025n 0
+ 915.00050n 0 915.03050n {vdd} 920.00050n {vdd} 920.03050n 0
+ 925.00075n 0 925.03075n {vdd} 930.00075n {vdd} 930.03075n 0
+ 935.00100n 0 935.03100n {vdd} 940.00100n {vdd} 940.03100n 0
+ 945.00125n 0 945.03125n {vdd} 950.00125n {vdd} 950.03125n 0
+ 955.00150n 0 955.03150n {vdd} 960.00150n {vdd} 960.03150n 0
+ 965.00175n 0 965.03175n {vdd} 970.00175n {vdd} 970.03175n 0
+ 975.00200n 0 975.03200n {vdd} 980.00200n {vdd} 980.03200n 0
+ )
rref ref_source refd 300
rdiv div_source div 300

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
tran 10n 985n 0 20p

* ENERGY
* Conversions 3 to 97, each with its 10 ns of standby.
let power = -v(vdd_converter) * i(vconverter)
meas tran sweep_energy integ power from=35n to=985n
let energy = sweep_energy / 95 * 1e12
echo "energy_pj = $&energy"

* LATENCY
* Conversion 2 has div later and sign rising, conversion 3 has refd later and sign falling. A PFD
* edge left over from power-up can make conversion 0 decide the other way, so conversion 1 may
* not move the sign.
let half = v(vdd_converter)[0] / 2
meas tran refd_late when v(refd)=$&half rise=1 from=35n to=45n
meas tran sign_fall when v(sign)=$&half fall=1 from=35n to=45n
meas tran div_late when v(div)=$&half rise=1 from=25n to=35n
meas tran sign_rise when v(sign)=$&half rise=1 from=25n to=35n
meas tran update_rise when v(update)=$&half rise=1 from=25n to=35n
let fall_latency = (sign_fall - refd_late) * 1e12
let rise_latency = (sign_rise - div_late) * 1e12
let latency = fall_latency
if rise_latency > fall_latency
  let latency = rise_latency
end
let update_latency = (update_rise - div_late) * 1e12
echo "latency_ps = $&latency"
echo "update_latency_ps = $&update_latency"

* CODES READ ON THE FALLING REFERENCE EDGE
* Sample k + 1 of the 10 ns grid is 5 ns after the reference edge of conversion k.
set level = $&half
linearize v(sign) v(mag0) v(mag1) v(mag2) v(mag3) v(mag4) v(mag5)
let sign = v(sign) gt $level
let bit0 = v(mag0) gt $level
let bit1 = v(mag1) gt $level
let bit2 = v(mag2) gt $level
let bit3 = v(mag3) gt $level
let bit4 = v(mag4) gt $level
let bit5 = v(mag5) gt $level
let mag = bit0 + bit1 + bit2 + bit3 + bit4 + bit5
let code = (2 * sign - 1) * mag

* THERMOMETER CHECK
let bubbles = 0
let k = 3
while k < 98
  let i = k + 1
  let ordered = bit0[i] ge bit1[i] and bit1[i] ge bit2[i] and bit2[i] ge bit3[i] and bit3[i] ge bit4[i] and bit4[i] ge bit5[i]
  if ordered = 0
    let bubbles = bubbles + 1
  end
  let k = k + 1
end
echo "bubbles = $&bubbles"

* DECISION OFFSET
* Each ramp should flip sign once, midway between the two conversions around the flip. The offset
* is the mean of the flips on the fine ramps down and up, and their difference is the hysteresis.
let coarse_flips = 0
let coarse_flip = 0
let k = 4
while k < 64
  if sign[k + 1] ne sign[k]
    let coarse_flips = coarse_flips + 1
    let coarse_flip = k - 33.5
  end
  let k = k + 1
end
let down_flips = 0
let down_flip = 0
let k = 65
while k < 81
  if sign[k + 1] ne sign[k]
    let down_flips = down_flips + 1
    let down_flip = 2 - 0.25 * (k - 64) + 0.125
  end
  let k = k + 1
end
let up_flips = 0
let up_flip = 0
let k = 82
while k < 98
  if sign[k + 1] ne sign[k]
    let up_flips = up_flips + 1
    let up_flip = -2 + 0.25 * (k - 81) - 0.125
  end
  let k = k + 1
end
echo "coarse_flips = $&coarse_flips"
echo "down_flips = $&down_flips"
echo "up_flips = $&up_flips"
let found = 0
if coarse_flips = 1 and down_flips = 1 and up_flips = 1
  let offset = (down_flip + up_flip) / 2
  let hysteresis = up_flip - down_flip
  echo "hysteresis_ps = $&hysteresis"
  let found = 1
end
if coarse_flips = 1 and down_flips = 0 and up_flips = 0
  let offset = coarse_flip
  let found = 1
end
if found = 1
  let offset_size = abs(offset)
  echo "offset_signed_ps = $&offset"
  echo "offset_ps = $&offset_size"
else
  echo "offset_signed_ps = failed"
  echo "offset_ps = failed"
end

* TRANSFER CURVE
* Magnitude j is first reached midway between two conversions of the coarse ramp, on each side.
* A threshold beyond 30 ps is not printed, and the step is the mean over those that are.
let span = 0
let gaps = 0
let j = 1
while j < 7
  let rise = 100
  let k = 63
  while k > 32
    if code[k + 1] ge j
      let rise = k - 33.5
    end
    let k = k - 1
  end
  let fall = -100
  let k = 3
  while k < 34
    if code[k + 1] le -j
      let fall = k - 32.5
    end
    let k = k + 1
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
let code_m20 = code[14]
let code_m10 = code[24]
let code_m5 = code[29]
let code_p5 = code[39]
let code_p10 = code[44]
let code_p20 = code[54]
echo "code_at_m20 = $&code_m20"
echo "code_at_m10 = $&code_m10"
echo "code_at_m5 = $&code_m5"
echo "code_at_p5 = $&code_p5"
echo "code_at_p10 = $&code_p10"
echo "code_at_p20 = $&code_p20"
.endc
