pemtick control logic in d_cosim through Verilator, smoke test

* SUPPLIES AND STIMULUS
vhi hi 0 1.2
vlo lo 0 0
vref ref 0 pulse(1.2 0 2n 20p 20p 4.98n 10n)
vdiv div 0 pulse(0 1.2 7.05n 20p 20p 4.98n 10n)
vrst rst_n 0 pwl(0 0 0.5n 0 0.52n 1.2)

* Preset straps at N = 32: band 21, fine 987, align 199. The reading is
* held at sign 1 and mag 0, half a stage late, so align steps up one code a
* reading once tracking runs, and four zero readings give lock.

* BRIDGES AND LOGIC
* Bus lists run from the most significant bit down, as d_cosim expects.
aadc [lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo hi hi lo lo lo hi hi hi lo hi
+ hi hi hi lo hi hi lo hi hi lo hi lo hi lo hi hi
+ hi hi lo lo lo lo lo lo hi rst_n div ref]
+ [d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44
+ d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28
+ d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] adc
.model adc adc_bridge in_low=0.35 in_high=0.85 rise_delay=1p fall_delay=1p

actrl [d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44
+ d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28
+ d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34
+ q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18
+ q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2
+ q1 q0] ctrl
.model ctrl d_cosim simulation="../../rtl/build/pemtick_ctrl_cosim.so"

adac [q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34
+ q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18
+ q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2
+ q1 q0]
+ [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ locked analog_en gate_en inj_en skip arm m1 m0 a8 a7 a6 a5 a4 a3 a2 a1
+ a0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2
+ b1 b0] dac
.model dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 10p 200n 0 50p
meas tran skiparea integ v(skip) from=10n to=200n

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
let level = v(locked)[last]
let in_lock = level gt 0.9
let undefined = undefined + (level gt 0.3) * (level lt 0.9)
let level = v(gate_en)[last]
let gate_open = level gt 0.9
let undefined = undefined + (level gt 0.3) * (level lt 0.9)
let skips = floor(skiparea / (1.2 * 10n) + 0.5)

echo "fine = $&fine"
echo "align = $&align"
echo "locked = $&in_lock"
echo "gate = $&gate_open"
echo "skips = $&skips"
echo "undefined = $&undefined"
.endc

.end
