Control logic
=============

The control logic is one SystemVerilog top, ``pemtick_ctrl`` in ``rtl/``, with one module for each function. It calibrates the four ratios at start-up, runs the tracking loop, watches lock and the reference, parks in standby and changes ratio on request. Every figure on this page comes from the behavioural testbench ``tests/rtl/ctrl_tb.sv`` (``make -C rtl ctrl``), the reset test (``make -C rtl reset``) or the standby estimate (``pemtick/logic_power.py``), as named beside it. None comes from transistors.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``pemtick_sequencer``
     - Start-up, calibration of every ratio, the common restart, gate control, recovery, standby and ratio change
   * - ``pemtick_band_search``
     - Counted band and fine search with injection off, edge counter on the divided clock
   * - ``pemtick_tracking``
     - Align search, acquisition and tracking of fine and align
   * - ``pemtick_lock_detect``
     - Lock and loss of lock
   * - ``pemtick_lost_reference``
     - Divided-clock detector of missing reference edges
   * - ``pemtick_code_store``
     - Calibration codes, the common drift value and the code arithmetic
   * - ``pemtick_muldiv``
     - Sequential ``a * b / c`` for the code store
   * - ``pemtick_registers``
     - Register bus
   * - ``pemtick_wake``
     - Wake-up detector and the standby clock gate
   * - ``pemtick_pkg``
     - Register map, states and constants

Clocks and reset
----------------

The logic takes the converter's result on the falling reference edge, so every register of the loop moves on that edge and a new code acts at the next rising edge. The register bus, the wake-up flag and the reference toggle of the lost-reference detector are the only rising-edge registers. The band-search counter, the lost-reference detector and the flag of a divided edge since the release run on the divided clock. Signals between the two domains cross through two flip-flops, and the band count is read only after its enable has been low for eight reference cycles.

``rst_n`` is asserted asynchronously and released through two flip-flops on the falling edge. While it is low, and for the first cycle after, the strap codes drive ``band``, ``fine``, ``align`` and ``mod``, and ``arm``, ``inj_en`` and ``analog_en`` follow ``test_preset``, so the DACs never see an undefined code.

Apart from the control register, the wake-up flag and the reset flip-flops (7 flip-flops in the mapped netlist), the logic runs from ``ref_clk`` ORed with a standby flag that changes on the rising edge. In standby the OR holds that clock high. It can neither shorten a high phase nor make an extra edge, and it needs no latch. Every register behind it also holds through a register enable. Register enables alone leave every clock pin toggling. With the OR replaced by a wire, the estimate below gives 1.50 mA at tt (599 flip-flops clocked) against 19.5 uA with it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ``ref_clk``
     - 1
     - in
     - 100 MHz reference
   * - ``div_clk``
     - 1
     - in
     - Divided clock from ``tspc_counter``
   * - ``rst_n``
     - 1
     - in
     - Power-on reset, active low
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - 1, 4, 16
     - in
     - Register bus, taken on the rising edge of ``ref_clk``
   * - ``reg_rdata``
     - 16
     - out
     - Read data of ``reg_addr``, combinational
   * - ``sign``
     - 1
     - in
     - Converter sign, high when the divided edge is late
   * - ``mag``
     - 6
     - in
     - Converter thermometer, 3 ps a stage
   * - ``test_preset``
     - 1
     - in
     - Strap, low in the product. High starts in tracking at the strap codes
   * - ``test_ratio``, ``test_band``, ``test_fine``, ``test_align``
     - 2, 6, 11, 9
     - in
     - Strap ratio and codes
   * - ``band``
     - 6
     - out
     - Band DAC code
   * - ``fine``
     - 11
     - out
     - Fine DAC code, higher is faster
   * - ``align``
     - 9
     - out
     - align_delay code, higher is a later refd
   * - ``mod``
     - 2
     - out
     - Counter modulus, N = 4 (5 + ``mod``)
   * - ``arm``
     - 1
     - out
     - Low holds the ring and resets the dividers, a rise frees them at the next reference edge
   * - ``skip``
     - 1
     - out
     - Drops the next injection
   * - ``inj_en``
     - 1
     - out
     - pulse_gen enable, already ANDed with the lost-reference detector
   * - ``gate_en``
     - 1
     - out
     - Output gate enable, already ANDed with the lost-reference detector
   * - ``analog_en``
     - 1
     - out
     - Tails on, low in standby
   * - ``locked``
     - 1
     - out
     - Lock flag

