# pemtick

pemtick is a clock multiplier IP for each receive channel of a SiGe radar transceiver on IHP SG13G2. It multiplies a shared 100 MHz reference by 20, 24, 28 or 32 to give 2.0 to 3.2 GHz for the channel's ADC and serializer. The oscillator is a three-stage differential npn13G2 CML ring with replica-biased PMOS loads, pulled into phase by an injection pair at every reference edge, so it relocks in a few reference cycles. A digital frequency-tracking loop keeps the ring's free-running frequency at N times the reference, so each injection has almost nothing to correct. It reads an offset- and deadzone-free phase-to-digital converter once a cycle, and one injection in eight is skipped so that the reading after the skip shows the ring's own drift.

## Block diagram

```
 ref ──┬──► pulse_gen ──inj──► ┌──────────────┐     ┌────────┐   ┌───────┐
       │    (skip)             │ ring_core    ├────►│out_gate├──►│cml_buf├──► clk_p/n
       │        replica ─vload►│ 3 CML stages │     └───▲────┘   └───────┘    100 fF/side
       │  bias ► tail_dac ────►│ + injection  │         └ gate_en
       │    band[5:0] fine[10:0]└──────┬───────┘
       │                               ▼
       │              cml_div2 ► cml_div2 ► cml2cmos ► tspc_counter (5..8) ──div──┐
       └─► align_delay[8:0] ──refd────────────────────────────────────────────┐  │
                                                                              ▼  ▼
             pemtick_track (SystemVerilog) ◄── sign, mag[5:0] ◄── p2d: pfd ► pdc ► p2d_mux ► vdl_stage x6
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `doc/blocks.rst` lists the ports, `doc/design_review.rst` the faults found in the plan and what covers each, and `doc/design_notes.rst` the design failures met on the way.

## Results

Every figure below comes from the schematics, because no block is drawn yet. Each was printed by `signoff sim signoff/pemtick.toml BENCH --corner C`, one bench at one corner, on the circuits committed with this table, except where a note under the table says otherwise. CI's `signoff run` repeats every bench that a row uses. Rows of the specification that are not met or not built yet stand in `signoff/pending`.

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 and fine 0 (range_low) | at most 2.0 GHz | 1.266 GHz | 0.931 GHz | 1.791 GHz | ring |
| Highest frequency, band 63 and fine 2047 (range_high) | at least 3.2 GHz | 5.872 GHz | 4.241 GHz | 8.271 GHz | ring |
| Least overlap of adjacent bands (band_overlap) | at least 20% | 71.5% | 79.6% | 65.6% | ring |
| Decision offset, untrimmed (decision_offset) | at most 3 ps | 0 ps | 0 ps | 0 ps | p2d |
| Decision offset in 12 mismatch samples at tt (decision_offset_mismatch) | at most 3 ps | 1.875 ps, worst of the 12 samples | | | p2d |
| TSPC counter, highest input frequency for 5 to 8 (counter_800mhz) | at least 800 MHz | 1750 MHz | 1500 MHz | 3250 MHz | divider |
| Narrowest output pulse across a period change (gate_min_pulse) | at least 45% | 48.7% | 48.1% | 48.8% | gate |
| Whole transistor loop locked at 3.2 GHz (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop |
| Largest injection correction over the last 8 cycles (edge_error) | at most 5 ps | 0.58 ps | 0.73 ps | 2.75 ps | loop |
| Largest reference spur at the output (reference_spur) | at most -35 dBc | -39.8 dBc | -35.2 dBc | -40.9 dBc | loop |
| Power from both supplies at 3.2 GHz (power) | at most 30 mW | 23.3 mW | 21.8 mW | 25.9 mW | loop |
| First divided edge after a restart from each state of the two dividers | ring edge 32 from every state | 32 from states 00, 01, 10 and 11 | not run | not run | restart |

Notes on the runs:

- The divider and gate figures come from the whole `signoff run` of an earlier commit whose divider, counter, gate and buffer circuits are the ones here.
- The 12 mismatch samples of the converter ran one at a time in ngspice, from the sample deck that signoff writes, with its seed set to each sample's number.
- The ff loop run was made before the loop deck allowed 40 Newton iterations a time point. The ss run carries that option.
- The restart bench ran before two inverters were added at the input of pulse_gen, which moves the injection about 60 ps later at tt.
- The ss spur meets its limit by 0.2 dB, and at ss the align code sits at 482 of 511, 20 ps from the end of its range.

Other figures of the same benches: the division chain divides correctly up to 7.6, 6.5 and 10.9 GHz at its input (tt, ss, ff), its first divided edge after a reset comes at ring edge 32 at every corner, and cml2cmos with the counter runs to 1750 MHz at tt against 1468 MHz for the top band divided by four (1500 against 1060 MHz at ss, 3250 against 2068 MHz at ff). The converter's Vernier step is 3 ps at tt, its decision latency 459 ps and its energy 1.8 pJ a conversion. The output swing is 473 mV single-ended at tt and 482 mV at ss. The ring reaches 3.2 GHz at band 21 (tt), 40 (ss) and 9 (ff), where the ring core, replica and DAC draw 7.0, 8.1 and 6.5 mW.

The model, the logic bench, the reset test, the flow, the jitter estimate, relock and ratio change are not built yet and have no figures.

## Closed loop

A run of the whole transistor loop at 200 time steps a ring cycle costs about 40 ms of CPU a time step for its 1450 devices, so the 20 reference cycles first planned would take well over an hour at each corner. We therefore use the two-run form of the specification. The loop bench (`scripts/loop_bench.py`) runs, at each corner:

1. Short runs of the ring with its real loads that search the band and fine codes for 3.2 GHz, and a run of align_delay alone for its step.
2. A restart of the oscillator and divider section at those codes: the ring is held, the dividers and counter are reset, the ring is released at a reference edge and injected for five cycles. The refd-to-div time at the last edge sets the align code, and the free-running period before the last injection trims the fine code.
3. Ten reference cycles of the whole IP on transistors, with the tracking logic (`rtl/pemtick_track.sv`) in d_cosim, started in lock from every node voltage of the restart, with the reference delayed by 10 ps from the second edge on.

It prints `locked` (1 only when the ring makes 32 edges in each of the last 8 cycles, the logic's lock flag is high at the end and every injection in the last 4 cycles corrects less than 15 ps), the edge error, spur and power over the last 8 cycles, the correction at the stepped edge and its sign, and the CPU minutes. At tt it took 55.8 CPU minutes, and the reference delayed by 10 ps at its second edge was pulled back by a correction of -15.0 ps. Its sign is right, but it is larger than the step, so one injection there overcorrects by about half. At ss it took 56.6 CPU minutes, and at ff 62.8.

Halving the time step (`make loop-half-step`, before the pulse_gen change) moved the edge error at tt from 0.59 ps to 0.47 ps, within the 0.2 ps that the plan allows. The spur moved by 0.05 dB and the correction at the stepped edge by 0.2 ps.

The settling run (`scripts/settling_run.py`, `make settling`) replaces the oscillator and the division chain with phase models fitted at the corner, and keeps bias, pulse_gen, align_delay, the converter and the logic on transistors and in d_cosim. The oscillator model takes its frequency and fine-code gain from the ring runs of step 1. Its injection strength and null come from a transistor run of the restarted section with the reference stepped by 40 ps, and the divider model takes the chain's latency from the same run. It starts in lock with the reference 40 ps late from the second edge and the fine code 4 above its best value, and runs 200 reference cycles. At tt (37.9 CPU minutes, with 5.3 more for the fitting run) the fitted injection removes 1.04 of a phase error in one pulse, its null lies 41.9 ps after the pulse centre and the chain's latency is 400 ps. The loop locks from cycle 6 and brings the fine code from 987 to its best value 983 by cycle 42. After that the fine code cycles over 982 to 984 with a period of 48 reference cycles, and the edge error over the last 8 cycles is 1.22 ps. Its spur counts phase modulation only, because the model has no amplitude. It is run at tt alone and its figures are not yet part of the loop bench, so the edge error and spur rows still rest on the ten-cycle transistor run.

The restart bench (`scripts/restart_bench.py`, `make restart`) restarts the section with the converter once for each state of the two cml_div2. Each run forces the divider state with .ic, checks that the dividers hold it while rst is still low, then asserts rst with the ring held and releases the ring at a reference edge. At tt (69 CPU minutes) every state gave its first divided edge at ring edge 32, 410 ps from that ring edge to div, and the same first three readings: sign 1 and magnitude 6 at a refd-to-div time of 92 ps, sign 1 and magnitude 6 at 35 ps, and sign 1 and magnitude 2 at 1.1 ps. The first two readings saturate because the ring's first period after release runs 415 ps and the next few 313 to 322 ps, against 312.4 ps in lock. The retiming of the release that should remove this is not built yet.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`.

On a fresh machine, from the repository's root:

```
make loop     # the whole transistor loop at typical, printing its figures
make test     # the project's own tests, then signoff run on every configuration (what CI runs)
```

`make bench-NAME` runs one bench (ring, divider, p2d, align, gate, bias, pulse, loop, restart, settling) at the typical corner. `make loop-half-step` repeats the loop with half the time step, `make restart` runs the restart bench and `make settling` the settling run. These three are not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the parents `p2d.sp` and `pemtick.sp` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the tracking logic and its d_cosim wrapper |
| `scripts/` | the loop, restart and settling benches |
| `models/` | behavioural oscillator and divider of the settling run |
| `pemtick/` | measurements shared by the scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, the RTL testbench and test inputs (`tests/cases/`) |
| `doc/` | ports, design review and design notes |
