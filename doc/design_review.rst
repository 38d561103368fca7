Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan and who worked concrete cases through it. A second reading of the plan added cases S1 to S6. The first transistor loop was then read against its netlists, benches and logs (cases L1 to L14), the revised plan once more (cases M1 to M5), and the first integrated logic and model with the third revision of the plan (cases T1 to T15). The table keeps each fault that held, its fix, and the test or run that covers it. Where the covering part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After standby or any restart the two CML dividers and the counter start in any state, so the terminal count can fall on any of 32 ring cycles and most wake-ups start far outside the converter's and the align range.
     - critical
     - Dividers and counter reset to the state just after terminal count while the ring is held, and the ring is released at a reference edge. Every restart uses this step. The loop bench starts from this restart.
     - ``divider.first_edge_count`` (divider bench), the restart inside the loop bench, and the restart bench (``make restart``), now run through the release block at N = 20 and 32. The four states at tt ran again through the release block with the converter off: at N = 20 every state makes its first divided edge at ring edge 20 with the null at 794 ps, and at N = 32 three states count 33 edges and the fourth stopped on a vanishing time step, so the row stays open (``restart_bench``, ``restart_retime``). The model's relock row with the divider state drawn at random is pending
   * - R2
     - A band search over 64 cycles leaves up to 156 ps of drift per reference period, far beyond what injection and tracking can pull, so start-up and a first ratio change cannot lock.
     - critical
     - Band search over 256 cycles, a counted fine search over 1024 cycles, and tracking to convergence for every ratio at start-up, with band, fine and align stored for each ratio.
     - Logic bench cases ``startup_all_ratios`` (passes) and ``midway_start_then_first_change`` (passes: the first change to N = 20 settles in 13 cycles). The model rows ``ratio_change`` and ``ratio_change_pulse`` run in the model bench, but its ratio tour on the RTL does not finish (pending)
   * - R3
     - A fine range of 4% cannot hold calibration error plus temperature drift, and nothing re-centres the band or reports a ratio that runs out of range.
     - major
     - Fine range of 8% in 11 bits, band chosen with the settled fine code nearest mid-range, band stepped with the gate closed near a rail, ratio marked failed at a rail, gate closed on loss of lock.
     - ``tail_dac`` fine range in the ring bench; logic bench cases ``unreachable_ratio`` (passes), ``fine_beyond_band_reach`` (passes) and ``temperature_ramp`` (fails, listed under ``logic_failures``)
   * - R4
     - At 50 points a ring cycle trap integration shifts the ring by 13 ps a reference period, and 30 cycles hold only three tracking decisions.
     - major
     - 200 points a ring cycle, a start in lock with a 40 ps phase error at a known edge, 20 cycles, figures over the last 8, and the two-run form where a corner takes over 30 minutes.
     - ``loop`` bench at every corner with its CPU minutes, in the two-run form: the settling run with behavioural oscillator and dividers over 64 cycles beside seven transistor cycles started in lock, both with ``pemtick_ctrl`` in d_cosim. Halving the step of the landed ten-cycle run at tt (``make loop-half-step``) moved the edge error from 0.59 to 0.47 ps. The two-run bench has not been halved yet
   * - R5
     - The edge-error budget missed the larger correction after a skip and the limit cycle of a coarse align step.
     - major
     - Align step of 0.5 ps over at least 160 ps, result taken on the falling reference edge, fine stepped only on two agreeing post-skip readings, budget redone with (1 + k) times the drift.
     - ``align`` bench (step and range), ``pemtick_tracking`` in ``rtl/`` with the control testbench, ``loop.edge_error_ps`` over the three transistor cycles after the step and the settling run's last 8; the model's 2000-cycle figure is not printed yet
   * - R6
     - A ring whose top band reaches 4.4 GHz on the typical schematic falls to 3.7 to 4.0 GHz at ss, and a drawn ring keeps only 0.45 to 0.8 of that.
     - major
     - Band range of at least 1.8 to 5.3 GHz on the typical schematic, a 6-bit band DAC, loads sized for the top current at ss.
     - ``range_high`` and ``band_overlap`` at ss and ff on the schematic; on the extracted ring once it is drawn (not yet)
   * - R7
     - The lost-reference flag clears itself before the reference-clocked logic acts, and its sample sits inside the reference toggle's window every cycle.
     - major
     - Sticky flag set in the divided domain and cleared only by the sequencer, gate enable taken from the sequencer, toggle sampled on the falling divided edge.
     - Logic bench case ``reference_stop_at_eight_phases`` (passes). Case ``divided_edge_in_synchroniser_window`` (passes): 10^4 locked cycles with the detector's flags changing 50 ps before the synchronisers' edge, inside a window of -200 to +100 ps whose first flip-flops resolve from a seeded draw, then 8 stops of one and of four edges
   * - R8
     - cml2cmos and the counter rated to 0.8 GHz drop pulses while band search probes faster bands, so the search walks to the top band and marks a reachable ratio failed.
     - major
     - Rate cml2cmos and the counter to the top band divided by 4 at every corner, and treat a count that falls as the band rises as a counting fault.
     - ``divider.tspc_ring_mhz`` (the whole chain on the ring at band 63 and fine 2047) and ``divider.tspc_fmax_mhz`` (the counter on a stand-in above the ring's top) at every corner. The logic bench's case ``divider_drops_fast_bands`` passes
   * - R9
     - Stacked CML and CMOS-driven HBT inputs do not fit the supplies at the cold, low-supply end.
     - minor
     - Single-level CML in every cell, enables into the vcc domain through a MOS stage, injection pulse delivered at vcc levels.
     - ``gate`` bench and ``pulse`` bench at every corner; the cold low-supply crossing is not run yet
   * - R10
     - The standby figure cannot see the logic, whose clocked flip-flops draw more than the transistors.
     - minor
     - Gate the controller's clock in standby except the wake-up detector, and add the logic's current from the flow's power report.
     - ``standby_current`` in the model bench, with the logic's term estimated from a Yosys netlist and the kit's Liberty (19.5 uA at tt, against 815 uA for the transistors)
   * - S1
     - The logic's delay in releasing hold can leave the divider whole ring periods off the reference, beyond what align and the converter can absorb.
     - major
     - Retime hold and divider reset from the raw reference in a transistor block matched to the pulse generator.
     - ``circuits/release.sp``, run in the restart bench at N = 20 (tt, ss, ff) and N = 32 (ss). The first divided edge lands 28 to 223 ps from its settled place, not yet within one converter stage, and release is not yet in the IP (``restart_bench``, ``restart_retime``)
   * - S2
     - After a lost reference the codes stay frozen until lock, while a temperature change since the loss can keep lock from returning.
     - major
     - Release the code freeze when the restart begins and keep the gate closed until lock.
     - Logic bench case ``lost_reference_restart_after_drift``, which passes
   * - S3
     - A reference gap shorter than four periods escapes the lost-reference flag, and the first returning edge injects at once and can shorten a high phase to 37% of the period.
     - major
     - Pass injection only in a divider-timed window, and at the first missed edge block injection and close the gate until a restart has locked.
     - Logic bench case ``short_gaps_block_injection`` (passes: the divided-clock detector drops injection at the first missed edge). The divider-timed window in pulse_gen is not built (``injection_window``)
   * - S4
     - Stored codes cannot serve both standby and the drift shift of a ratio change once the die has warmed.
     - major
     - Keep the calibration codes fixed and hold one common drift value, band steps included, applied at every restart.
     - Logic bench case ``ratio_change_after_warming``, which fails because its loop is not locked when the case starts (``logic_failures``)
   * - S5
     - A phase step that slips the divider by one ring period leaves the loop out of lock for good, because loss of lock has no restart.
     - major
     - On loss of lock freeze fine and align, and run the common restart with the last good codes if lock has not returned within a few cycles.
     - Logic bench case ``divider_slip_restarts`` (passes)
   * - S6
     - With fine stepped only on two agreeing post-skip readings, the first frequency correction after a wake-up comes at about cycle 17, after the 16-cycle relock limit.
     - major
     - During acquisition hold align at its stored value and step fine from every injected reading, and run the relock row with the ring frequency shifted by the expected standby temperature change.
     - Logic bench case ``wake_after_temperature_change``, which fails (relock in 118 cycles), and the ``relock`` model row (pending)
   * - L1
     - Tracking never acts in the run that judges edge error and spur, and the settling run ran at tt alone, outside CI.
     - critical
     - The settling run moves into the loop bench at every corner, beside the transistor run, which starts one fine step off. The figures are the worse of both runs, each printed under its run.
     - ``loop`` bench at tt, ss and ff. In the CI run of 8ca2d3e both runs locked at every corner, and the worse of the two gave edge errors of 1.30, 2.95 and 2.92 ps
   * - L2
     - A 10 ps step at edge 1 read a -15 ps correction, and a wrong-signed correction at ss still printed locked = 1.
     - major
     - Every correction and code printed, the right sign folded into locked, k taken from the step response.
     - ``loop`` bench printout. The -15 ps came from the restart transient (k fitted at 0.98 to 1.04 at tt), and the claim of overcorrection is withdrawn. The stepped edge must move later than the transient
   * - L3
     - The converter starts balanced in the loop deck, so conversion 0 can move align by up to 24 ps.
     - major
     - Start the converter from its reset state and print the codes.
     - ``loop`` bench: a converter run replays the restart's last timing with the PFD reset and its state starts the transistor run
   * - L4
     - The output gate taps the injected node, and the injection tail is the same for every band (k from 0.4 to 0.9).
     - major
     - Gate on stage 3, divider off the injected node, injection tail mirrored from the band current.
     - ``injection`` bench. The stage 3 tap with a mirrored tail (k 0.39 at tt, 0.54 at ss) is built but not installed, because it broke the top band's convergence at tt (``injection_kick``)
   * - L5
     - The gate bench never switched the gate near a period change.
     - major
     - Enable edges at 16 phases within three periods of each change, made as a ratio change makes it.
     - ``gate`` bench on the ring. 46.19, 21.96 and 48.12% at tt, ss and ff, so ``gate_min_pulse`` is pending
   * - L6
     - The divider and gate benches were clocked by an ideal stand-in three times stronger than the ring.
     - major
     - Clock both from ring_core with its replica, DAC and bias, at the 3.2 GHz code and at band 63.
     - ``gate`` and ``divider`` benches on the ring at tt, ss and ff. The divider bench runs the chain at the 3.2 GHz code and at band 63 with fine 2047, where the counter divides by 5 to 8 at 1465, 1066 and 2059 MHz (tt, ss, ff, one-bench runs), and keeps a stand-in clock only above the ring's top
   * - L7
     - The top band has too little margin for layout: 4.24 GHz at ss on the schematic.
     - major
     - 4.6 GHz at ss on the schematic, hold dummies no larger than convergence needs.
     - Left to the layout work (``top_band_margin``)
   * - L8
     - The fine DAC can fold at a carry under mismatch.
     - major (estimate)
     - Seeded mismatch run across every major carry, thermometer upper bits where it folds.
     - Left to the layout work (``fine_dac_carries``)
   * - L9
     - The magnitude's zero moves under mismatch and toggles lock.
     - major
     - Mux chains split into units, loss of lock only on two successive large readings, a magnitude symmetry figure in the mismatch run.
     - ``p2d`` bench rows ``magnitude_symmetry`` and ``magnitude_bubbles`` (12 samples, both pending), and the lock detector of ``pemtick_ctrl`` (``make -C rtl ctrl``)
   * - L10
     - The 0 ps offset was a tie on a 0.25 ps grid with ideal drivers, and the PFD outputs fell 28 ps apart.
     - major
     - Drive refd and div through the IP's own drivers and loads, print resolution and hysteresis, clear the PFD outputs together.
     - ``p2d`` bench: offset 0.15, 0 and 0.6 ps at tt, ss and ff with resolution and hysteresis printed, 2.5 ps worst in 12 samples, PFD clear skew 1.5 to 2.3 ps
   * - L11
     - CI could not hold the rest of the specification in its time.
     - major
     - Rows longest bench first, the loop's two runs side by side, each run's CPU recorded.
     - CI prints the CPU minutes of every run and its wall time (README)
   * - L12
     - The ring's stages do not reach their swing at 3.2 GHz (about 125 mV against 350 mV).
     - major
     - Report the swing and take it into the jitter estimate.
     - ``ring`` bench prints the swing at every band, and the ``model`` bench takes the measured swing (116 mV at tt) into its jitter estimate
   * - L13
     - align_delay cannot reach the null at N = 20.
     - critical
     - A coarse offset set with the modulus.
     - Restart bench through the release block (state 00, converter off). At tt the null lies at 794, 780 and 793 ps of align delay at N = 20, 24 and 28, so one coarse group of 790 units, on below N = 32, would centre the line there (about 110 ps inside both ends), and at N = 20 it would leave the null 68 ps inside the line at ss and 69 ps at ff. It is not installed, because the model bench's standby deck stopped at tt with it, and the three earlier groups stay. At N = 32 the release block's restart counts one ring edge late and puts the null 316 ps above the line's end, which needs the release retimed (``restart_retime``). ss and ff at N = 24 and 28 and the four divider states are not run (``align_coarse``)
   * - L14
     - Every injection kicks the ring's edges by about 20 ps even at the null.
     - critical
     - Output TIE over a reference cycle held to 5 ps by a shorter pulse, injection at the crossing and a k from the relock budget.
     - ``injection`` bench and the loop bench print ``tie_pp_ps``: 15.3 ps at tt on the installed circuits, 4.4 and 7.2 ps at tt and ss with the attempt kept aside (``injection_kick``)
   * - M1
     - Nothing closes the gate while the reference is missing.
     - critical
     - A divided-clock detector that drops injection and closes the gate at the first missed edge, sticky until the restart.
     - Logic bench cases ``reference_gaps_at_eight_phases`` (gaps of 1, 3 and 100 edges at 8 phases, narrowest pulse 49.998%) and ``lost_reference``, both passing
   * - M2
     - Acquisition turns an align error into a frequency error.
     - critical
     - Align searched first, fine stepped from a post-skip reading less the injected one, settling counted to the last correction above 5 ps.
     - Logic bench case ``align_off_after_wake`` (fails, ``logic_failures``) and the model's relock scenario (pending)
   * - M3
     - CI cannot meet its time as scheduled.
     - major
     - Budget from the measured path, two faults a configuration aimed at short benches.
     - CI wall and CPU table in the README
   * - M4
     - A circuit fault on ring_core stops being caught once the ring is drawn.
     - major
     - The model-moving fault aims at a block that stays schematic.
     - Not covered: no slip in a schematic block was found that moves the jitter estimate past 5 ps while the model bench still gives a figure. Weaker injection stops the injection fit, and a tail DAC slip that raises the measured fine gain the 25 times that the deterministic part needs defeats the section trim, so no model fault is entered (``fault_circuit_model``)
   * - M5
     - The standby row would read another bench's result.
     - major
     - The model bench computes the logic's term from a Yosys netlist and the kit's Liberty.
     - ``model`` bench, ``pemtick/logic_power.py``
   * - T1
     - Reset and power-up can hand the channel runts, because the output gate's latches have no clear.
     - critical
     - out_gate takes hold and closes both latches while the ring is held; the release block raises hold at least 2 ns after arm or en falls.
     - Not installed: ``aside/gate_hold_and_standby.patch`` with the gate bench's start with open latches and sixteen resets in lock (``gate_hold_and_standby``)
   * - T2
     - The gate can open at a ratio that is no longer requested, or after standby was requested.
     - major
     - A pending request is taken in every state, and the gate opens only at the requested ratio with no request pending.
     - Not built yet: logic-bench cases of standby during a change and of two changes 1 to 8 cycles apart
   * - T3
     - The bias goes off in standby, so the tails wake far too slowly for a 16-cycle relock.
     - critical
     - The bias core stays on, its legs and every tail path are switched while the gate lines keep their charge.
     - Not installed: ``aside/standby_bias_on.patch``, model bench wake-up figures (``standby_bias_on``)
   * - T4
     - The ring's frequency at a fixed code moves about 800 to 1100 ppm/K (the ring slows as it warms).
     - critical
     - Two thirds of the swing resistor in rhigh.
     - Not installed: ``aside/ring_range_and_slope.patch`` with the ring bench's slope row (``ring_temperature_slope``, ``model_tempco``)
   * - T5
     - The release block is not in the IP, and its MOS delay follows the corners.
     - critical
     - rppd and MIM timer ended by an npn13G2 threshold; the block in the top cell and every deck; one fixed align insertion.
     - ``release`` bench at tt, ss and ff for the new timer (still +64 and -68 ps at ss and ff, ``restart_retime``); the block in the IP is not installed (``aside/release_in_ip.patch``, ``restart_bench``)
   * - T6
     - The model cannot start up at any corner, because it infers the null from a rule of its own.
     - critical
     - The model takes each ratio's null from the restart measured at the corner.
     - Not built yet: ``relock``, ``ratio_change``, ``ratio_change_pulse``
   * - T7
     - The converter's decision depends on its drivers, and the row's bench does not drive it as the IP does.
     - critical
     - Matched refd and div drivers (the counter's stages sized as align_delay's), wider PFD and PDC units, and the p2d bench driven through align_delay and tspc_counter.
     - ``decision_offset``, ``decision_offset_mismatch`` and ``decision_offset_crossings`` (p2d bench); the model bench's own run still drives it otherwise
   * - T8
     - The jitter estimate gives the tail chain's in-band noise almost no weight and leaves the skip pattern out.
     - major
     - Signed effective ISF summed coherently, skip pattern from the transistor run's edges.
     - Not built yet: ``jitter``
   * - T9
     - model_agreement checks the injection table alone.
     - major
     - The loop bench runs the model bench's characterisation and compares the model on those parameters.
     - Not built yet
   * - T10
     - The injection that meets the spur stops the logic's start-up.
     - critical
     - DAC-mirrored injection with the gate on stage 3, logic gains that assume no k.
     - Not built yet: ``reference_spur`` at ss (``injection_kick``)
   * - T11
     - The gate bench opens the gate during the ring's start-up, and the replica has not settled when the ring is released.
     - major
     - Gate opened four reference cycles after a release, ring held until the replica has settled.
     - Not installed: ``aside/gate_hold_and_standby.patch`` (20 ns of hold needed at tt and ss); ``gate_min_pulse`` stays at 7.26% at ss on the installed bench
   * - T12
     - Acquisition cannot read the drift that the plan allows, because the magnitude saturates at 18 ps.
     - critical
     - Six coarse Vernier stages behind the six fine ones, mag[11:0].
     - Not installed: ``aside/converter_reach.patch`` (reach 72 to 127 ps, ``converter_reach``)
   * - T13
     - With k of 0.3 to 0.7 the tail chain's noise breaks the jitter row.
     - critical
     - An rppd and MIM filter below 100 kHz between the band DAC's diode and the fine legs' gate line.
     - Not built yet: ``jitter`` at the installed k
   * - T14
     - With the temperature slope removed, the band DAC no longer spans both range ends.
     - major
     - Band DAC of 5.85 to 1, loads 18% wider, ring HBTs with three emitters.
     - Not installed: ``aside/ring_range_and_slope.patch`` (ss top 4.88 GHz against the plan's 4.6 GHz, ``top_band_margin``)
   * - T15
     - A reset in lock still cuts an output pulse, because en reaches hold at once.
     - critical
     - en passes the same wait as arm, and tail_en falls only with hold.
     - ``release`` bench: en to hold 3.47, 4.52 and 2.66 ns at tt, ss and ff; the block is not in the top cell yet (``restart_retime``)