Registers
---------

Addresses and fields are defined once in ``rtl/pemtick_pkg.sv``. Unused bits and address 7 read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - After reset
   * - 0
     - CONTROL
     - read, write
     - [0] enable, [1] standby, [3:2] ratio
     - enable 1, standby 0, ratio from ``test_ratio``
   * - 1
     - STATUS
     - read
     - [0] locked, [1] lost reference, [2] missed reference edge, [3] counting fault, [7:4] failed ratios, [11:8] calibrated ratios, [15:12] sequencer state
     - 0, state 0
   * - 2
     - DRIFT
     - read
     - [15:0] live over stored tail current of the ratio in use, 1.0 is 0x8000
     - 0x8000
   * - 3
     - LIVE
     - read
     - [1:0] ratio in use, [7:2] band, [9:8] integrator mode, [10] gate request, [11] injection request, [12] arm, [13] analog_en, [14] calibrating, [15] override
     - live values
   * - 4
     - OVERRIDE_BAND
     - read, write
     - [5:0] band, [15] override enable
     - band 32, disabled
   * - 5
     - OVERRIDE_FINE
     - read, write
     - [10:0] fine
     - 1024
   * - 6
     - OVERRIDE_ALIGN
     - read, write
     - [8:0] align
     - 256
   * - 8 + 2 r
     - STORE_r_A
     - read
     - [5:0] stored band, [14:6] stored align of ratio r
     - band 32, align 256
   * - 9 + 2 r
     - STORE_r_B
     - read
     - [10:0] stored fine of ratio r
     - 1024

While the override is enabled the three override codes drive the DACs and the integrator holds. Only the control register is clocked in standby, so a write to any other register in standby is lost. Sequencer states are numbered as in ``pemtick_pkg``: 0 idle, 1 power-up, 2 select, 3 search, 4 solve, 5 restart, 6 acquire, 7 calibration settle, 8 calibration store, 9 run, 10 lock lost, 11 standby, 12 wake, 13 halt, 14 strap.

Start-up
--------

After reset the sequencer waits for ``enable``, raises ``analog_en`` and gives the bias 64 cycles. It then calibrates every ratio that is neither calibrated nor failed, lowest first:

- Band search with injection off. The modulus is set while ``arm`` is low, then the ring runs free. Divided edges are counted over 256 reference cycles against a target of 256, in a binary search that starts at band 32 and ends at the highest band that counts slow. The band above or below is taken, whichever count lies nearer the target. A count that falls while the band rises is a counting fault (status bit 3) and is taken as fast. Every probe that counts slow is therefore checked by counting the band above it, and the probe is taken as fast when that count is lower. A divider that drops pulses above its rating gives such a falling count, and without the check the search would walk up to band 63. A search that ends at band 63 counting slow, or at band 0 counting fast, marks the ratio failed.
- Fine search at that band, a successive approximation over 1024 reference cycles a step. A result at code 0 or 2047 marks the ratio failed.
- The common restart, then align search with injection at every edge and fine held at its counted code, starting from align 256, until four successive zero readings.
- Acquisition and tracking until the lock detector and the integrator both report lock, then 256 cycles of tracking.
- If the settled fine code lies more than half a band from 1024, the band is stepped once towards it, the fine code is counted again at the new band, and acquisition runs again from the align already found.
- Band, fine and align are stored for the ratio.

Once every ratio is done the drift is set to 1.0, the requested ratio is restarted, and the gate opens after lock. Start-up took 56650 reference cycles to the open gate in the testbench, and every stored code lay within 60 ppm of N times the reference. A second device whose targets for N = 20 and 28 lie midway between two bands calibrated both within 26 ppm. A third, whose fine DAC has half the gain that the logic assumes, found band 7 for N = 20, stepped once to band 8 and stored every ratio within 27 ppm.

