pemtick tracking logic in d_cosim, smoke test

* SUPPLIES AND STIMULUS
vhi hi 0 1.2
vlo lo 0 0
vref ref 0 pulse(0 1.2 0 20p 20p 4.98n 10n)
varm arm 0 pulse(0 1.2 20n 20p 20p 1 2)

* Constant reading and codes: sign 0, mag 2 stages (000011),
* init_fine 1500 (10111011100), init_align 437 (110110101).

* BRIDGES AND LOGIC
* Bus lists run from the most significant bit down, as d_cosim expects.
aadc [lo
+ hi hi lo hi hi lo hi lo hi
+ hi lo hi hi hi lo hi hi hi lo lo
+ arm lo lo lo lo hi hi lo ref]
+ [d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] adc
.model adc adc_bridge in_low=0.35 in_high=0.85 rise_delay=1p fall_delay=1p

atrack [d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] track
.model track d_cosim simulation="ivlng" sim_args=["../../rtl/build/pemtick_track_cosim.vvp"]

adac [q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [locked skip a8 a7 a6 a5 a4 a3 a2 a1 a0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] dac
.model dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 10p 300n 0 50p
meas tran skiparea integ v(skip) from=10n to=300n

* DECODE AT THE END
let last = length(time) - 1
let fine = 0
let align = 0
let undefined = 0
let weight = 1
let i = 0
while i lt 11
  let level = v(f{$&i})[last]
  let fine = fine + weight * (level gt 0.9)
  let undefined = undefined + (level gt 0.3) * (level lt 0.9)
  if i lt 9
    let level = v(a{$&i})[last]
    let align = align + weight * (level gt 0.9)
    let undefined = undefined + (level gt 0.3) * (level lt 0.9)
  end
  let weight = weight * 2
  let i = i + 1
end
let level = v(skip)[last]
let undefined = undefined + (level gt 0.3) * (level lt 0.9)
let level = v(locked)[last]
let undefined = undefined + (level gt 0.3) * (level lt 0.9)
let skips = floor(skiparea / (1.2 * 10n) + 0.5)

echo "fine = $&fine"
echo "align = $&align"
echo "skips = $&skips"
echo "undefined = $&undefined"
.endc

.end
