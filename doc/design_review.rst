Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan and who worked concrete cases through it. A second reading of the plan added cases S1 to S6. The table keeps each fault that held, its fix, and the test or run that covers it. Where the covering part is not built yet, the row says so and the part stands in ``signoff/pending``.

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
     - ``divider.first_edge_count`` (divider bench), the restart of the oscillator and divider section inside the loop bench, whose node voltages start the ten-cycle loop run, and the restart bench (``make restart``), which restarts the section with the converter from each of the four states of the two dividers. At tt every state gave its first divided edge at ring edge 32 and the same first three readings. ss and ff are not run yet (``restart_bench``)
   * - R2
     - A band search over 64 cycles leaves up to 156 ps of drift per reference period, far beyond what injection and tracking can pull, so start-up and a first ratio change cannot lock.
     - critical
     - Band search over 256 cycles, a counted fine search over 1024 cycles, and tracking to convergence for every ratio at start-up, with band, fine and align stored for each ratio.
     - Model rows ``ratio_change`` and ``ratio_change_pulse`` and the logic bench's start-up case (both not built yet)
   * - R3
     - A fine range of 4% cannot hold calibration error plus temperature drift, and nothing re-centres the band or reports a ratio that runs out of range.
     - major
     - Fine range of 8% in 11 bits, band chosen with the settled fine code nearest mid-range, band stepped with the gate closed near a rail, ratio marked failed at a rail, gate closed on loss of lock.
     - ``tail_dac`` fine range in the ring bench; the model's temperature-drift case and the logic bench's out-of-reach case (not built yet)
   * - R4
     - At 50 points a ring cycle trap integration shifts the ring by 13 ps a reference period, and 30 cycles hold only three tracking decisions.
     - major
     - 200 points a ring cycle, a start in lock with a 40 ps phase error at a known edge, 20 cycles, figures over the last 8, and the two-run form where a corner takes over 30 minutes.
     - ``loop`` bench at every corner with its CPU minutes. A whole-loop run costs about 40 ms of CPU a time step, so the bench uses the two-run form's ten transistor cycles started in lock. Halving the step at tt (``make loop-half-step``) moved the edge error from 0.59 to 0.47 ps. The settling run with behavioural oscillator and dividers over 200 cycles is the ``settling`` bench (``make settling``), run at tt only and not yet part of the loop bench's figures (``settling_run``)
   * - R5
     - The edge-error budget missed the larger correction after a skip and the limit cycle of a coarse align step.
     - major
     - Align step of 0.5 ps over at least 160 ps, result taken on the falling reference edge, fine stepped only on two agreeing post-skip readings, budget redone with (1 + k) times the drift.
     - ``align`` bench (step and range), ``rtl/pemtick_track.sv`` and its testbench, ``loop.edge_error_ps`` over the last 8 cycles; the model's 2000-cycle figure is not built yet
   * - R6
     - A ring whose top band reaches 4.4 GHz on the typical schematic falls to 3.7 to 4.0 GHz at ss, and a drawn ring keeps only 0.45 to 0.8 of that.
     - major
     - Band range of at least 1.8 to 5.3 GHz on the typical schematic, a 6-bit band DAC, loads sized for the top current at ss.
     - ``range_high`` and ``band_overlap`` at ss and ff on the schematic; on the extracted ring once it is drawn (not yet)
   * - R7
     - The lost-reference flag clears itself before the reference-clocked logic acts, and its sample sits inside the reference toggle's window every cycle.
     - major
     - Sticky flag set in the divided domain and cleared only by the sequencer, gate enable taken from the sequencer, toggle sampled on the falling divided edge.
     - Logic-bench cases on a stopped reference (not built yet)
   * - R8
     - cml2cmos and the counter rated to 0.8 GHz drop pulses while band search probes faster bands, so the search walks to the top band and marks a reachable ratio failed.
     - major
     - Rate cml2cmos and the counter to the top band divided by 4 at every corner, and treat a count that falls as the band rises as a counting fault.
     - ``divider.chain_fmax_mhz`` and ``divider.tspc_fmax_mhz`` at every corner. At tt cml2cmos with the counter divides correctly up to 1750 MHz against 1468 MHz for the top band divided by four. The logic bench's dropped-pulse case is not built yet
   * - R9
     - Stacked CML and CMOS-driven HBT inputs do not fit the supplies at the cold, low-supply end.
     - minor
     - Single-level CML in every cell, enables into the vcc domain through a MOS stage, injection pulse delivered at vcc levels.
     - ``gate`` bench and ``pulse`` bench at every corner; the cold low-supply crossing is not run yet
   * - R10
     - The standby figure cannot see the logic, whose clocked flip-flops draw more than the transistors.
     - minor
     - Gate the controller's clock in standby except the wake-up detector, and add the logic's current from the flow's power report.
     - ``standby_current`` with the logic term (not built yet)
   * - S1
     - The logic's delay in releasing hold can leave the divider whole ring periods off the reference, beyond what align and the converter can absorb.
     - major
     - Retime hold and divider reset from the raw reference in a transistor block matched to the pulse generator.
     - Not built yet. The loop bench releases hold through a kit buffer on the reference edge. The restart bench shows the ring's first period after release running about 100 ps long at tt, so the first two readings saturate, and at ff the same start-up delay made the restart count the wrong ring edge until the injection was delayed. The retiming block and its bench stand in ``signoff/pending`` as ``restart_retime``
   * - S2
     - After a lost reference the codes stay frozen until lock, while a temperature change since the loss can keep lock from returning.
     - major
     - Release the code freeze when the restart begins and keep the gate closed until lock.
     - Sequencer rule, not built yet (``logic_lost_reference``)
   * - S3
     - A reference gap shorter than four periods escapes the lost-reference flag, and the first returning edge injects at once and can shorten a high phase to 37% of the period.
     - major
     - Pass injection only in a divider-timed window, and at the first missed edge block injection and close the gate until a restart has locked.
     - Not built yet (``logic_lost_reference``, ``injection_window``)
   * - S4
     - Stored codes cannot serve both standby and the drift shift of a ratio change once the die has warmed.
     - major
     - Keep the calibration codes fixed and hold one common drift value, band steps included, applied at every restart.
     - Code store, not built yet (``logic_standby``)
   * - S5
     - A phase step that slips the divider by one ring period leaves the loop out of lock for good, because loss of lock has no restart.
     - major
     - On loss of lock freeze fine and align, and run the common restart with the last good codes if lock has not returned within a few cycles.
     - Sequencer rule, not built yet (``logic_sequencer``)
   * - S6
     - With fine stepped only on two agreeing post-skip readings, the first frequency correction after a wake-up comes at about cycle 17, after the 16-cycle relock limit.
     - major
     - During acquisition hold align at its stored value and step fine from every injected reading, and run the relock row with the ring frequency shifted by the expected standby temperature change.
     - ``relock`` model row, not built yet; the tracking logic's acquisition rule is listed as ``track_acquisition``