With ``test_preset`` high the logic skips all of this. It stores the strap codes as the calibration of ``test_ratio``, holds ``arm``, ``inj_en`` and ``analog_en`` high from reset, tracks from the strap codes and opens the gate after lock, 10 cycles after reset in the testbench. The other ratios are calibrated when first requested.

The common restart
------------------

Every restart takes the same step. The gate closes, ``arm`` falls for 4 cycles while the integrator loads its codes and the lost-reference detector and the lock detector clear, and ``arm`` rises on a falling edge. The release block then frees the ring at the next rising edge.

An acquisition fails when a reference edge goes missing (the divided clock slipped) or when 4096 cycles pass without lock. After four failures in a row the gate stays closed, injection stops and the fine code is counted again at the present band, as at start-up. Four more failures mark the ratio failed. A failed acquisition with fine within 1% of a rail goes to the band step described under Fine near a rail instead. In the testbench a sudden 2% shift of a locked ring went this way and locked again after 11732 cycles within 75 ppm.

Acquisition and tracking
------------------------

A reading is the sign with the number of magnitude stages set, taken as a signed count of half stages with a zero reading worth half a stage of its sign. A reading counts only once a divided edge has come since ``arm`` rose. A flag set by the divided clock and cleared while ``arm`` is low is read on the falling reference edge together with sign and mag, so it costs no reading. Until then the converter still shows its last reading from before the release. The first reading after a release is ignored as well.

- Acquisition skips every second injection. The reading after a skip minus the injected reading before it holds the drift alone, and fine steps by two codes for each half stage of that difference, or by one code a half stage when the difference is at most two half stages, because two codes there kept a four-code limit cycle going at N = 24. Align steps from the injected reading by 6 codes a stage (at least 1), applied after the pair so that both readings of a pair see the same refd. The first fine correction comes at the second reading.
- Tracking takes over after four successive zero readings. One injection in eight is skipped. Fine steps by one code only when two successive post-skip readings agree in sign, and a reading taken across a fine step starts a new pair. Align steps by one code from every injected reading, or 6 codes a stage from two stages up.
- A drift beyond the converter's range gives full-scale readings of one sign whatever the fine code, so the difference of a pair is zero and cannot size a step. After 12 such readings the ring restarts with fine moved that way by 32 codes, the step doubling while the sign holds and halving (to 16 at least) when it turns, and align goes back to its value at the restart. A step past a rail goes to the band step. These probes follow only a wake-up, a ratio change, a lost reference or a band step. A loss of lock while running restarts from codes that tracked the ring until then, and a jump that acquisition cannot follow there is counted again as described under The common restart.
- Both codes saturate at their rails. The integrator holds while the loop is frozen, overridden, or not released with injection.

Lock and loss of lock
---------------------

Lock is declared after four successive zero readings. Lock is lost only after two successive readings of 5 stages (15 ps) or more. The gate then closes and fine and align freeze. If lock returns within 4 cycles the gate reopens. Otherwise the common restart runs with the codes of the last reading in lock below 15 ps. In the testbench a 320 ps phase step closed the gate after 4 cycles, the restart came 5 cycles later and lock 9 cycles after that. When the injection null moved by 20 ps, one reading of 18 ps moved align and lock held. Moves of -100 and +80 ps lost lock, restarted and locked again in 21 and 19 cycles, with align within 3 ps of the move and fine within 1 code of its value, so the align error did not turn into a drift.

Lost reference
--------------

A reference-clocked toggle is sampled on the falling divided edge, about half a period from the reference edge that the divided edge is aligned to. The first divided period without a change sets the miss flag, which drops ``inj_en`` and closes ``gate_en`` through an AND that can only close them. Four such periods in a row set the sticky lost-reference flag, which freezes the codes. Both flags are cleared only by the sequencer's restart, which the sequencer starts as soon as it sees either flag on a returning reference. The gate reopens only when the sequencer enables it after lock. The detector is held clear whenever injection is off, because the divided clock then runs at any rate.

In the testbench gaps of 1, 3 and 100 reference edges (the last returning 3.7 ns late) each turned injection and the gate off before the edge after the first missing one, held them off through the gap, set the sticky flag only for the 100-edge gap, and restarted within 6 cycles of the return.

Standby
-------

