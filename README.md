# pemtick

pemtick is a clock multiplier IP for each receive channel of a SiGe radar transceiver on IHP SG13G2. It multiplies a shared 100 MHz reference by 20, 24, 28 or 32 to give 2.0 to 3.2 GHz for the channel's ADC and serializer. The oscillator is a three-stage differential npn13G2 CML ring with replica-biased PMOS loads, pulled into phase by an injection pair at every reference edge, so it relocks in a few reference cycles. A digital frequency-tracking loop keeps the ring's free-running frequency at N times the reference, so each injection has almost nothing to correct. It reads an offset- and deadzone-free phase-to-digital converter once a cycle, and one injection in eight is skipped so that the reading after the skip shows the ring's own drift. The control logic calibrates every ratio at start-up, parks the IP in standby with its codes kept and changes ratio on request.

## Block diagram

```
 ref ──┬──► pulse_gen ──inj──► ┌──────────────┐     ┌────────┐   ┌───────┐
       │    (skip)             │ ring_core    ├────►│out_gate├──►│cml_buf├──► clk_p/n
       │        replica ─vload►│ 3 CML stages │     └───▲────┘   └───────┘    100 fF/side
       │  bias ► tail_dac ────►│ + injection  │         └ gate_en
       │    band[5:0] fine[10:0]└──────┬───────┘
       │                               ▼
       │              cml_div2 ► cml_div2 ► cml2cmos ► tspc_counter (5..8) ──div──┐
       └─► align_delay[8:0], mod ──refd───────────────────────────────────────┐  │
                                                                              ▼  ▼
             pemtick_ctrl (SystemVerilog) ◄── sign, mag[5:0] ◄── p2d: pfd ► pdc ► p2d_mux ► vdl_stage x6
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `doc/blocks.rst` lists the ports, `doc/logic.rst` the control logic with its ports and registers, `doc/design_review.rst` the faults found in the plan and in the first loop and what covers each, and `doc/design_notes.rst` the design failures met on the way.

## Results

No block is drawn yet, so every figure below comes from the schematics, with junction areas and estimated wire loads, or from the edge-by-edge model fed by schematic runs. Unless a note says otherwise, each figure was printed in the CI run of commit 0c23755 (`signoff run` whole, on eight cores), which ended SIGNOFF OPEN and is the run that the CPU table below comes from. The converter, the counter's output stages and align_delay's output stages changed after that run, so the converter, loop, model and divider rows and the figures beside them come from one-bench runs (`signoff sim`, one bench at one corner) of this tree, in folders build/v-p2d-tt, build/v-loop-tt, build/v-model-tt, build/v-div-tt and their ss and ff twins. Rows of the specification that are not met or not built yet stand in `signoff/pending`. The divider row comes from one-bench runs of the ring-clocked divider bench, and the release block's figures (a block of its own, not yet in the top cell) from its own bench, `benches/release.sp`, at tt, ss and ff.

| Row of the specification | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency, band 0 and fine 0 (range_low) | at most 2.0 GHz | 1.266 GHz | 0.931 GHz | 1.791 GHz | ring, schematic |
| Highest frequency, band 63 and fine 2047 (range_high) | at least 3.2 GHz | 5.872 GHz | 4.241 GHz | 8.271 GHz | ring, schematic |
| Least overlap of adjacent bands (band_overlap) | at least 20% | 71.5% | 79.6% | 65.6% | ring, schematic |
| Decision offset, untrimmed (decision_offset) | at most 3 ps | 0.15 ps | 0 ps | 0.6 ps | p2d, schematic, driven through align_delay and tspc_counter |
| Decision offset in 12 mismatch samples at tt (decision_offset_mismatch) | at most 3 ps | 2.5 ps, worst of 12 (sample 9) | | | p2d, schematic |
| Decision offset at -40 and 125 C with each corner's devices and supplies (decision_offset_crossings) | at most 3 ps | 0.1 and 0 ps | 0.4 and 0 ps | 0.6 and 0.5 ps | p2d, schematic |
| Magnitude codes at +5 and -5 ps, in 12 samples (magnitude_symmetry, own row) | at most 1 stage apart | 3 stages, worst of 12 (sample 1), 7 samples past one stage; 0, 0 and 1 at tt, ss and ff; three sizing attempts (design notes) gave 3, 3 and 4 at worst | | | p2d, schematic |
| Thermometer bubbles, in 12 samples (magnitude_bubbles, own row) | none | bubbles in 8 of 12 samples, 9 in sample 3; none at the corners; three sizing attempts (design notes) left bubbles in 2, 3 and 8 samples | | | p2d, schematic |
| TSPC counter, highest input frequency for 5 to 8 (counter_800mhz) | at least 800 MHz | 2224 MHz (1465 on the ring) | 1495 MHz (1066 on the ring) | 3280 MHz (2059 on the ring) | divider, schematic: the whole chain clocked by the ring at band 63, and the counter alone on a stand-in clock above the ring's top; one-bench runs of ca1f444, not the CI run |
| Narrowest output pulse across a ratio change (gate_min_pulse) | at least 45% | 45.52% | 7.26% | 47.26% | gate (ring-clocked), schematic |
| Whole loop locked at 3.2 GHz (lock_typical, lock_corners) | 1 | 1: both runs locked, the settling run from cycle 9 | 1: both runs locked, the settling run from cycle 7 | 1: both runs locked, the settling run from cycle 17 | loop, schematic (settling run with phase models of the oscillator and dividers) |
| Largest injection correction after settling (edge_error) | at most 5 ps | 1.51 ps (transistor run 0.61, settling run 1.51) | 2.97 ps (transistor run 0.84, settling run 2.97) | 2.92 ps (transistor run 2.92, settling run 1.06) | loop, schematic |
| Largest reference spur at the output (reference_spur) | at most -35 dBc | -38.44 dBc (transistor run, 14.8 ps of TIE; settling run -52.2) | -33.92 dBc (transistor run, 19.2 ps of TIE; settling run -43.9) | -39.69 dBc (transistor run, 16.2 ps of TIE; settling run -52.1) | loop, schematic |
| Power from both supplies at 3.2 GHz (power) | at most 30 mW, tt | 23.42 mW | | | loop, transistor run, schematic |
| Model against transistors after a phase step (model_agreement) | at most 20% | 9.24% | 16.85% | 18.81% | loop |
| Integrated jitter, 100 kHz to 50 MHz at 3.2 GHz (jitter) | at most 5 ps, tt | 1.66 ps (1.65 random, 0.19 deterministic) | | | model bench, an estimate from device noise and simulated sensitivities |
| Relock from standby (relock) | at most 16 cycles | not measured | not measured | not measured | model bench: start-up on the RTL never opened the gate, see `doc/open_rows.rst` |
| Ratio change settled (ratio_change) | at most 32 cycles | not measured | not measured | not measured | model bench, as relock |
| Narrowest pulse in a ratio change (ratio_change_pulse) | at least 45% | not measured | not measured | missed in lock at ff on transistors, because the injection's kick shortens an output half-pulse below 45% of the period (`injection_kick`) | model bench, as relock; at ff the loop bench's transistor run (16.2 ps of output TIE against a 156 ps half-period) |
| Standby current, stretch (standby_current) | at most 100 uA | 839 uA | not measured: the model bench stopped at its wake-up run, whose tails had not settled well before the run's end | 1199 uA | model bench, averaged 200 to 300 ns after en falls; the logic's 19.6 uA (tt) is an estimate from Yosys and Liberty |
| Failed cases of the logic bench (logic_failures) | 0 | 5 of 21 | | | logic bench, RTL with the model |
| Cases of the logic bench (logic_cases) | at least 8 | 21 | | | logic bench |
| Unknown outputs after reset (reset_unknowns) | 0 | 0 | | | logic bench, Icarus |
| Flow rows (route_violations, setup_slack, hold_slack) | | not built | | | |

Notes on the runs:

- At ss the model bench's wake-up run stops on a vanishing time step in its first form, and its second form, with Gear integration and a shunt on every node, runs 2 us. In the CI run of 6b82dab the tails there settled 1.25 us after en rises and the bias 0.99 us. In the CI run of 0c23755 and in the one-bench run of this tree the bench stopped there, because the tails had not settled well before the end of the run, so ss gives no standby figure and no jitter figure (jitter is judged at tt alone). The pulse generator's new enable input is the only change in that deck.
- The standby figure is averaged from 200 to 300 ns after en falls, because the deck now starts awake (the bandgap's off state found no operating point at tt). The output buffer and gate still draw 30 and 7 uA of it at tt while the bias rail rises to vcc.
- The model bench reads the converter's sign flip at 4.57, 8.30 and 1.57 ps (tt, ss, ff) from its own short transfer-curve run, against 0.15, 0 and 0.6 ps on the p2d bench. The model bench still drives the converter through drivers of its own, not through align_delay and tspc_counter, and the difference is not explained yet.
- The p2d bench takes the decision offset as the sign flip further from zero of a sweep down and a sweep back up, each flip read after a decision of the other sign, with 1 ps steps within 5 ps of zero. Its step control leaves about 0.5 ps of noise on the measured delays (design notes, Converter drive).
- The stretch row relock_fast (8 cycles) gates nothing and is not measured either.

Other figures of the same runs: the ring's tap swing at the 3.2 GHz code is 113, 97 and about 122 mV single-ended (ring bench at tt, ss and ff), far under the replica's 350 mV. The converter's Vernier step is 2.7, 3.6 and 2.8 ps (p2d bench), its latency 490, 709 and 349 ps and its energy 2.4, 2.1 and 2.8 pJ a conversion, and the PFD's outputs fall within 1.5 to 2.3 ps of each other. refd and div rise in 72 and 75 ps, 102 and 106 ps and 51 and 53 ps (10-90% at the converter's pins). The model bench finds the 3.2 GHz code at band 22, 41 and 9, a fine gain of 65, 58 and 78 ppm a code, k of 1.01, 0.96 and 1.16 at the section's own trim (fine 667, 766 and 1037), a chain latency of 480, 657 and 360 ps, and a ring that speeds up by 1008 ppm/K at tt. These model-bench figures come from the CI run of 6b82dab. In the one-bench runs of this tree the chain latency is 485, 654 and 365 ps and the tails woke in 269 ns at tt, and the ss run stopped before its figure.

## CI time

CI ran on a clean clone of commit 0c23755 on eight cores, with nothing else running, and took 38 minutes of wall time and 227 CPU minutes, under the 95 and 400 aimed at. It ended SIGNOFF OPEN. CPU minutes of each run, as printed by that CI run:

| Bench | tt | ss | ff | Mismatch samples at tt |
|---|---|---|---|---|
| loop | 40.1 | 48.0 | 45.3 | |
| model | 12.4 | 8.5 (stopped at its wake-up run) | 12.6 | |
| ring | 6.9 | 9.2 | 6.3 | |
| p2d | 1.4 | 1.4 | 1.5 | 1.4 to 1.5 each, 17.2 in all |

The p2d bench now drives the converter through the running counter, whose 800 MHz clock sets most of the time points, and it runs at both ends of the temperature range at every corner. In the one-bench runs of this tree each of its 21 runs took 6.0 to 6.8 CPU minutes, about 135 in all.
| divider | 2.6 | 2.6 | 3.0 | |
| gate | 2.0 | 1.9 | 2.6 | |
| logic | 1.7 | | | |

The loop runs set the wall time, and the faults took 54 seconds after the benches. Every run's CPU time grows when more processes than cores share the machine, so these figures depend on the host: the same benches took 326 CPU minutes and 51 minutes in the CI run of 6b82dab, and 602 CPU minutes and 105 minutes in an earlier run on a more loaded machine.

## Closed loop

A run of the whole transistor loop at 200 time steps a ring cycle costs about 8 CPU minutes a reference cycle at tt, so the loop bench (`scripts/loop_bench.py`) uses the specification's two-run form at every corner:

1. Short runs of the ring with its real loads search band and fine for 3.2 GHz, and a run of align_delay gives its step.
2. Two runs of the oscillator and divider section, released at one reference edge at fine codes 192 apart, time the free-running period 10 to 16 ns after the release, when the slow first periods have passed. Their secant gives the section's own fine gain and the code for 3.2 GHz, because the tuning decks carry lighter loads and time the ring while it still runs slow, which left the section about 1% fast at tt.
3. A restart of the section at that code: the ring is held, the dividers and counter are reset, the ring is released at a reference edge and injected for three cycles. The refd-to-div time at the last edge sets align, and the free-running period between pulses checks the trim. A converter-alone run replays the last timing with the PFD reset, and its state starts the transistor run, so conversion 0 does not start from a balanced latch.
4. Side by side, as two ngspice processes: the settling run, with the oscillator and dividers as phase models fitted at the corner from an injection run at the restart's code and bias, pulse_gen, align_delay, the converter on transistors and the control logic in d_cosim, 64 reference cycles from a 40 ps phase error with fine four steps off; and the transistor run, seven reference cycles of the whole IP started in lock one fine step off the restart's code, with a 10 ps phase step at cycle 3.

locked is 1 only when both runs hold lock, the transistor run makes 32 ring edges in every cycle and corrects the step with the right sign, and the restart's null lies inside the align line. Edge error and spur are the worse of the two runs after settling (the transistor run's three cycles after the step, the settling run's last 8), and each run's figures are printed under its own name, beside the output's peak-to-peak time-interval error over a reference cycle (`tie_pp_ps`). If the injection fit or the settling run fails, the transistor run still finishes and prints its own figures, power among them, and the figures that need both runs are not printed. The bench also writes the model's parameters from its own runs and prints the model's answer to the same phase step (`model_error_pct`). The converter's offset and stage thresholds in those parameters are design values (0 ps and 3 ps a stage), not measured, because the loop bench does not sweep the converter, and the file's source line says so. Both runs take `pemtick_ctrl` as a Verilator model in d_cosim, started as a preset start from the straps at the restart's codes (`doc/logic.rst`). The logic frees its reset two falling reference edges after the run starts and raises its lock flag after four zero readings, which a seven-cycle run with its step at cycle 3 cannot show, so the transistor run prints the flag (`transistor_logic_locked`) and its `transistor_locked` takes the count, the held corrections and the step's sign, while the settling run's locked needs the logic's flag.

At the one code the restart sits on the injection's null, and with the three coarse groups of align_delay it reads +40.3, +115.5 and +45.9 ps at mid code, which puts align at 335, 420 and 374 of 511 at tt, ss and ff (one-bench runs of this tree), at least 53 ps inside both ends. The coarse offsets for N = 20 to 28 do not match the release block's restart yet (`align_coarse` in `signoff/pending`). Per-row attempts and best figures of the rows that are still open are kept in `doc/open_rows.rst`.

The earlier claim that the stepped edge overcorrects by half is withdrawn. The -15 ps at that edge came from the decaying restart transient, and the injection fitted at tt gives k of 0.98 to 1.04.

## Model and jitter

`pemtick/model.py` follows the loop edge by edge: ring edges from the tuning curve measured at the corner, a phase correction at each injection from the fitted correction against error, the dividers' count from the restart with their latency, and the converter's offset, stage thresholds and latency. The RTL itself closes the loops under cocotb (`pemtick/cocotb_*.py`). The model bench (`scripts/model_bench.py`) measures its parameters at the corner through signoff's header and netlist and writes them as `parameters.json` in its run folder: the tuning curve at eight bands with the fine gain and the temperature coefficient, the injection's correction from a restarted section stepped by several phase errors after three injected cycles, at a fine code trimmed on the section's own free-running period as in the loop bench, the converter's transfer curve, the chain latency, the wake-up times and the standby current.

Random jitter is an estimate. The ring's impulse sensitivity comes from charge kicks in one transient, the device noise from `.noise` at the ring's held bias point, and their product gives the free-running phase noise by source, which the injection shapes as a high-pass with its corner near k f_ref / 2 pi (about 16.5 MHz at tt). At tt the loads give 1.23 ps, the HBTs 0.92 ps, the tail DAC 0.42 ps and the other ring devices 0.41 ps of the 1.65 ps random figure. The deterministic part, 0.19 ps rms, comes from the model's skip pattern and fine limit cycle in lock over 2000 cycles. The row takes the two in quadrature. Because only the held bias point converges in `.noise`, the tail, bias and replica sources are weighted by the switched share of the cycle, and stages 2 and 3 are taken to have stage 1's sensitivity.

![Phase noise by source, model bench at tt](doc/phase_noise.png)

`doc/phase_noise.png` is made by `scripts/plot_phase_noise.py` from the model bench's run at tt in the session that built it (build/modelbench/tt-1), and `doc/tuning_curves.png` by `scripts/plot_tuning.py` from ring bench runs at tt, ss and ff on the circuits of commit 4e347c4. `doc/lock_transient.png` is made by `scripts/plot_lock.py` from the settling run of the one-bench loop run at ff that built commit 8ca2d3e (build/loop-ff), which locked in both runs. That run was made on the working tree before the last changes of that commit (the align line's single coarse group, the logic's output delay and starting codes, and the settling deck's operating point and iteration limit), so its figures differ from the CI figures above. The oscillator and dividers in it are phase models fitted to schematic runs at the corner, and the rest is schematic.

![Lock transient of the settling run at ff](doc/lock_transient.png)

![Tuning curves, ring bench at tt, ss and ff](doc/tuning_curves.png)

## Logic

`pemtick_ctrl` (`rtl/`, notes and tables in `doc/logic.rst`) has one module for each function: sequencer, band search, tracking integrator, lock detection, lost reference, code store and registers. It is Verilator -Wall clean and Yosys maps it with no latch (5773 cells, 660 flip-flops and 82600 um2 of cells at tt, counted from the model bench's mapping to the kit's cells with the typical Liberty areas). Its behavioural testbench (`make -C rtl ctrl`) passes 97 of 97 checks. The logic bench (`scripts/logic_bench.py`) runs 21 self-checking cases under cocotb with the model and the typical case `tests/cases/typical_parameters.json`, generated by `scripts/make_typical_case.py` from the model bench's tt run. Five cases still fail, listed in `signoff/pending`, among them a relock from standby of 40 cycles, because the tails need 256 ns to wake at tt.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`.

On a fresh machine, from the repository's root:

```
make loop     # the loop bench at typical, printing its figures
make test     # the project's own tests, then signoff run on every configuration (what CI runs)
```

`make bench-NAME` runs one bench (ring, divider, p2d, align, gate, bias, pulse, release, loop, model, logic, injection) at the typical corner. `make loop-half-step` repeats the loop with half the time step. These are not part of CI. `make restart` still wires the release block with its former ports and does not run on this tree (`restart_bench` in `signoff/pending`). The plot scripts run with a Python that has matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the parents `p2d.sp` and `pemtick.sp` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the control logic, its d_cosim wrapper, and the split wrapper for its Verilator model in the loop decks |
| `scripts/` | the loop, model, logic, injection and restart benches, and the plot scripts |
| `models/` | behavioural oscillator and divider of the settling run |
| `pemtick/` | the model, the cocotb harness, and the measurements shared by the scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `aside/` | patches against commit e8feccd of work built and run one bench at a time but not installed, described in `doc/design_notes.rst` (Work kept aside) |
| `tests/` | unit tests, the RTL testbenches, test inputs (`tests/cases/`) and the planted fault |
| `doc/` | ports, logic, design review, design notes and plots |
