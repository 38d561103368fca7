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

Every figure below comes from the schematics (no block is drawn yet), from one `signoff run signoff/pemtick.toml` of these circuits, at the corner named. The ring, divider, converter and gate rows are block benches. The loop rows come from the ten-cycle transistor run described under "Closed loop". Rows of the specification that are not met or not built yet stand in `signoff/pending`.

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 and fine 0 (range_low) | at most 2.0 GHz | run void (1.266 GHz printed, 19 bands found no operating point) | run void (67 bands found no operating point) | run void (1.791 GHz printed, 1 band found no operating point) | ring |
| Highest frequency, band 63 and fine 2047 (range_high) | at least 3.2 GHz | run void (5.872 GHz printed) | run void | run void (8.271 GHz printed) | ring |
| Least overlap of adjacent bands (band_overlap) | at least 20% | run void, not printed | run void | run void (65.6% printed) | ring |
| Decision offset, untrimmed (decision_offset) | at most 3 ps | 0 ps | 0 ps | 0 ps | p2d |
| Decision offset in 12 mismatch samples at tt (decision_offset_mismatch) | at most 3 ps | 1.875 ps worst of the 9 valid samples; sample 12 finds no operating point and samples 6 and 7 lose a measure | | | p2d |
| TSPC counter, highest input frequency for 5 to 8 (counter_800mhz) | at least 800 MHz | 1750 MHz | 1500 MHz | 3250 MHz | divider |
| Narrowest output pulse across a period change (gate_min_pulse) | at least 45% | 48.7% | 48.1% | 48.8% | gate |
| Whole transistor loop locked at 3.2 GHz (lock_typical, lock_corners) | 1 | 1 (lock_typical met) | no figure, transient stopped at 33 ns | no figure, null beyond align range | loop |
| Largest injection correction over the last 8 cycles (edge_error) | at most 5 ps | 0.59 ps | | | loop |
| Largest reference spur at the output (reference_spur) | at most -35 dBc | -39.8 dBc | | | loop |
| Power from both supplies at 3.2 GHz (power) | at most 30 mW | 23.3 mW | | | loop |

Other figures of the same run: the division chain divides correctly up to 7.6, 6.5 and 10.9 GHz at its input (tt, ss, ff), its first divided edge after a reset comes at ring edge 32 at every corner, and cml2cmos with the counter runs to 1750 MHz at tt against 1468 MHz for the top band divided by four. The converter's Vernier step is 3 ps at tt, its decision latency 459 ps and its energy 1.8 pJ a conversion. The output swing is 473 mV single-ended at tt and 482 mV at ss.

A ring-bench run is void when any of its band points finds no operating point, because signoff voids a run on any ngspice error. The loop run at tt took 45.8 CPU minutes, and the reference delayed by 10 ps at its second edge was pulled back by a correction of -15.0 ps. Its sign is right, but it is larger than the step, so one injection there overcorrects by about half.

The model, the logic bench, the reset test, the flow, the jitter estimate, relock and ratio change are not built yet and have no figures.

## Closed loop

A run of the whole transistor loop at 200 time steps a ring cycle costs about 40 ms of CPU a time step for its 1450 devices, so the 20 reference cycles first planned would take well over an hour at each corner. We therefore use the two-run form of the specification. The loop bench (`scripts/loop_bench.py`) runs, at each corner:

1. Short runs of the ring with its real loads that search the band and fine codes for 3.2 GHz, and a run of align_delay alone for its step.
2. A restart of the oscillator and divider section at those codes: the ring is held, the dividers and counter are reset, the ring is released at a reference edge and injected for five cycles. The refd-to-div time at the last edge sets the align code, and the free-running period before the last injection trims the fine code.
3. Ten reference cycles of the whole IP on transistors, with the tracking logic (`rtl/pemtick_track.sv`) in d_cosim, started in lock from every node voltage of the restart, with the reference delayed by 10 ps from the second edge on.

It prints `locked` (1 only when the ring makes 32 edges in each of the last 8 cycles, the logic's lock flag is high at the end and every injection in the last 4 cycles corrects less than 15 ps), the edge error, spur and power over the last 8 cycles, the correction at the stepped edge and its sign, and the CPU minutes. The settling run of the two-run form, with behavioural oscillator and dividers over 200 cycles, is not built yet, so the edge error and spur of a settled loop are still open.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`.

On a fresh machine, from the repository's root:

```
make loop     # the whole transistor loop at typical, printing its figures
make test     # the project's own tests, then signoff run on every configuration (what CI runs)
```

`make bench-NAME` runs one bench (ring, divider, p2d, align, gate, bias, pulse, loop) at the typical corner, and `make loop-half-step` repeats the loop with half the time step.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the parents `p2d.sp` and `pemtick.sp` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the tracking logic and its d_cosim wrapper |
| `scripts/` | the loop bench |
| `pemtick/` | measurements shared by the scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, the RTL testbench and test inputs (`tests/cases/`) |
| `doc/` | ports, design review and design notes |