Writing standby closes the gate, then 2 cycles later drops ``inj_en``, ``arm`` and ``analog_en``, and a cycle after that holds the gated clock high. The code store, the drift value and the register block are kept. Clearing standby restarts the clock, raises ``analog_en`` for 27 cycles and runs the common restart with the codes of the requested ratio with the drift applied.

The drift value is the live tail current over the stored one for the ratio in use, band steps included, updated all the time while in lock. The tail current is taken as proportional to (16 + band)(11776 + fine), from the tail DAC's 16 fixed and 1 to 63 switched units and its fine range of 0.92 to 1.08. Between requests the code store multiplies every ratio's stored current by the drift and solves for band and fine, so a wake-up or a ratio change waits for no arithmetic. Each multiply and divide takes 54 cycles, one bit a cycle, so that no path between flip-flops holds more than one adder, and a round of the drift and the four ratios takes about 500 cycles. A drift of 1.0 leaves every code as stored, so setting it at the end of calibration makes the stored codes of every ratio ready at once, and a change requested right after start-up does not wait for a round. A stored fine code within 1% of a rail is the exception and waits for the solver, which steps its band.

With the ring 0.3% faster than at calibration the drift read 32668 against 32768 / 1.003 = 32670. A further 0.1% shift during standby was corrected at the second reading after the release, and the gate opened 52 cycles after the write that cleared standby. With the ring unchanged the ring was released 34 cycles after the write (wake-up flag, tails, selection, restart hold) and the gate opened 6 cycles after the release.

The wait for the tails is set by their wake-up time of 256 ns at tt from the model bench (schematic), with a quarter to spare for the other corners. The relock from standby can therefore not meet 16 reference cycles while the tails take that long. The logic bench (edge-by-edge model with the typical parameters at tt) measured 40 cycles from the wake-up write to the settled loop.

Ratio change
------------

A write of a new ratio closes the gate, lowers ``arm``, sets the modulus while the dividers are held, loads the new ratio's codes with the drift applied, and restarts. The gate reopens after lock. A request for a failed ratio is ignored, and a request for a ratio not yet calibrated first calibrates every missing ratio with the gate closed. In the testbench the change from N = 32 to N = 24 started 92 ppm from the target and opened the gate 13 cycles after the write. The logic bench settled the first change to N = 20 in 13 cycles, right after a start-up with N = 32 midway between two bands.

Fine near a rail
----------------

When fine comes within 20 codes (1%) of either rail, the gate closes, the band is stepped with the fine code of equal tail current, and the common restart follows. A ratio whose fine code still lies within 1% of a rail at band 0 or 63 is marked failed. A failed ratio is reported in the status register and never enabled, so with it requested the sequencer halts with the gate closed. In the testbench a ring slowing by 3.5 ppm a cycle stepped the band from 12 to 13 and relocked, and a second device at band 63 marked its ratio failed and halted.

Timing constants
----------------

.. list-table::
   :header-rows: 1

   * - Constant
     - Cycles
   * - Bias settling after power-up
     - 64
   * - Tails after wake-up, before the restart
     - 27
   * - ``arm`` low in a restart
     - 4
   * - Tracking after lock before the calibration is stored
     - 256
   * - Time for lock to return before a restart
     - 4
   * - Longest acquisition before a retry
     - 4096
   * - Failed acquisitions before the fine code is counted again
     - 4
   * - Full-scale readings of one sign before a frequency probe
     - 12

Standby current
---------------

``pemtick/logic_power.py`` maps ``pemtick_ctrl`` to the kit's standard cells with Yosys and adds the leakage of every cell to the switching of the cells still clocked in standby (Liberty internal energy of their clock pins plus C V^2 f of the pins, at 100 MHz). It is an estimate, without wires or clock tree, with data pins taken as still.

.. list-table::
   :header-rows: 1

   * - Corner (Liberty)
     - Leakage
     - Clock internal
     - Clock pins
     - Total
   * - tt (typ_1p20V_25C)
     - 0.7 uA
     - 15.8 uA
     - 3.0 uA
     - 19.5 uA
   * - ss (slow_1p08V_125C)
     - 3.5 uA
     - 14.1 uA
     - 2.5 uA
     - 20.1 uA
   * - ff (fast_1p32V_m40C)
     - 1.5 uA
     - 17.8 uA
     - 3.6 uA
     - 22.9 uA

