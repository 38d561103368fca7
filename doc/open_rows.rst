Open rows
=========

Every row of the specification that is not met stands in ``signoff/pending``. For each one this page keeps the best figure so far and the attempts made on it, oldest first, with the run that gave each figure. All figures come from schematic simulations or from the model fed by them. The flow rows (``route_violations``, ``setup_slack``, ``hold_slack``) are absent, because the flow is not built yet, so nothing has been tried on them.

Whole loop
----------

The rows ``lock_typical``, ``lock_corners``, ``edge_error``, ``reference_spur`` and ``model_agreement`` come from the loop bench and share its attempts.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - What was run
     - Result
   * - 1
     - Ten transistor cycles of the whole IP from a restart at the tuning deck's codes, one run a corner (CI run of 24d7b86)
     - Locked at tt, ss and ff with edge errors of 0.58, 0.73 and 2.75 ps and spurs of -39.8, -35.2 and -40.9 dBc, 23.3 mW at tt. The ss run corrected its 10 ps step by +1.26 ps, the wrong sign, and the form was not yet the two-run form, so the rows were reopened
   * - 2
     - The two-run form (settling run beside an eight- to ten-cycle transistor run) from a restart at the tuning deck's fine code (CI run of d0a4575)
     - No figure at any corner. The section ran about 1% fast at that code and slipped a ring period, so the null lay outside the align line (-412 ps at tt, -483 ps at ff). At ss the code search stopped at band 16 on a deck that asked for six edges where the band makes four or five
   * - 3
     - Fine trimmed on the section's own free-running period before the restart, div delayed by two inverters, four edges enough in the code search (this tree)
     - The null lies inside the line at every corner (align 266, 318 and 119 of 511). At tt the transistor run made 33 edges in its first cycle and ended unlocked, with 0.53 ps, -38.5 dBc, 23.41 mW and a model difference of 16.9% (CI run of b146ed7), and the settling run did not lock (46.5 ps, -20.6 dBc). At ff the injection fit found no stable null, so ff gives no lock, edge error, spur or model figure. Both failures follow the step from the restart's code to its second trim, which the next attempt removes. The ss figures are in the README's results table
   * - 4
     - One fine code for the restart, the injection run and both runs, trimmed from two free-running runs of the section timed 10 to 16 ns after release, and ``pemtick_ctrl`` in both runs (one-bench runs ``build/loop-tt``, ``-ss``, ``-ff``; the tt and ss settling runs by a driver of the bench's own functions)
     - ff locked in both runs (2.99 and 1.52 ps, -39.7 and -49.3 dBc). At tt the settling run locked in 8 cycles (0.60 ps, -54.2 dBc) and the transistor run held the step (0.61 ps, -38.4 dBc, 23.41 mW) but made 33 edges in its first cycle, because the logic's outputs stayed undefined for the first nanosecond (mended since, 32 and 32 edges in a two-cycle rerun). At ss the transistor run locked (0.84 ps, -33.9 dBc) and the settling run stopped at 627 ns with a vanishing time step. The model differed by 19.4, 8.8 and 34.6%. In the CI run of 8ca2d3e, with the start-up mended and the ss settling run at forty Newton iterations, both runs locked at every corner (edge error 1.30, 2.95 and 2.92 ps, model difference 9.20, 16.79 and 18.74%), which meets lock_typical, lock_corners, edge_error and model_agreement; the spur at ss, -33.92 dBc on the transistor run, stays open
   * - 5
     - The same bench with align_delay's three coarse groups back, and a Gear form of the settling run for a first form that stops on a vanishing time step (CI run of 6b82dab)
     - Both runs locked at every corner, the ss settling run in its Gear form after the first stopped at 537 ns. Edge error 0.83, 3.26 and 2.92 ps, model difference 9.19, 16.79 and 18.80%, 23.41 mW at tt. The spur stays at -38.44, -33.92 and -39.69 dBc on the transistor run, so reference_spur stays open

The spur also carries the injection attempts of the injection bench, none installed yet: a fifth of a ring tail with the old pulse (9.6 ps of output TIE), two fifths with an 84 ps pulse (15.9 ps), a quarter of a tail (4.9 and 8.7 ps at tt and ss) and the stage-3 tap with a tail mirrored from the DAC (4.4 and 7.2 ps, -41.6 and -38.9 dBc on the injection bench), which broke the top band's convergence at tt.

Relock and ratio change
-----------------------

The rows ``relock``, ``ratio_change`` and ``ratio_change_pulse`` come from the model bench, which runs the RTL under cocotb with the parameters that it measures at the corner.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - What was run
     - Result
   * - 1
     - Model bench at tt, ss and ff (CI run of d0a4575)
     - Start-up never opened the gate in 100005 cycles at tt and ff, and the ss run stopped at its wake-up deck, so no figure
   * - 2
     - The typical case in the logic bench, with the release held 27 cycles for the tails
     - Relock from standby in 40 cycles against 16, set by the tails' 256 ns wake-up. A partial ratio tour settled changes in up to 129 cycles, narrowest pulse 49.36%
   * - 3
     - Frequency probe and code store repairs in the logic, a faster bias wake-up tried on the bias block alone, model bench at tt on this tree
     - The first change to N = 20 now settles in 13 cycles in the logic bench. The wake-up changes left an offset or an undershoot that decays with the bias loop's 200 ns, so none was installed. The model bench's start-up still never opens the gate, because align_delay's coarse offsets put the null outside the line at N = 20 to 28 (``align_coarse``)
   * - 4
     - Model bench at tt, ss and ff on this tree (one-bench runs build/model-tt, -ss, -ff), with the section trim of the loop bench and the wake-up run's Gear form at ss, then the start-up traced cycle by cycle on the tt parameters and prototyped on copies
     - Every corner ran through, and start-up still never opened the gate. The model's inferred advance of the counted edge, -2.06 ring periods, puts the null 839 to 942 ps beyond the line at every ratio. With no advance, one 790-unit coarse group at every ratio and the two logic fixes (align's one-code step near zero, now installed, and the drift division's latched ratio, now installed) the gate opened at cycle 68819, every ratio change settled within 17 cycles (narrowest pulse 49.94%), and relock took 54 to 133 cycles, over 16 at the +10 K wake-ups and near the tails' 40-cycle floor at the others. The zero advance and the group are not installed (design notes, Model)
   * - 5
     - On a copy not installed (branch ``wip/integration``): the release block in the IP, one fixed coarse group of 722 units in align_delay, no advance in the model, the bias kept on in standby with the counter's and align line's standby paths closed, then the stage-3 output tap with the DAC-mirrored injection tail (one-bench model runs at tt and ss)
     - Before the injection change the start-up opened the gate at tt and ss, every ratio change settled in 13 cycles (narrowest pulse 49.97% at tt and 49.93% at ss), the tails woke in about 40 ns and relock took 123 cycles at tt, because the ring moves 1008 ppm/K and the 10 K warmer wake-ups start about 1% off (27 and 31 cycles after the colder ones); at ss one warmer wake-up did not relock in 400 cycles. With the injection change the tt start-up never opened the gate again, and the loop's model difference at ss rose to 25.57%, so none of it is installed

Logic bench
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - What was run
     - Result
   * - 1
     - ``pemtick_ctrl`` against the typical case (CI run of d0a4575)
     - 8 of 20 cases failed
   * - 2
     - A step of fine by 26 or 8 codes after eight pairs of readings saturated the same way
     - No failing case passed, and R2 failed at 400 cycles instead of 113, so the rule was removed
   * - 3
     - Frequency probe after 12 full-scale readings, one code a half stage near zero, stored codes ready at once after calibration (this tree)
     - 5 of 20 fail: relock from standby (40 cycles), S6 (118 cycles), M2 (the typical case's null 13 ps from the line's end), and S4 and the temperature ramp, where a 1 K step of the case moves the ring 10 ps in one cycle

Output gate
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - What was run
     - Result
   * - 1
     - Gate bench with an ideal clock three times stronger than the ring
     - Runts of 36.5% at ss and 45.0% at tt, then met after the first latch's level, swing and tails were raised. The review found the clock unlike the ring (L5, L6)
   * - 2
     - Ring-clocked gate bench, second latch on its own clock pair (CI run of d0a4575)
     - 46.19, 21.96 and 48.12%, and the pair stopped 54 ring runs at tt
   * - 3
     - The same bench with the pair reverted (one-bench runs)
     - 45.52, 7.26 and 47.26%. At ss the first pulse after a change to 2.0 GHz comes while the replica is still settling
