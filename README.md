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

RESULTS_TABLE

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification; only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`.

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