The netlist has 4876 cells and 622 flip-flops (73600 um2 of cells in the tt Liberty), of which 7 stay clocked. Yosys maps every falling-edge flip-flop with a clock inverter of its own, so the script merges them into one before mapping, as a clock tree would.

Testbench and d_cosim wrapper
-----------------------------

The testbench drives five copies of ``pemtick_ctrl``, each with a behavioural ring, divider and converter in ps: the ring frequency follows the tail-current law above, the first divided edge comes N ring periods after the release, each injection removes half of the error from a null 200 ps after the reference edge, and the converter reads 6 stages of 3 ps. One copy has a ring too slow for N = 32 and a divider that drops pulses above 2.85 GHz, one sits at band 63 for N = 20 with no other ratio in range, one has a fine DAC at half its assumed gain, and one starts from the preset straps. It also compares the d_cosim wrapper with the top on every cycle of the main copy. It printed 95 passed, 0 failed.

The reset test holds ``rst_n`` low for 100 ns with both clocks running, releases it and counts every output bit of two d_cosim wrappers (product and preset straps, bus idle) that is X or Z 200 ns later. It printed ``unknown_outputs = 0``.

``rtl/pemtick_ctrl_cosim.sv`` puts the top on one input vector and one output vector for d_cosim, and keeps the last defined level of both clocks, because an adc_bridge drives X between its thresholds. A deck lists ``din`` from bit 59 down and ``dout`` from bit 49 down.

The loop decks run the logic as a Verilator model (``rtl/build/pemtick_ctrl_cosim.so``), because d_cosim with Icarus stopped advancing at the first time point with this top, in a deck of the logic alone too. ngspice's Verilator shim sets and reads port bits with int shifts and loses every bit above 31, so ``rtl/pemtick_ctrl_spice.sv`` splits both vectors in halves of 30 and 25 bits. vlnggen writes the port order into its headers, and the loop bench refuses a model whose order is not ``din_high``, ``din_low``, ``dout_high``, ``dout_low``, so a deck still lists ``din`` from bit 59 down. The smoke deck holds the reading half a stage late from preset straps, and align climbs one code a reading from the fourth cycle, lock and the gate follow four zero readings, and tracking skips once in eight cycles.

.. list-table::
   :header-rows: 1

   * - ``din`` bits
     - Signal
     - ``dout`` bits
     - Signal
   * - 0
     - ``ref_clk``
     - 5:0
     - ``band``
   * - 1
     - ``div_clk``
     - 16:6
     - ``fine``
   * - 2
     - ``rst_n``
     - 25:17
     - ``align``
   * - 3
     - ``sign``
     - 27:26
     - ``mod``
   * - 9:4
     - ``mag``
     - 28
     - ``arm``
   * - 10
     - ``test_preset``
     - 29
     - ``skip``
   * - 12:11
     - ``test_ratio``
     - 30
     - ``inj_en``
   * - 18:13
     - ``test_band``
     - 31
     - ``gate_en``
   * - 29:19
     - ``test_fine``
     - 32
     - ``analog_en``
   * - 38:30
     - ``test_align``
     - 33
     - ``locked``
   * - 39
     - ``reg_write``
     - 49:34
     - ``reg_rdata``
   * - 43:40
     - ``reg_addr``
     -
     -
   * - 59:44
     - ``reg_wdata``
     -
     -

Make targets
------------

.. list-table::
   :header-rows: 1

   * - Target
     - Action
   * - ``make -C rtl`` (``all``)
     - Builds the Verilator model of ``pemtick_ctrl`` for the loop decks
   * - ``lint``
     - Verilator ``-Wall`` of both wrappers and Yosys synthesis with no latch
   * - ``smoke``
     - ngspice smoke deck of that model in d_cosim
   * - ``reset``
     - Reset test of ``pemtick_ctrl``
   * - ``ctrl``
     - Testbench of ``pemtick_ctrl``
   * - ``test``
     - All of the above

The loop bench runs ``pemtick_ctrl`` in both its runs, started from the straps as a preset start at the restart's codes. The tracking module of the earlier loop, its wrapper, testbench and smoke deck are gone.
