Design notes
============

Each note records a design failure met while building the blocks, with its cause and the fix. Figures name the bench and corner that showed them, and all come from schematic simulations.

Bias
----

- The bandgap could rest at about 11 uA, because at low current neither core branch's diodes conduct and the amplifier sees no difference. A start-up released by an NMOS on the core node stopped there. The start-up now senses with an npn copy of the unit emitter, so it keeps kicking until the core diodes conduct.
- At -40 C that sense copy lost against its pull-down, so the kick stayed on and the output read 8% high. The copy is now full size and its pull-up and pull-down are 20 um long.
- A 5 mV systematic amplifier offset (about 10% of the PTAT term) came from load drains resting away from the mirror gate level. Half-size loads at half current removed it.
- With en low a thin-oxide amplifier NMOS saw the full 1.575 V of vcc at ff. Thick-oxide clamps with their gates at vcc now hold that drain near 1.0 V.

Oscillator
----------

- PMOS-only loads went into saturation or weak inversion at low tail current. The outputs rose above vcc in a common-mode oscillation and the stage lost gain. A 940 Ohm rppd in parallel with each thick-oxide PMOS load fixed it.
- The replica amplifier's 4/1 um PMOS mirror diodes saturated the HBT input pair at ss and left 121 mV of swing error. Diodes of 16/0.5 um removed it.
- A fine DAC of 12800 unit legs put about 400 pF on its gate line and settled in about 90 ns. It was replaced by 200 coarse units and a 6-bit sub-DAC.
- The sub-DAC legs ran 4 to 6% heavy from drain-voltage mismatch, which made the code non-monotonic by 3 LSB. Cascoded legs and a cascode diode fixed it.
- Unit-size switches in series with the large legs dropped 0.58 V and cut the top current by 23%. Each switch is now sized with its leg.
- A hold device with only twice the emitter area gave a nearly balanced held state, and Newton failed at the top bands. It now has six fingers.
- A wide pull-up on the hold node kicked it 0.17 V above vcc at release through its channel charge and delayed the restart. A separate weak driver now turns it off slowly, so hold must be high for at least 0.5 ns before release.
- In the ring bench a time step equal to the largest step sometimes stopped with a vanishing time step at ff, so the step is 1 ps. Crossings counted from t = 0 gave a wrong table and are now counted from the fall of hold.

Pulse generator
---------------

- A thick-oxide NMOS cannot steer a tail from a 1.2 V swing (VGS is 0.93 V at 50 uA), so the level shift to vcc uses an npn steering pair driven at full vdd swing.
- The steering pair's tail collapsed to 10 mV at the trailing edge of the pulse, because both bases were low together. The complement is now computed in parallel and rises with the starved node, so the bases overlap high at both edges.
- The first version gave a pulse 344 ps wide and 282 ps late from a chain of long-channel inverters. One current-starved stage fed from iref and a small output pair replaced it.
- With en low both outputs sat at vcc and left the ring's injection pair half on. A thick-oxide PMOS switch in the inj_p load and a weak pull-down now hold inj_p low.
- Matching the stage counts so that the starved stage alone set the width removed the window of the complement, and no pulse came out. That change was reverted.
- The IP had no injection-enable input, so the loop decks ORed the logic's inverted ``inj_en`` into ``skip`` with an ideal XSPICE gate. ``inj_en`` is now a pin of pulse_gen and of the top cell, and the pulse gate is a three-input NOR of ``skip``, the inverted ``en`` and the inverted ``inj_en``, with its PMOS stack widened by half. The pulse bench drops ``inj_en`` over one reference edge and counts no pulse there (``injection_off_pulses`` = 0 at tt), and width and delay are unchanged at 97.3 and 206 ps.

Output gate and buffer
----------------------

- The closing latch output (``stop_n``) first ran at 100 uA into 4.5 kOhm and crossed the shifted clock level about 60 ps into the next high phase, which left a 20% bump on q_n at closing (gate bench, tt). The second latch now runs at 200 uA into 2.5 kOhm (500 mV swing) and the clock preamplifier shift was raised to 360 mV.
- The first latch resolved a late enable edge too slowly, because its balanced level sat only 25 to 50 mV above the ring clock's low level, so the clock took the hold current while the latch was still deciding. With a slow 12 kOhm input stage this gave runts of 36.5% (ss) and 45.0% (tt). A 120 mV shift, a 260 mV swing, 200 uA a tail and a 50 uA input stage shrank the window that can still produce a runt from about 2 ps to 0.06 ps at ss.
- The last pulse of a burst was cut to 11 ps at ss, because the second latch sees the ring clock directly while the AND sees the preamplifier's delayed clock. The low level of ``stop_n`` now sits 170 mV below the AND clock's crossing point. The last pulse is still 3 to 5 ps short, about 48% of the period.
- The enable transistor loaded q_p alone and skewed the duty cycle by 1.5% at ss. A dummy transistor on q_n restored it.

Align delay
-----------

- Varactors with a 0.13 um channel had an off-state capacitance about twice the switched one, which gave 587 ps of insertion for a 0.38 ps step. Varactors of 0.15 by 1 um and a stronger driver brought the insertion to 225 ps for a 0.5 ps step (align bench, tt).
- With fast control inverters and a 3 um hold PMOS, switching all 511 units while ref was low pulled the ramp node from 1.2 V to 0.74 V, near the next stage's threshold, and it overshot to 1.57 V when they switched back. Control channels of 0.3 um and an 8 um hold PMOS limit the dip to 0.95 V at tt and 0.93 V at ss. A 1 um control channel left a bank unsettled at the next edge, with a 1 ps error.
- The four-finger driver gave about 10% less drive than a single-finger estimate (0.555 ps step), so it was resized to 6 um.
- Driving refd straight from the ramp node saved 30 ps of insertion but slowed the refd edge to 95 ps at code 511, so the three-inverter restore stays.
- At a 1 ps time step ngspice stopped with a vanishing time step at a code-change breakpoint. The bench moves its code edges 0.7 ps off the time grid.

Division chain
--------------

- The reset node of cml_div2 was driven from a 16 kOhm rhigh resistor at 50 uA and needed over 1 ns to settle at ss. A 1 ns reset with the clock held low left q_p low, and the first divided edge came at ring edge 29. It now uses 5.2 kOhm of rppd at 150 uA and settles in about 0.4 ns.
- The thin-oxide switch in that reset path had vcc on its drain with its gate at 0 V (1.575 V gate to drain at ff). A thick-oxide cascode with its gate at vcc stopped the tt operating point converging, so a thin-oxide cascode with its gate at vdd now holds the switch drain at or below 0.8 V.
- Taken from the top bit through two inverters, div came 184 ps after the counter clock. An inverted copy flop brings that to 103 ps.
- A 1.5/2.2 um cml2cmos driver gave 200 ps edges into the counter's clock load of about 60 fF. A 4/6 um driver gives about 60 ps edges and removed about 60 ps of chain latency.
- In the divider bench the DC start can leave div low, so asserting reset made an edge that was counted as a division. Edges are now counted only after rst falls.
- In the first whole-loop restart the first cml_div2 followed the ring at 3.2 GHz instead of dividing. The ring's taps swing only about 120 mV there, centred near vcc - 0.1 V, and the latches' clock pairs compare the clock with a level 175 mV under vcc, so the clock never went low. A clock input pair with 1.17 kOhm loads now restores the vcc-referenced 350 mV levels inside cml_div2 (divider bench at tt after the change: latency 380 ps, first edge at ring edge 32, 7.1 mW for the chain).

Converter
---------

- In vdl_stage the latch node and the output port were both named q, so the output inverter drove the latch and the magnitudes stuck. The latch nodes were renamed.
- The gated D-latch of the first PDC captured a still-undecided arbiter output, which its buffer reads as high, before the 300 ps reset ended. That gave a decision offset of -0.4 ps with no mismatch. A metastability filter now makes two grants, and a symmetric set/reset latch, enabled by the AND of both inputs and held about 100 ps after they fall, takes them.
- The PDC latency of about 490 ps exceeded the mux's delay, so the sign came after the mux data. The mux delay is now 12 inverters at 0.3 um length, about 900 ps.
- Under mismatch the PFD's set pulse was too short for the loaded up node and the latch never set. The pulse chain is now 5 inverters at 0.35 um length, about 200 ps.
- The skew between up and dn had a sigma of about 1.2 ps in mismatch runs, because the kit draws one length error for each device and small devices match poorly. The pull-up is now 6 um and the set NMOS 4 um, each split into six unit devices, which gives about 0.5 ps. That figure rests on the kit drawing an independent length error for each unit, so the split must also be drawn as separate devices in the layout.
- Arbiter kickback disturbed the Vernier line until each stage got its own tap inverter for the arbiter. A held latch enable then latched the arbiter flipping after stop fell and gave codes that were too large, so the grant now drives the latch directly with no hold.
- At a 50 ps largest time step the p2d bench gave non-monotonic codes, so it runs at 20 ps.
- In the mismatch run of the p2d bench sample 12 found no operating point. Both PFD latches sit balanced at DC (up and dn near 0.65 V at tt), and with that sample's mismatch Newton failed even with gmin and source stepping. The bench now starts the PFD from its reset state with .ic on up and dn, released at t = 0, and sample 12 converges at once.
- Samples 6 and 7 lost the sign_fall measure, which voided their runs. The PFD left its balanced start with dn set, so conversion 0 saw dn 5 ns early and set the sign low, and conversion 1 had no falling sign edge to time. The latency is now timed on conversions 2 and 3, after the presetting conversions.
- Under mismatch the magnitudes are poor even where the sign is right. Sample 7 reads -6 at -5 ps and 0 at +5 ps (0.9 ps step), and sample 1 shows 32 thermometer bubbles. No row covers the magnitude yet, and the mux delay chains and Vernier stages still need a matching check.

Whole loop
----------

- The first restart of the oscillator and divider section at tt put the divided edge only 207 ps after the reference edge, before refd even at align code 0 (225 ps of insertion). The second cml_div2 of that version did not divide, so the chain was four ring periods short in count and about 150 ps short in latency. With the mended divider (357 ps of latency at tt) the divided edge lands near 305 ps, and the align line's CMOS insertion delay, which tracks the CMOS half of the divider's latency over corners, puts the null near mid-code.
- In the same restart the output gate passed almost no pulses, for the same reason as the divider: its latches let the ring clock steal their tails at vcc, and the ring's 120 mV swing near vcc never reached that level. out_gate now has its own clock input pair with 1.17 kOhm loads (gate bench after the change: 48.7, 48.1 and 48.8% at tt, ss and ff).
- With the gate's buffer in place the operating point of the larger decks stopped converging at some bands, with Newton failing at the bandgap's core transistor after gmin and source stepping. Neither hold state of the ring, nor node sets from a neighbouring band, cured it everywhere. The loop bench now finds the bias block's operating point on its own first and clamps the bandgap's nodes to it with .ic while the larger deck finds its own, which converged at every band tried.
- The first closed ten-cycle run at tt (restart at the preset codes, logic in d_cosim) locked: 32 ring edges in every cycle, the logic's lock flag high, 22.8 mW. Every injection still corrected about 6.6 ps, and the one after each skip 13.5 ps, because the tuning runs, where the ring sees lighter loads, put the ring 0.064% slow in the whole section (312.70 against 312.50 ps). The bench now trims the fine code from the free-running period measured in the restart before the loop run.
- The plan's single transistor run of 20 cycles at 200 time steps a ring cycle would take well over an hour a corner at about 40 ms of CPU a step for 1450 devices (the restart of the section alone took 9 minutes for 52 ns). The bench uses the two-run form instead, and the settling run with behavioural oscillator and dividers is still to be built.
- The converter's Vernier step came out at about 3 ps rather than 4 ps, so the tracking logic's proportional steps (written for 4 ps a stage) are a third larger than the error they answer while acquiring. They still converge, because the gain stays below two.
- The clock input pairs of cml_div2 and out_gate, which the loop needs, cost the ring bench its operating point at some bands (19 at tt, 67 at ss, 1 at ff), with Newton failing at the bandgap's core transistor after gmin and source stepping. Starting each band with the ring held made ss worse (66 failed runs). Looser iteration limits, a transient operating point and a .nodeset of the bias nodes also failed at ss. The ring bench now finds the bias block's operating point first, with the ring, replica and DAC unpowered, and holds the bandgap's nodes there with .ic while each run finds its own point. Every band point then converged at tt, ss and ff (ring bench, ``signoff sim`` at each corner), and the bias nodes and frequencies matched unclamped runs at three codes within a microvolt and 2 ppm.
- In the mismatch run of the p2d bench, sample 12 finds no operating point (Newton loses node refd) and samples 6 and 7 lose their sign_fall measure, which voids them. The nine valid samples lie within 1.9 ps. The row stands in ``signoff/pending``.
- At ff the restart put the divided edge 207 ps after refd at mid code. The align line covers only 194 ps there (0.376 ps a step), so the null lies outside its range and the loop bench stops before the loop run. The divider latency falls to 295 ps at ff while the align line's insertion falls to 161 ps, so the two no longer cancel as they do at tt.
- At ss the ten-cycle loop run stopped at 33 ns with a vanishing time step in the replica's HBT, after the restart and presets had run normally. The loop at tt ran to the end and locked (edge error 0.59 ps, spur -39.8 dBc, 23.3 mW, 45.8 CPU minutes). The injection after the 10 ps reference step corrected the ring by -15.0 ps, more than the step itself, so one injection there removes about 1.5 times the error. The injection factor has not been fitted from a transistor bench yet.
- The restart bench at tt put the first divided edge at ring edge 32 from all four divider states, but 92 ps after refd, with fine trimmed and align set from an earlier restart. The ring's first period after release is 415 ps and the next ones 313 to 322 ps, against 312.4 ps in lock, so the first two readings saturate at magnitude 6 and only the third (1.1 ps, magnitude 2) lies in range. This is not fixed yet. The release must be retimed to the ring's start-up (``restart_retime``), and until then the tracking logic must not take the first two readings after a restart as a frequency error.
- The restart bench first stopped its transients 3 ns after the last reference edge. That left 0.11 ns after the third reading at tt, because ``update`` rises 1.55 ns after the divided edge and is 0.68 ns wide. The bench now runs 4.5 ns past the last reference edge.
- Halving the loop bench's time step at tt (``make loop-half-step``, 101 CPU minutes) moved the edge error from 0.59 ps to 0.47 ps, by 0.12 ps, within the 0.2 ps that the plan allows. The other figures moved by less than 0.3 ps and 0.1 dB.
- At ff the restart counted the ring edge at the injection instead of the one before it, so the divided edge came 207 ps after refd at mid code, outside the align range. After hold falls the ring's first period runs about 70 ps long and the next ten about 1% slow, and the first injection stretches it by another 30 ps, so the 32nd edge lands 110 to 150 ps after the null of the edge before injection, near half a ring period. At tt (pulse 203 ps after ref) the injections pulled it back, but at ff (148 ps) they pulled it on to the next null. Two unit inverters at the input of pulse_gen now delay the pulse by 46 ps at ff and 98 ps at ss. The ff restart then counts the edge before injection with the null 33 ps before mid code, and the ff loop locks (loop bench at ff). The margin is thin: at ff the 32nd edge still lands about 115 ps late, and at ss the null now sits at align code 482 of 511. The lasting cure is the retiming of the release (``restart_retime``).
- At ss the loop run stopped at 33.18 ns with a vanishing time step in the replica's HBT, although nothing moved in the replica and no code changed in the nanosecond before. The loop deck now allows 40 Newton iterations a time point instead of 10, with the tolerances unchanged, and the ss loop runs to the end. That run also carried the delayed pulse, so it does not show which change removed the failure.

Settling run
------------

- The restart saves only its last 5.5 ns, so it shows one injection, which cannot separate the injection strength from the null, and one divided edge with no fall. The fit therefore adds a transistor run of the same section from the restart's snapshot, with three reference edges and the second 40 ps late (5.5 CPU minutes at tt), which gives pulses on both sides of the null and the chain latency stage by stage.
- A phase model pulled continuously toward its null can never overcorrect, because a first-order system cannot cross its own fixed point, while the transistor ring answered a 10 ps step with -15 ps. The pull now takes its phase from a copy of the phase that is held while the pulse lasts.
- The logic's outputs come up about 1 ns into a run. Until then the model read fine code 0, which is 208 MHz slow, and started the ring 68 ps from the null. The model now counts the fine code only from 1.5 ns.
- The held phase node lost all its conductance at the operating point, which ngspice reported as a singular matrix. The hold now keeps 1e-6 of its tracking conductance.
- With the phase near 0.33 cycles, the relative tolerance allowed about 0.1 ps of error in each step of a pulse, so pulses with the same error got corrections up to 1.5 ps apart. Both models now take the locked phase as a parameter, and settled corrections repeat to 0.1 ps.
- The restart loads refd with a kit inverter in place of the converter. With the real converter refd arrives 9.7 ps later, so the preset align left div 9.3 ps early and the first reading was three stages. The logic removed it within three cycles. The ten-cycle transistor run starts with the same offset.
- The run costs about 10 CPU seconds a reference cycle at tt, almost all in the converter's 280 time points and 1900 Newton iterations a cycle. A largest step of 500 ps instead of 50 ps removed the idle points but hardly any iterations, and Gear integration needed 35% more iterations. At a 20 ps largest step single corrections scatter by about 1 ps from cycle to cycle, while their mean agrees with the 500 ps run within 0.15 ps, so a settled edge error carries about 1 ps of numerical uncertainty.
- In the settling run at tt the fine code reaches its best value by cycle 42 and then keeps cycling over 982 to 984 with a period of 48 reference cycles, so the tracking loop has a limit cycle of one LSB either way. The edge error over the last 8 cycles is 1.22 ps, within the budget, but a window that holds a step of the fine code can show more. This is not changed yet.
- The loop was first closed on transistors. The behavioural loop came after it, so the bring-up order of closing the loop on models first and then swapping one block at a time was not followed. The settling run keeps the behavioural pieces.

Logic
-----

- In acquisition align stepped between the injected and the post-skip reading, so their difference lost the align step and the first fine correction slipped to cycle 5. Align now moves after the pair, and the first correction comes at the second reading (``make -C rtl ctrl``).
- The 5-bit align step wrapped at six stages (36 codes became 4), so a 100 ps null move took 93 cycles to relock. With 6 bits it takes 21 (``make -C rtl ctrl``).
- The integrator kept stepping on stale readings while the ring was held in standby, wake-up and the code solve. It now holds unless the ring is released with injection on.
- Register enables alone left every clock pin toggling in standby, 1.50 mA estimated at tt from the Yosys netlist and the kit's Liberty. An OR gate on the clock, whose control changes on the rising edge, brings the estimate to 19.5 uA. The flow will need an OR-type clock-gating check on it.
- A one-cycle 22 by 16 multiply chained behind a 7 by 14 multiply would not meet 10 ns at the slow corner. The multiply now takes one bit a cycle, and the cell area fell from 89400 to 73600 um2 (Yosys at tt).
- Solving the codes at wake-up took about 100 cycles, far over the relock budget. The code store now refreshes every ratio's codes in the background.
- With a fine DAC at half its assumed gain, the band step at calibration landed about 2% off and the sequencer restarted without end. Calibration now counts fine again after the step, and four failed acquisitions start a counted fine search.
- The ring was released 8 cycles after ``analog_en`` rose, but the tails need 256 ns to wake at tt (model bench at tt, schematic). With no divided edge, sign and mag held their last zero reading, so lock rose and the gate opened before the ring ran (logic bench, case ``standby_keeps_codes``). The release now waits 27 cycles, and a reading counts only after a divided edge since ``arm`` rose. Relock from standby then takes 40 cycles in the logic bench, against the specification's 16. The tails' wake-up time, not the logic, sets that figure.
- With the counter rated to 840 MHz in the logic bench's divider model, the count fell as the band rose past the rating, and the binary search read that as a slow band and walked to the top (case ``divider_drops_fast_bands``). Every slow probe is now checked by counting the band above it, and a lower count there is taken as a counting fault. The case passes.
- Near a fine rail a failed acquisition now steps the band through the code solver, and the solver fails the ratio if fine stays at the rail. Case ``fine_beyond_band_reach`` still fails, because stepping the band with its equal-current fine code leaves the ring as slow as before, and only the counted fine search (about 11500 cycles) moves fine far enough.
- After a wake-up at +10 K (S6) or a reference lost while the die cooled by 30 K (S2) the ring lies 1 to 3% off, so every reading is full scale with one sign, the difference of a pair is zero, and fine never moved. Align ran to its rail, the reference detector fired, and the same restart repeated. A frequency probe now restarts the ring with fine moved by 32 codes after 12 such readings, doubling while the sign holds and halving when it turns. S2 and R3 (``fine_beyond_band_reach``) now pass, and the wake at +10 K relocks in 118 cycles against the specification's 16 (logic bench). A loss of lock while running does not probe, because the testbench's 2% jump expects the counted fine search there.
- At N = 24 after 40 K of warming, acquisition's two codes a half stage kept fine cycling over 311, 315 and 319. Near zero it now steps one code a half stage.
- A step of fine by 26 or 8 codes after eight pairs of readings saturated the same way was tried for the wake-up after a temperature change (S2, S6). No case passed that failed without it, and with 26 codes the first change to N = 20 (R2) failed at 400 cycles instead of settling in 113. The rule was removed. Why the wake after a 10 K change does not relock is not found yet.
- With the tt parameters of this tree the model bench's converter reads zero only within 0.94 ps, so in acquisition and in the align search a step of 6 codes (2.9 ps) at magnitude 1 jumped the zero reading, align hunted between two codes and never saw four zeros, and each of N = 20 and 28 took about 28000 cycles of start-up. Align now steps one code at magnitudes 0 and 1 in every mode, as tracking already did (``make -C rtl ctrl``, check of the tracking module against a 0.9 ps zero band, which failed before).
- The drift division takes 54 cycles with its divisor read from the live ratio's stored codes, so a ratio change inside it divided N = 32's live codes by N = 24's stored ones, the drift jumped to 1.363 and the next solve for N = 20 ran to a rail (model start-up with the tt parameters, run on a copy). The divisor's ratio is now latched when the live codes are taken (``make -C rtl ctrl``, check of the code store with a change 10 cycles into the division, which failed before).

Model
-----

- The model moves the ring phase over the pulse width, starting at the null, so an edge at the null is not moved by its own pulse. With the kick centred on the null instead, the counted edge carried half its own correction and start-up failed to acquire. Acquisition is that sensitive to this choice, so a transistor run must decide it.
- The parameter file has no measured figure for how far the counted ring edge runs ahead of the injection null. The model infers it from align's coarse offsets, which put the null at align codes 4 to 34 with the typical case, near the bottom rail at N = 20.
- With the tt parameters of this tree that inference gives an advance of -2.06 ring periods and puts the null 839 to 942 ps beyond the top of the align line at every ratio, so start-up never opens the gate. The restart bench shows the counted edge is the one that injection holds: with no advance the model's null at N = 20 lies 771 ps after ref, within 5 to 19 ps of the bench's 794 ps (diagnosis run on a copy with the tt parameters). A zero advance is not installed, because it puts the typical case's null beyond the line (align codes 585 to 896) and every logic-bench case then fails, and with this tree's coarse offsets the null at N = 28 and 32 lies 142 and 234 ps beyond the line's top. With no advance, one 790-unit coarse group on at every ratio, and the two logic fixes above, the model's start-up opened the gate at cycle 68819, ratio changes settled within 17 cycles with no pulse under 49.94%, and relock took up to 133 cycles (the +10 K wake-ups; prototype on a copy). That group moves the N = 32 line by 358 ps, past the null of the loop bench's own restart, so it waits for the release block in the IP (``restart_retime``).
- The jitter row's deterministic part (0.19 ps at tt) comes from the same model with the inferred advance, so it is taken at an align code that the transistor restart does not support. The random part (1.65 ps) does not use the model.
- The loop and model benches each carry their own retry for a run that stops on a vanishing time step (``run_stiff``), because their run helpers differ (one deck against a list of starting forms), and the restart bench now has a third (``run_section``, a shunt and ten times the default gmin). The three do the same work and are not merged yet.
- The injection fit of the typical case spans only -46 to +13 ps. Outside it the model holds the end values, so it undercorrects late errors above 13 ps. The injection run needs steps of about 60 ps each way.

Model bench
-----------

- The ``.noise`` decks of the ring found no operating point from the bias clamp as node sets, because the bias nodes went to NaN. Bounding the search with gmin and source steps failed even from a good start. Every node is now set from the end of the wake-up run with the default search.
- At the tuning deck's 3.2 GHz code (fine 833) the restarted section ran 0.8% fast, so the first injection run drifted 112 ps a cycle and no null could be fitted. A one-cycle free-running run of the section now trims fine first (fine 708 at tt).
- ``.options temp`` does not override the header's ``.temp``, so the bench writes a copy of the header for each temperature of the tuning coefficient.
- In the landing CI run of the previous round the standby deck found no operating point at tt (``xbias.xq1``, time step too small at the first point), and the bench stopped before its jitter figure, so the jitter row went unmeasured. Node sets from the wake-up run's standby state cured it on the earlier counter netlist but not in the next CI run. With the enable low the bandgap's off state is a poor start for Newton, so the standby deck now starts awake, drops en at 0.5 ns and averages from 201 to 301 ns. The output buffer and gate still drew 255 and 64 uA 60 ns after en fell, because the bias rail takes some tens of nanoseconds to reach vcc, and 30 and 7 uA over the averaging window (819 uA in all at tt, a run of the bench's deck on this tree).
- The tails need 256 ns to wake at tt, 421 ns at ff and about 900 ns at ss, where the model bench's wake-up deck needs Gear integration to run at all and does not settle within its 1 us, so the bench gives no wake figure at ss. At ff the tail current overshoots to 122% of its final value. The bias loop settles with a time constant of about 200 ns after any kick on its mirror rail, which carries about 12 pF, and the tail DAC's lsb rail charges from about 1 uA. A stronger self-terminating kick, a boost copy of the error amplifier during a wake window and a release on the rail's level were tried on the bias block alone at tt; each either undershot the rail by 110 to 210 mV or left an offset of 0.7 to 19 mV that decays with the loop's 200 ns, so the tails still missed 1% at 60 ns. None was installed. A wake-up within the relock budget needs a kick that stops about 100 mV short of the operating point, a boost amplifier with an offset well under 0.1 mV and a fast pre-charge of the DAC's lsb rails together.
- The transistors draw 815 uA in standby at tt, against the 100 uA stretch row. The TSPC counter draws 667 uA while it is reset with its clock stopped, and align_delay 137 uA because ref still toggles it. The counter's cause is not found yet. Gating ref in standby would remove align_delay's share.
- The random jitter estimate weights the tail DAC, bias and replica by the switched share of the cycle, and the loads, HBTs and next stages by the whole cycle, because only the held bias point could be simulated. Stages 2 and 3 are taken to have stage 1's sensitivity.
- The planted circuit fault narrows the bias block's injection reference from 24 to 2 um. Every pulse then corrects 2 to 4.5 ps whatever the error, the injection fit stops with no stable null, and no jitter figure is printed, so the row goes unmeasured rather than past its limit. A crash is no catch, so the fault is not entered yet.
- At 3 um the restarted section ran 311.7 ps a period after its trim, 25 ps a reference cycle ahead of the pulses, while the pulses corrected only 1.9 to 7.3 ps, about 0.07 ps for each ps of error. The ring never locked and the fit stopped again (model bench at tt on a patched copy). At 12 um the fit held with k = 0.63, its largest correction (25.9 ps at an error of -61.5 ps) just covering the drift, but the standby deck then stopped on a time step too small (at xbias.xq1) and the bench gave no jitter figure. The same copy without a patch passes the standby deck and gives 1.634 ps, k = 1.039.
- A short mirror for the DAC's reference (XMO1 at 4/0.5 um in place of 24/3 um, the same ratio) raised its current so far that band 0 ran at 2.03 GHz instead of 1.35 GHz and band 10 took 3.2 GHz. The injection fit held (k = 1.037), but the standby deck again stopped on a time step too small at xbias.xq1, and no jitter figure was printed.
- Weaker injection cannot carry the jitter row past 5 ps. The estimate at tt is the ring's own noise high-passed at k f_ref / 2 pi, so the integrated jitter grows roughly as one over the square root of k, and 5 ps needs k below about 0.13. With the section's 0.26% trim error the injection run locks only above about k = 0.55, where the same scaling gives about 2.2 ps. Of the 1.62 ps of random jitter at tt, the sources outside the ring core give 0.41 ps (tail DAC) and under 0.08 ps each (bias, replica, pulse generator, next stages, injection path). Their flicker barely counts, because the ring's sensitivity has almost no mean (-0.028 against 1.46 ps/fC rms). A slip there would have to add about nine times the present in-band noise power, the tail DAC's share alone growing about twelvefold in rms, and we found none in the schematic blocks that does, so the model fault is not entered.
- The deterministic part cannot carry a slip of the fine sub-DAC either. The model takes one fine gain for every code, and the tuning deck measures it between codes 896 and 1152. Both codes have the lower six bits at zero, so a slip in the fine sub-DAC shifts both points alike and leaves the gain as it was. Only bit 10 against bits 8 and 9 enters it, a net 4 coarse units across the probe.
- With the clean tt parameters and only the gain scaled, the model's limit cycle gives 3.4, 4.7, 5.2 and 6.8 ps of deterministic jitter at 15, 20, 25 and 28 times the measured 65.3 ppm a code, so the row fails only near 25 times the gain. Raised evenly over the codes, that gain needs the tails to carry about 4% of their present current, and the ring would not run.
- With bit 10's leg drawn at m = 160 in place of 16, the tuning deck read 2144 ppm a code (33 times the clean gain), band 6 and fine 1143. Across the probe that gain is a single step at code 1024, while one code near 1143 still moves a sixty-fourth of a coarse unit. The ring ran at 3.2913 GHz at fine 1143, 2.9% fast. The section trim, sized from the large gain, moved fine only to 1132, where the section ran at 305.05 ps, about 240 ps a reference cycle ahead of the pulses. The injection fit stopped with no stable null and the bench gave no jitter figure (model bench at tt on a patched copy). A slip that raises the measured gain unevenly defeats the trim in this way, so the model fault is still not entered.
- ``signoff run --only faults`` is no short run. The clean side of a spec fault runs the spec check over every row (the model bench started first), not the faulted row alone, so a full ``signoff run`` is where the faults are judged.
- In the CI run of 32e9e89 the model bench stopped at ss in its injection fit, whose pulses met errors of up to 70 ps and did not hold the ring. Its trim still took one free-running stretch 2 to 10 ns after release with the tuning deck's gain, which read 311.36 ps at fine 901, where the settled section runs at 310.04 ps. The model bench now trims as the loop bench does, from two free-running runs 192 codes apart timed 10 to 16 ns after release (``secant_trim``, shared by both benches). That gives fine 667, 766 and 1037 at tt, ss and ff, and the fit holds at ss (k 0.96, model bench, ss).
- At ff the new trim put the section on 312.5 ps, but the release left the ring 135 ps behind the null, and the pulses met it 135, 131, 100, 17 and 41 ps off. The fit refuses points more than a quarter period from its null, so it stopped. The injection run now gives the ring three injected cycles before its five stepped edges and fits those five alone (k 1.01, 0.96 and 1.16 at tt, ss and ff).
- The wake-up run stopped at ss on a vanishing time step in the bias block's HBT (CI run of 8ca2d3e and a one-bench run of this tree), and neither a shunt of 1 TOhm on every node nor forty Newton iterations a point got it through. With Gear integration as well it runs, and the tails settle 1.25 us after en rises, so that form runs 2 us. It and the standby run's shunted form run only when the first form stops so, because the first form runs through at the other corners.

Converter repairs
-----------------

- With a 20 ps step limit, 98 conversions of 10 ns took about 22 CPU minutes a run, because every conversion needs 500 points although most of it is idle. The bench now runs 24 conversions with no step limit, trtol of 1 and KLU, and a run takes 3.7 to 4.0 CPU minutes (p2d bench, tt, ss, ff and 12 samples). Against runs with a 5 ps and a 2 ps step limit this moved the sign by 2 ps and the pin edges by up to 1 ps. Its effect on the decision itself was not checked against a tight step limit.
- Driven from the IP's own stages, refd carries 10 fF and div 20 fF, and the first run put the sign flip 6 to 9 ps from zero at the pins. A 10 fF balancing capacitor on refd inside p2d brings it to 0.22 ps at tt.
- The 565 ps set pulses of the PFD outlasted its reset, so each output fell when its own pulse ended, 28 ps apart at a 30 ps input offset. This is the error case of "An Offset and Deadzone-Free Constant-Resolution Phase-to-Digital Converter for All-Digital PLLs" (section III, Fig. 4). The set pulse is now three fast inverters (about 185 ps), the reset delay four inverters, and six clear units on each output are driven from one reset node. up and dn now fall within 0.94 to 1.3 ps of each other at the corners and 1.7 to 4.3 ps in the mismatch samples.
- Six mux stages (403 ps) were shorter than the PDC's sign rise (520 ps), so when the sign changed between conversions the magnitude read 0. Eight stages leave 75 to 135 ps of select margin at the corners, and every chain device is four separate units.
- The drivers' own skew depends on the conversion before by about 0.8 ps, so the bench measures it on the second conversion, at -5 ps.
- The magnitude still skews under mismatch: codes at +5 and -5 ps differ by 2 or 3 stages in samples 4, 5, 8 and 11, and samples 8, 9 and 10 show bubbles. The select gates and the Vernier arbiters are still single devices.
- Probes of the unchanged converter in samples 4, 5 and 8 split the gap that reaches the first Vernier stage into its parts. The select swaps the up and dn delay chains between the two signs, so their skew counts twice in the asymmetry. In sample 4 it was -5 ps (codes 0 and -3). In sample 5 the select gates made the two routes differ by 5 ps. In sample 8 the Vernier steps ranged from -1.4 to 3.7 ps, and the negative step gave the bubbles.
- A deck of 24 mux copies driven by ideal edges gives a spread (one sigma) of 7.1 ps in the difference between the two signs' gaps, 5.4 ps of it from the chains and 3.3 ps from the select gates. Chain units four times wider bring the skew of the two chains from 2.7 to 1.9 ps, and eight times wider does no better, because the kit draws a 2 nm length error for each device whatever its width. Only more units reduce that part, about nine times as many to cut it to a third.
- A deck of Vernier lines with the gap swept in 1 ps steps puts neighbouring thresholds 3.0 ps apart on average with a spread of 4.2 ps. The deciding pair, the filter and latch, the input inverters and the output and tap inverters each add 1.5 to 2.8 ps. Every device twice as wide, with the input NMOS, the output and tap PMOS and the deciding NMOS in two units, brings the spread to 2.2 ps for 18% more devices.
- The first attempt made the chain units two and four times wider, split the select path in four units of twice the width and took the Vernier change above. In the 12 samples the codes at +5 and -5 ps differed by 2 or 3 stages in 7 samples, samples 4 and 11 showed 3 and 5 bubbles, and samples 5 and 7 gave decision offsets of 7.6 and 7.9 ps, because the wider first chain stage doubled the load on up and dn and slowed the edges that the PDC compares.
- The second attempt put the first chain stage back at its old size, made the second twice as wide and kept the sign-gated select units at the old total width. The decision offsets returned to those of the unchanged converter (worst 2.65 ps), but the codes differed by 2 or 3 stages in 8 of 12 samples and 3 samples showed 1 or 2 bubbles. In sample 4 the chain skew was still -4.5 ps against -5.1 ps before, because wider units keep each device's length draw. The run took 2.0 CPU minutes at tt, where the unchanged converter took 1.3 on the same machine, and 4.7 pJ a conversion against 2.3.
- The third attempt split only the select path in four units, with the sign-gated units at the old total width, and cost 1.4 CPU minutes at tt. The first short run of sample 2 stopped at 4 ns on a vanishing time step at div_in, which voided that sample. The codes differed by 2 to 4 stages in samples 6, 9, 11 and 12, and 8 of the 11 valid samples showed bubbles (13 in sample 9), although the Vernier itself was unchanged, so the result moves with the draws as much as with the sizes. None of the three attempts is kept.
- The asymmetry is set by the skew of two separate 700 ps chains that the select swaps between the signs. Selecting the first and the second edge (OR and AND of up and dn) ahead of the chains sends both signs through the same chains, and in the 24-copy deck the difference between the signs fell from 7.1 to 0.27 ps. The chain skew then shifts both magnitudes alike (4.6 ps spread in that deck), and that structure has no up_late or dn_late for the bench's select margin, so it needs a new form of that measure before it can be built. The bubbles need the spread of neighbouring thresholds brought from 4.2 to about 1.2 ps, which sizing alone cannot do within the bench's CPU time.

Converter drive
---------------

- The p2d bench drove div through a copy of the counter's former output stage, the flop stage straight into the output inverter, so it missed the two minimum inverters that were later put ahead of that inverter for the N = 32 null. Those inverters drove the output inverter's gates slowly, and div reached the converter with a slower edge than refd (10-90% rise 175.9 against 159.4 ps at ss and -40 C, 135.6 against 123.3 ps at tt, at the pins). The PFD's input stacks switch well below vdd/2, so the slower edge reads as an offset.
- The bench now drives refd from align_delay (align 256, mod 3) and div from tspc_counter, clocked at 800 MHz through 300 Ohm and counting by 8 as at N = 32, with the top cell's 10 fF wires. On the former counter it gave offsets of 1.15, 1.9 and 1.85 ps at tt, ss and ff and 2.9 ps at ss and -40 C (mean of the two flips, one-bench runs). The same ss and -40 C deck with a 2 ps step limit put the flips at -3.6 and -2.6 ps, so the offset is now taken as the flip further from zero, and that case reads 3.35 ps on the bench's own step control. Each flip is read after a decision of the other sign.
- The bench's step control (trtol of 1, no step limit) leaves about 0.5 ps of noise on the measured pin delays, against 0.05 ps with a 2 ps limit, and it moved that case's flips by 0.25 and 0.15 ps. A 10 ps step limit gave 3.0 ps for the mean at 9.8 CPU minutes against 7.1, so the bench keeps its step control. The running counter sets most of the time points, and a run costs 5.8 to 7.1 CPU minutes against 1.4 with the copied stages.
- First attempt: the second delay inverter sized as align_delay's stage ahead of refd (1/1.5 um). The pin rise times then agreed within 0.2 to 1.7 ps at tt, ss and ff at 27 C and at both ends of the temperature range, and the mean of the two flips stayed within 0.45 ps at all nine (at ss and -40 C the flips lay 2.05 ps apart, about 1.1 ps from zero). In the 12 mismatch samples that mean reached 4.51 and 3.9 ps (samples 9 and 4), with the flips within 0.2 ps of each other, with a spread of about 1.7 ps (one sigma). The drive cells now carry mismatch ahead of the converter, so every sample draws other values for the converter's devices, and the former 2.65 ps worst came from other draws. At ss and -40 C the select margin was -10.5 ps.
- With mismatch switched off block by block in sample 9 (kit parameter mm_ok, drive cells first in the netlist so the other draws are kept), the drive cells gave 0.7 ps, the PFD 1.2 ps and the PDC 1.1 ps of its 3.03 ps at the second attempt's sizes (mean of the flips, each known to about 0.5 ps on the 1 ps grid). The PFD's part follows the input edge time, because its edge-path threshold mismatch is read on the ramp of refd and div.
- Second attempt: the refd and div inverters and the stages ahead of them twice as wide (3/4.4 and 2/3 um), which brought the pin edges to 71 ps at tt and the worst sample to 3.03 ps (mean of the flips).
- Third attempt, installed: refd and div inverters of 4.5/6.6 um behind the 2/3 um stages, and the PFD's edge-path units and the PDC's deciding pair twice as wide. The pin edges are 72 to 75 ps at tt, the worst of the 12 samples is 2.5 ps (sample 9, the flip further from zero) and the corners and crossings stay within 0.6 ps, with the select margin at ss and -40 C back to +9.5 ps. The wider PFD inputs take back most of the faster drivers' edge, so the converter's own spread is still about 1.2 ps.

Output gate on the ring
-----------------------

- Clocked by the ring's stage 3 taps (about 110 mV), the last pulse of each burst came out 7 to 8 ps shorter than the clock's high phase (gate bench, tt). The second latch took its clock straight from the clock buffer, so stop_n began to rise while the AND stage's preamplified clock was still high. Taking its clock from its own 150 uA pair with 2.33 kOhm loads cut the loss to about 5 ps (47.2% against the measured period, tt). That pair then stopped 54 of the ring bench's runs at tt with a vanishing time step at its HBT (``xgate.xq10``) at hold release, in the CI run of the tree with the change, which voided the tt range figures. The change was reverted, so the last pulse of a burst is again about 7 ps short on the ring-clocked bench.
- At ss the first pulse after the gate opens in a 2.0 GHz segment, one reference cycle after a change, is 110 ps wide, 22% of the nominal period (gate bench, ss; 7.3% with the earlier out_gate). The replica has not settled one cycle after the change (vload slews about 14 mV/ns), so the ring runs at 418 ps with a reduced swing and the first latch resolves the enable slowly. This is not fixed. The first periods after a change ran 325.6 and 477.5 ps at tt, 373.3 and 417.7 ps at ss, 318.7 and 509.3 ps at ff, against 312.5 and 500 ps, so the release must hold the ring several reference cycles after a code change.
- The ring-clocked divider deck lost its operating point at ff (gmin and source stepping fail), so the committed stand-in divider bench was kept for counter_800mhz. At tt and ss the ring-clocked chain divided at band 63 and at the 3.2 GHz code, with the first edge from ring edge 32 and latencies of 401.5 and 542 ps.

Integration not installed
-------------------------

The release block in the IP, the standby changes and the stage-3 output tap were put together on a copy (branch ``wip/integration``) and run one bench at one corner. The loop did not hold every row that it meets today, so none of it is installed, and the failures below set the order of the next attempt.

- With the release block in the top cell and hold and rst inside the IP, the loop bench's restart held by the release block found no operating point at tt when every node carried the 1 TOhm shunt, and converged without it. Its null at N = 32 then read codes 241 and 265 of 511 at tt and ff with one fixed group of 722 units in align_delay.
- At ss the same restart read a null 665 codes up, beyond the line, because the block's delay follows the corner and the Nth edge came a ring period late. A 16 fF fixed load in place of 25 fF brought the ss null to code 206, but the ss settling run's operating point then needed a gmin of 1e-11 S, and the ss converter reset needed the snapshot a nanosecond later, because the null had moved a nanosecond after ref.
- The bias block kept on in standby (a core rail for the DAC reference, a switched copy rail for the other outputs), a PMOS that opens the counter's precharge stacks in reset and a header on align_delay's restore brought the wake-up to about 40 ns and standby to 173.6 uA at tt (model bench), and the model's start-up opened the gate with no counted-edge advance. Every ratio change then settled in 13 cycles (narrowest pulse 49.97%) and relock took 123 cycles at tt (27 and 31 cycles for 10 K colder wake-ups and 103 to 123 for warmer ones, the ring moving 1008 ppm/K).
- With that bias and the old injection, the loop at ff saw k of 1.30 in its settling run and an edge error of 9.2 ps, above the 5 ps limit. The injection reference sits on the switched copy rail, which runs 4.8% high at tt, but the cause was not traced.
- The stage-3 tap with three tenths of a ring tail mirrored from the DAC then gave 2.31 ps, -39.98 dBc and 17.71% at tt and a transistor run at ss that locked with -35.65 dBc and 1.41 ps, but a model difference of 25.57% at ss, above the 20% limit. The model bench's start-up at tt no longer opened the gate (the band search for N = 32 did not finish), so 9 of 21 logic-bench cases failed with a typical case from that run.
- The bias block's injection reference, which nothing uses once the tail comes from the DAC, left the standby deck with no operating point at tt while its output was open. A diode on it cured that.

Align line and release
----------------------

- The restart settles wherever the release timing puts it, in steps of one ring period, so the align line cannot be centred apart from the release. With the release block's delays (about 200 to 420 ps) the settled place ran from 630 to 1110 ps after ref (restart bench at N = 20, tt, ss and ff). The coarse offset was sized from those runs, so refd now comes later at lower N (+323, +183 and +79 ps at N = 20, 24 and 28 against N = 32, tt), the opposite direction from the loop bench's restart, whose N = 32 reading was -533 ps at mid code.
- The release delay, sized from early restarts whose tuning was biased by the ring's slow first periods, leaves the first divided edge 28 to 223 ps from its settled place. At ss and N = 32 the divider counted 33 edges, because rst falls 87 to 130 ps after hold. rst must be freed before hold.
- The ring runs slow for about 10 periods after hold falls, so a frequency taken right after release set fine about 1.3% high (fine 950 against 799 at N = 20, tt). The restart bench measures after 12 periods.
- The restart bench's section deck found no operating point at N = 24 (tt) from any of its three starts. Newton went to NaN in the bandgap's HBTs, and gmin and source stepping failed as well. At N = 20 the held start had failed as well. With 1 TOhm from every node to ground (``rshunt``, about 1 pA a node) the held start converged at N = 20 to 28, and at N = 32 the balanced start did.
- With the earlier coarse groups (157, 210 and 293 units) the tt restarts put the null at 794, 780 and 793 ps of align delay at N = 20, 24 and 28 (restart bench, state 00, converter off). That is 39 ps inside the line's top end at N = 20 and 82 and 193 ps beyond it at N = 24 and 28. The null does not move with the ratio in either direction that was expected. At every ratio the counted ring edge settles about 330 ps after ref, on the edge that the injection holds, and the chain adds 481 ps, so neither the groups' sizes nor the estimate from a restart at the reference edge (earlier by the change of ring period) apply to the release block's restart.
- At N = 20 (tt) the preset run, at the fine code of the lighter tuning decks (0.1% fast), put the null at code 549, 57 ps later than the run at the section's own trim (code 426). Its third reading still moved 61 ps a cycle, so the extrapolation overshot. The bench now judges the null from the runs at the trimmed code where there are any, and fails a null less than 20 ps inside either end.
- At N = 32 (tt) the release block's restart put the null 316 ps above the line's end, with the third reading still moving 51 ps a cycle. The ring's first crossing after hold falls swings only 0.16 V and does not clock cml_div2, so the chain counts from the second crossing and div comes one ring period later than in the loop bench, whose hold falls at the reference edge from a bench buffer. At N = 20 to 28 the first crossing is counted. This is not mended, because it needs the release timing (``restart_retime``) and no coarse group may be on at N = 32.
- A single coarse group of 790 units, on below N = 32, put mid code at 789 ps at tt (align_delay alone, loaded as in the restart bench), between the three nulls, so groups B and C were removed. The ff restart at N = 20 then put the null 0.7 ps inside the top end (preset run, 672 ps against a line from 495 to 672 ps, extrapolated from readings that still moved 55 ps a cycle), and the ss restart 68 ps above the bottom (1022 ps against 954 to 1278 ps).
- With 846 units, sized from those two figures to leave the N = 20 null about 24 ps inside both ends at ss and ff, a ff restart with four readings showed that the three-reading figure had overshot. The readings moved 89, 55 and 14 ps, and the null settled at 603 ps, mid code at ff. The group went back to 790 units, which leaves the N = 20 null 69 ps under the top end at ff, 68 ps above the bottom at ss and about 110 ps inside both ends at tt.
- The 790-unit group is not installed. In the CI run of 8ca2d3e, which carried it, the model bench's standby deck at tt stopped with a vanishing time step in the output gate's HBT at 2.67 ns, so the jitter row, met before, went unmeasured. The standby deck had run at tt with the three groups in the CI run of b146ed7, so align_delay is back to the three groups, and the single group waits for a standby deck that runs with it.
- The 790-unit group was tried once more on a copy of this tree, with the standby run given a shunt of 1 TOhm on every node and forty Newton iterations a point. The tt standby run stopped again at 2.76 ns in the output gate's HBT, and with Gear integration as well at 2.66 ns in the bias block's HBT (model bench, tt, and the standby deck alone). The three groups stay. With them the restart bench at N = 20 (tt, converter off) puts the null at 794 ps, code 426, 39 ps inside the line's top end, from each of the four divider states, with the first divided edge at ring edge 20 from every state.
- The N = 32 restart did not miss the first crossing for want of swing. That crossing swings 0.16 V against 0.11 V for the steady ring, but it came only 84 ps after rst fell, while cml_div2's reset level (up to 0.5 ns to leave) still held the first divider. At N = 20 the gap was 162 ps and the crossing was counted. rst now falls with armed, in the low phase of ref about 0.54 ns before the timed edge at tt, and the stopped ring keeps every divider clock still until hold falls. The first restart of the state-00 deck with that change counted 32 edges (section deck alone, tt).
- With 32 edges counted and the old 190 ps of hold delay, the first divided edge came 145 ps after the reference edge where injection holds the counted edge near 290 ps. The release delay was therefore raised at every ratio. A sweep on the state-00 section decks (tt) put the first divided edge at 793 and 777 ps after ref with hold at 380 and 357 ps at N = 32 (settling near 770 ps), and at 814 and 805 ps with hold at 434 and 418 ps at N = 20 (settling near 799 ps). The edge moves about 0.7 ps (N = 32) and 0.5 ps (N = 20) for each ps of hold delay, because the first injections pull it part of the way back.
- The needed delay changes little with the ratio (about 345 ps at N = 32 and 400 ps at N = 20 at tt), so the discharge device on slow is now 0.3 um wide with a 25 fF fixed load, and the switched groups are one, one and two varactor units (14, 20 and 28 ps). The block alone, with 10 fF on hold and 20 fF on rst, gives 300, 315, 335 and 362 ps at N = 32, 28, 24 and 20 at tt, 470 to 557 ps at ss and 201 to 247 ps at ff. The corner spread follows the narrow device and is larger than that of the old block, so the slow and fast corners must show that the counted edge still lands on the injection's own edge.
- With the retimed block the tt restarts (converter off) count exactly N edges from every state that ran (all four at N = 32, states 00 and 01 at N = 20). At N = 20 the first divided edge comes 3.0 to 3.7 ps before its settled place (799.2 ps after ref) and the null lies at 773.9 ps of align delay, code 381 of the N = 20 line (states 00 and 01 and the preset run). At N = 32 it comes 5.3 ps early from states 00 and 01 and 19.4 ps late from states 10 and 11, and the null lies at 745.3 to 745.7 ps, code 964 of a line that ends at 524.9 ps, because no coarse group is on at N = 32.
- The 24 ps between the two N = 32 pairs does not come from the divider state. States 00 and 01 found their operating point only from the second start, which holds the ring from a running operating point at t = 0, and their first period after release is 377.8 ps. States 10 and 11 started from the held operating point and ran 384.2 ps. The first edge therefore depends on how long the ring was held, and a hold of a reference period or more is nearer the held start. Moving about 25 ps of delay from the fixed load into the first group (on below N = 32) would centre N = 32 for a long hold without moving the other ratios. That change has not been run.
- The N = 20 run from state 10 found no operating point from any of the three starts, the last one stopping on a vanishing time step with the bias block's HBTs at NaN. Gear integration does not help, because the failure is in the operating point. The same deck converges from the first start with the 1 TOhm shunt and a gmin of 1e-11 S (10 pS, against the default 1 pS). The bench now reruns every start in that form when the last start stops on a vanishing time step.
- With the converter on, the N = 20 preset run found no update pulse after the first divided edge because the converter was still busy with an older edge. While the counter is reset, div stays high and gives no rising edge, so the refd edge of the release cycle (2.38 ns) sets the PFD's up with no divided partner. The Vernier line ran out (update rose at 3.59 ns) and stayed there until the first divided edge (12.31 ns) reset the PFD, so update fell at 13.94 ns and the refd edge of that cycle, 76 ps after div, was lost in the PFD's reset. The first reading after a restart therefore compares the first divided edge with the release cycle's refd edge and is always full scale. The second divided edge is the first one that the converter pairs with its own refd edge, and in that run, before the retiming, it read magnitude 1 at -6.9 ps. A first reading that is paired would need the PFD cleared while rst is high, which lies outside the release block. The bench now takes each reading from the first update pulse that ends after its divided edge and prints whether it was paired.
- At N = 24 and 28 (tt, preset run from state 00) the count is N, the first divided edge comes 9.0 and 16.4 ps late, and the nulls lie at 754.5 and 741.7 ps, so the four tt nulls span 742 to 774 ps.
- At ff (state 00, converter off) the count is N at both ratios. The first divided edge comes 87 ps early at N = 20 and 11 ps early at N = 32, and the nulls lie at 607.6 and 566.4 ps. At ss the count is N as well, but hold falls 529 to 614 ps after ref and the first divided edge comes 120 to 277 ps late at N = 20 (null about 939 ps, readings still moving 69 ps a cycle). At N = 32 the preset run was pulled back to a null of 939 ps, while the state-00 run, 208 ps late, was pulled on to the next injected edge, one ring period later (null 1399 ps). The ring needs about the same release delay at every corner, and the narrow discharge device stretches it by half at ss and shortens it by a third at ff. The retiming therefore holds at tt and ff but not at ss, and the delay must come from a source that tracks the corners less, such as an rppd resistor into a fixed capacitor.
- Where the counted edge held its place, the nulls lie at 745 to 774 ps (tt), 939 ps (ss) and 566 to 608 ps (ff). One coarse group on at every ratio, with its unit taken from the N = 20 line's insertion (0.489, 0.677 and 0.371 ps at tt, ss and ff), keeps them 20 ps inside both ends for 684 to 760 units. At 722 units the smallest margins are 90 ps (tt), 46 ps (ss) and 34 ps (ff).

Injection and spur
------------------

- Each pulse lands around stage 1's rising crossing. It pulls that crossing early, and the charge left on on1 shifts the next crossings, rising and falling differently. The committed design gives k of 0.96 and 15.3 ps of output TIE peak to peak at tt (injection bench, tt, -36.9 dBc).
- The TIE follows the pulse's charge, about 22 ps per unit of k at the old tap. Doubling the pulse generator's discharge current shortened the pulse only from about 97 to 84 ps, because gate delays and the steering pair's load set most of it.
- The kick differs between the ring's crossings by about a factor of two, and taking stage 3 with on3 on the gate's positive input puts the output's rising edges on the quietest ones. With that tap and an injection tail of a fifth of a ring tail mirrored from the DAC (the attempt kept as v4), k is 0.39 at tt and 0.54 at ss, the TIE 4.4 ps at tt and 7.2 ps at ss, and the spur on the injection bench -41.6 and -38.9 dBc. The remaining spread of k comes from the pulse width (84 ps at tt, 110 ps at ss). Earlier attempts gave 9.6 ps (v1, a fifth of a tail with the old pulse, N = 8), 15.9 ps (v2, two fifths, 84 ps pulse) and 4.9 and 8.7 ps at tt and ss (v3, a quarter of a tail).
- Moving the larger load capacitors to stage 1 in v4 made the tt ring runs at bands 56 to 63 lose convergence at hold release in the replica's HBT, so v4 is not installed. Keeping stage 3's larger capacitors avoided it in short runs.

Two-run loop bench
------------------

- The loop bench now runs the settling run (behavioural oscillator and dividers, 64 cycles, 40 ps phase error and fine four steps off) beside the ten-cycle transistor run, one fine step off its trim, from a restart whose converter state comes from a converter run that replays the restart's last timing with the PFD reset.
- In its first run at tt (``build/loop/tt-3``, tracking logic ``pemtick_track``) the restart read -533 ps at mid align code, so the null lay outside the line and both runs were started at its end. The restart ran at the tuning deck's fine code (1144) while the section's own trim was 982, so it ran about 1% fast and settled one ring period off, and the first draft of the coarse offset added 212 ps at N = 32. The run was stopped before its figures, because under a load of about 11 on 8 cores it would not have finished in time.
- A 3-cycle smoke run with the reading forced to zero made 32 ring edges in every cycle, but corrected -47.8, -24.4 and -18.3 ps as the fast restart decayed, so the 10 ps step read as the wrong share (-0.61) and the step needs to come later. The withdrawn claim that the stepped edge overcorrects by half came from the same start-up transient: the fitted k is 0.98 to 1.04 at tt.
- The tuning deck's fine code ran the section about 1% fast (310.1 ps at fine 1144, tt), which the injection cannot hold, so the restart slipped a ring period and read -533 ps. The bench now trims fine from a free-running run of the section released at one reference edge (period taken 2 to 7 ns after release), and restarts there. At tt the restart then read -52.6 ps at mid align code (code 148), at ss -73.6 ps (147) and at ff -107.8 ps, 13 ps below the line's end (one-bench runs, schematic).
- Two minimum inverters ahead of the counter's output stage now delay div. The restart then reads +4.9, +41.6 and -50.5 ps at mid code, so align sits at 266, 318 and 119 of 511 at tt, ss and ff, at least 44 ps inside both ends (restart runs of the loop bench's decks on the changed counter). The converter bench still drove div through a copy of the former stage, which hid the slower edge that the new inverters gave (Converter drive).
- In the CI run of d0a4575 the ss code search stopped at band 16 with "ring did not oscillate". The ring was running, but at ss that band makes only four or five edges in the 2.5 ns after the release transient, and the deck asked for six. It now takes four.
- With the trimmed restart the tt run stopped after its injection run, because the check on the divider's causal ring crossing multiplied a distance by the free-running frequency, and the injected ring's periods differ from it over 20 or more periods. The crossing is now counted in ring crossings (``half_periods_between``). The failure also killed the transistor run, so power went unmeasured. A failure of the injection fit or the settling run now leaves the transistor run going, and only the figures that need both runs are left out.
- At ff the injection fit of the trimmed restart found no stable null (the corrections grow the errors), so ff gives no locked, edge error or spur figure yet. Its injection run shows why: the three pulses met the ring 154, 111 and 81 ps from their centres, so three injected cycles of restart had left the ring about half a period from the null, where a pulse corrects little (3.9 ps at the first). The CI run of d0a4575, with five injected cycles, fitted at ff. Before the first pulse the ring ran at 318.6 ps, 2% slow, because the injection run starts at the restart's own trim (1021) and not at the restart's code (1068), and the tail DAC and replica settle after that step for several nanoseconds. The trim taken 2 to 7 ns after release is itself biased by the slow periods that follow the release: at the trimmed code the restart's last pulses still corrected -41, -61 and -36 ps a cycle at tt, ss and ff, so the ring ran 0.4 to 0.6% fast, and its second trim moved fine by 69, 106 and 47 codes. The trim must be taken later or repeated, so that the restart, the injection run and the transistor run share one code. Five injected cycles, as in the CI run of d0a4575 where ff fitted, may also be needed.
- At tt, with the null inside the line, the transistor run made 33 ring edges in its first cycle, then corrected every pulse by about 0.5 ps, took the 10 ps step with -9.5 ps (share 0.998) and printed 23.41 mW, but align hunted between 323 and 354 and the logic was not locked at the end. The settling run did not lock (46.5 ps): its oscillator was fitted from an injection run that starts right after the code step, at 3.189 GHz free-running, so its fine code walked from 985 to 991 while the restart's trim said 981. The model's answer to the step differed by 16.9% in the CI run of b146ed7, whose tt figures otherwise match this run. Both failures come from the code step, so one code for the restart and both runs comes first.
- To cut CPU the transistor run now takes eight cycles with the step at cycle 4 and the edge error over the three cycles after it, and the restart three injected cycles instead of five. At tt a ten-cycle transistor run cost about 80 CPU minutes, about 8 a cycle, and the five-cycle restart 16.6 minutes of wall.
- Review of this round's loop and model bench changes. The transistor run's edge error is now taken over the three cycles after the step, where the ten-cycle run took four, so it sees fewer settled pulses, and the settling run's last 8 cycles carry the longer view. The code search accepts a band's frequency from four edges (three periods), which serves the search only, because the section trim follows. The loop bench's ``fine_trim`` repeats the fine-trim formula of the model bench's ``section_fine`` in another form (absolute against relative gain), and the two are not merged yet. The standby figure still holds the output buffer's and gate's decaying tails (30 and 7 uA of 839 uA at tt), so it overstates the settled standby current slightly.
- ``.options klu`` saved 7% on a ring deck but raised a singular-matrix warning at the gate's clock pair, which the bench counts as a failure, so it is not used.
- The section trim taken 2 to 7 ns after release read 310.61 ps at fine 1144 (tt), where the same code settles at 309.16 ps once the release transient has passed. The slow first periods biased it by 1.4 ps, so the restart ran at 1050, 0.45% fast, and settled at 311.11 ps (a 30 ns free-running run of the section at 1050, which shows the period within 0.05 ps of its end value from 10 ns after release). The bench now runs the section twice, free-running at codes 192 apart, and times both from 10 to 16 ns after release. Their secant gives the code and the section's own fine gain: 981, 968 and 1020 at tt, ss and ff, with gains of 212, 186 and 251 kHz a code (one-bench runs ``build/loop-tt``, ``-ss``, ``-ff``). The restart's free-running stretch then asks for 983 and 966 at tt and ss, within two codes. The restart, the injection run and both runs now share the code, the transistor run one step above it and the settling run four.
- With the ring on its own frequency the restart sits on the injection's null instead of leaning against it, so the N = 32 reading moved from +4.9 to +57.3 ps at tt and from +41.6 to +147.6 ps at ss, which puts align at 374 and 475 of 511. At ss the null lies 24 ps inside the line's top end.
- d_cosim with Icarus did not get past the first time point with ``pemtick_ctrl``. ngspice's side of the bridge kept polling while vvp waited in its advance callback, in a deck of the logic alone too, while an Icarus testbench of the same wrapper ran normally. The loop decks now take a Verilator model built with ngspice's vlnggen script. Its shim sets and reads port bits with int shifts, so bits above 31 were lost (align read 511 and the gate opened in reset), and ``rtl/pemtick_ctrl_spice.sv`` splits the buses in halves. vlnggen also skipped its own link step after a good compile, so the Makefile links the library.
- The logic leaves reset two falling reference edges after the run starts and raises its lock flag after four zero readings, so in a seven-cycle transistor run the step's reading at cycle 3 clears the count before the flag can rise. The transistor run's locked takes the count, the held corrections and the step's sign, and prints the logic's flag beside it. The logic's own lock is judged in the settling run.
- In those runs the transistor run still made 33 ring edges in its first cycle at tt, and its first pulses corrected +53.6 ps at tt, +58.2 ps at ss and +32.8 ps at ff. d_cosim holds a model's outputs for its delay parameter, 1 ns by default, after an input event, and the logic's outputs were undefined at the operating point, so the fine DAC saw no code for the first nanosecond. The model's delay is now 10 ps, rst_n rises at 2 ps so that the straps reach the outputs at once, and the code nets start at the strap levels. A two-cycle rerun of the tt transistor run from the same restart counted 32 and 32 edges, with corrections of -8.2 and +0.8 ps.
- The settling deck's operating point went to NaN in the bias block and pulse_gen once the Verilator model was in it (tt and ss). With 1 TOhm from every node to ground it converged at tt, but not at ss. The deck now first solves its operating point with the logic replaced by sources at its reset outputs and starts from that point. At ss that run then stopped at 627 ns of 647 with a vanishing time step in the oscillator model's input HBT, so the deck takes forty Newton iterations a point, as the transistor deck does. In the CI run of 8ca2d3e the settling runs then ran through at tt, ss and ff and locked in 8, 8 and 13 cycles.
- The model's answer to the transistor run's step differed by 19.4, 8.8 and 34.6% at tt, ss and ff. The model took its tuning from the tuning decks, about 1% slow of the section, and started at its own best code plus one, while the transistor run started one code above the section's trim. The bench now scales the tuning decks' band frequencies to the section's frequency in the injection run and runs the model at the transistor run's code. Recomputed from the same runs, this gives 9.2, 16.9 and 21.6%, and the CI run of 8ca2d3e, with the start-up mended, printed 9.20, 16.79 and 18.74%.
- On this tree, with align_delay's three groups, the ss settling run stopped at 537 ns of 647 on a vanishing time step in the oscillator model's input HBT, which forty and a hundred Newton iterations a point did not cure (the deck alone). With Gear integration it ran through and the logic locked from cycle 11. The bench now reruns the settling run with Gear when its first form stops so. The tt and ff runs keep the trapezoidal first form, which ran through there.
- ``.options klu`` was tried again on every loop-bench deck at ff and stopped the first ring run as singular, so it stays unused.
- With the wider PFD edge path the settling run's operating-point deck found no point at tt (gmin and source stepping failed, and ngspice named xbias.xq1), while ss converged. The PFD's two latches sat balanced there, as in the p2d bench's mismatch samples, so the deck now starts the PFD from its reset state with up and dn low, and the same deck then converges at once with dynamic gmin stepping.

Divider bench on the ring
-------------------------

The divider bench now clocks cml_div2, cml_div2, cml2cmos and tspc_counter from the ring's own transistors (ring core, tail DAC, replica and bias, with the output gate on stage 1 as in the IP). The chain runs at the band whose short run first reaches 3.22 GHz with mod = 3, and at band 63 and fine 2047 with the modulus stepped 0 to 3 in mid-period. The ring's top divided by four stays below the counter's own limit at every corner, so the counter is taken above it on the stand-in clock alone. No fault was found in cml_div2, cml2cmos or tspc_counter, and none of them is changed.

- The first ring-clocked divider deck lost its operating point at ff. A deck of the same chain on the ring without the bandgap clamp reproduced it at band 9 and fine 1024 (ff, -40 C). Newton went to NaN in the bandgap core's HBT (``xbias.xq1``), and gmin and source stepping failed. With the clamp used by the ring and gate benches (the bandgap's nodes held by .ic at the bias block's own operating point, found with the ring, replica and DAC unpowered) it converged at bands 9, 20, 32 and 63 at ff. The same deck without the clamp also converged from the held start (hold and rst high), through source stepping. The cause lies in the bias block's start, not in the chain.
- With the clamp alone the first full bench at tt (c59901d) stopped with a vanishing time step in ``xbias.xq1`` at 18.5 ns of the first-edge run at band 0, whose step limit of a 30th of the period came to 26 ps. The step limit is now capped at 20 ps, as in the stand-in bench before.
- The next full bench at tt (d2eb123) found no operating point at band 22 with mod = 3, again in ``xbias.xq1``, while band 21 with mod = 3 had converged in a deck of the same form. The clamp alone is therefore not enough at every code. 1 TOhm from every node to ground (``rshunt``) solved that operating point in a deck of that code alone.
- With ``rshunt`` in the netlist (0bf9008) the ff bench lost the bias block's own operating point, found with the ring unpowered, again in ``xbias.xq1``, so every later clamp value was void. The shunt is now set only after each reset of the ring runs, and the bias block's operating point is found without it. mod = 3 is also set 0.2 ns into the reset instead of at t = 0, so every ring run starts from the operating point of mod = 0, the one that the search runs solve.
- A search for the 3.2 GHz code on u = band + fine/2048 did not converge (ss, 3.43, 3.29 and 3.11 GHz in three runs), because the fine DAC's 16% span covers about nine band steps. The band is now searched at fine 1024, which settles in three short runs at tt and two at ss.
- At tt the band first found (21, 3.205 GHz in the short run) ran at 3197 MHz between the two div edges of the long run, so the counter saw 799 MHz. The short run's reading lies up to 0.3% above the later periods, so the search now asks for 3.22 GHz and keeps the lowest band that reaches it.
- At ss the first-edge run of 7f18875 saw one div edge and still printed no first-edge count, because the count came from a mean times a length and missed 1 by a rounding error. Every edge count is now rounded before it is compared.
- The stand-in counter at tt now passes at 2.0 GHz and up to 2224 MHz, where the bench before gave 1750 MHz. The earlier stand-in deck, run again at 2.0, 2.224 and 1.75 GHz (tt), failed at 2.0 GHz and passed at the other two, so its bisection stopped below a pass. The two decks differ in cml2cmos's reference, an ideal 50 uA source there and the bias block's output here. The failure at 2.0 GHz was not traced further, and it lies above the ring's reach (1465 MHz at tt).

The one-bench runs of ca1f444 (``signoff sim``, ``build/div-tt``, ``-ss`` and ``-ff``, schematic) gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band for 3.2 GHz at fine 1024, and the ring's frequency over one division by 32 (MHz)
     - 22, 3268.9
     - 41, 3241.1
     - 10, 3313.2
   * - Chain power over that division (mW)
     - 6.91
     - 5.75
     - 8.29
   * - Counter clock at the ring's top, band 63 and fine 2047, divided correctly by 5 to 8 (MHz)
     - 1465.2
     - 1065.8
     - 2059.1
   * - Counter on the stand-in clock above the ring, ``tspc_fmax_mhz`` (MHz)
     - 2223.9
     - 1495.1
     - 3279.6
   * - First div edge after reset, in ring edges at band 0 and mod = 3
     - 32
     - 32
     - 32
   * - Latency from that ring edge to div (ps)
     - 488.1
     - 661.6
     - 364.3
   * - CPU minutes (seven benches sharing eight cores)
     - 3.28
     - 3.20
     - 4.27


Release timer and waits
-----------------------

The release block now times hold's fall with an rppd resistor (2.5 kohm) into a MIM capacitor (70 fF), and the timer ends where an npn13G2 on that node pulls its 10 kohm collector load down. Three MIM groups switched by mod0 and mod1 add 14, 20 and 26 ps below N = 32, as the old varactor groups did. The timer is driven from ref through one NAND and one PMOS, and it runs only while armed and hold are both high, so nothing in the block toggles on ref in use or in standby. arm and en each pass an rppd and MIM wait (21 kohm, 150 fF) that falls slowly and rises at once, so a reset, a standby or a restart raises hold at least 2.5 ns after the request at every corner. tail_en is a NAND of the raw en and the waited en, with hold as a third input, so it rises one gate after en and falls only once hold is up. It does not move on a restart that drops arm alone.

Figures from the block bench (``release``, schematic, one-bench runs ``build/release-tt``, ``-ss`` and ``-ff`` of commit 8a88e67):

============================  ========  ========  ========
Figure                        tt        ss        ff
============================  ========  ========  ========
hold fall after ref, N = 32   342.7 ps  406.4 ps  274.6 ps
N = 28                        356.8 ps  421.9 ps  286.3 ps
N = 24                        376.4 ps  443.4 ps  302.6 ps
N = 20                        402.3 ps  471.8 ps  324.1 ps
arm fall to hold rise         5.16 ns   5.36 ns   5.03 ns
en fall to hold rise          3.47 ns   4.52 ns   2.66 ns
en and arm together to hold   3.26 ns   4.21 ns   2.52 ns
en fall to tail_en fall       3.72 ns   4.86 ns   2.84 ns
en rise to tail_en rise       0.18 ns   0.26 ns   0.13 ns
rst fall ahead of the edge    4.70 ns   4.59 ns   4.79 ns
supply current, in use        0.25 uA   0.25 uA   0.26 uA
supply current, standby       0.26 uA   0.26 uA   0.27 uA
============================  ========  ========  ========

The arm wait includes the latch, which passes a dropped arm only when ref falls, so the RC wait shows in the en and reset figures. A pulse on arm or en shorter than the wait (up to 4.5 ns at ss) is not seen at all, which the logic's one-cycle minimum keeps clear of. The tt delays match the restart bench's old hold times (341 to 402 ps), while the corner spread is +64 to +70 ps at ss and -68 to -78 ps at ff, against about +190 and -115 ps for the MOS discharge at N = 32 (restart bench figures recorded above, not rerun).

- The first timer was driven through a NAND3 and an inverter, and 148 of its 387 ps at tt were gate delays (drive 71 ps, trip to hold 77 ps), which moved +42% at ss and -27% at ff. A NAND2 with ref next to its output, driving one wide PMOS, took the drive to 44 ps, and a wider hold pull-down the rest to about 50 ps.
- A stacked PMOS pair as the drive, at 10 um each, had about a third of the timer resistor's value, so the node never reached the trip at tt. The drive is now one 10 um PMOS against 2.5 kohm.
- An rppd shunt from the timer node to ground set the node's end value a little above VBE, so that the cold VBE would lengthen the delay at ff. At an end value of 0.73 vdd the delay moved -0.5% at ss and -11.5% at ff, but at tt it moved +60% and -21% for vdd 5% low and high, because the trip margin is a small difference of a vdd share and a VBE. That would fail the crossings, so the shunt is not used.
- With the shunt at 520 kohm the plain timer gave 341 ps at tt, +13.5% at ss and -16% at ff, but removing it cut the tt delay to 187 ps. The long resistor's own substrate capacitance in the kit's model, which has no corner, had been timing the node. The MIM capacitor was raised from 18 to 70 fF instead, and the spread went back to about 20% either way.
- A CMOS inverter in place of the npn13G2 gave +32% at ss and -24% at ff (459 ps at tt), because its threshold keeps a fixed share of vdd while the VBE falls at 125 C.
- tail_en first came from the waited en alone and rose 1.0 ns after en, since the wait capacitor sits in that path. It also fell 0.23 ns before hold rose. It is now the NAND of en_b, the waited en and hold.
- The timer's ref inverter toggled about 25 fF every cycle, 2.5 uA in standby. Gating it with armed and hold removed that, and the block draws 0.26 uA in standby at tt.

The spread at ss and ff misses the aim of 20 ps from the tt value after the three attempts above (best, +64 and -68 ps at N = 32). The rppd sheet moves from 234 to 286 ohm and the MIM by 10% in the kit's corners, so any R times C on the die moves about 20% either way, and no circuit of the kit's resistors and capacitors alone can cancel it. The VBE threshold takes back part of it only because ss is hot, so a delay that holds over corners needs a time reference, that is the reference period, for example a trim set from the first divided edge after a restart.

The crossings were run once on the first release at N = 32 (the bench's first 26 ns, plain ngspice at the block bench's loads):

- slow and cold (ss, -40 C, 1.14 V): 511.9 ps, because the RC is high and the cold VBE adds to it;
- fast and hot at low supply (ff, 125 C, 1.14 V): 263.6 ps, with waits of 2.86 ns (en) and 2.73 ns (en and arm together) from the whole bench;
- tt at 1.14 V and 1.26 V: 378.6 and 313.6 ps.

The slow and cold case is 169 ps past the tt value. At 0.5 to 0.7 ps of first edge for each ps of hold, that moves the counted edge by 85 to 120 ps, more than a quarter period at 3.2 GHz, so the restart there may settle one ring period late. It was not run on the restart bench.

Work kept aside
---------------

Five changes were built on copies of commit e8feccd and run one bench at a time, then joined on one copy, where the loop bench stopped. They are kept in ``aside/`` as patches against e8feccd (``git apply`` on that commit), with the design notes below, and none of them is installed.

- ``ring_range_and_slope.patch``: band DAC of 13 to 76 units of 6.25 uA (5.85 to 1), ring loads of 212 um, ring HBTs with three emitters, and a swing resistor two thirds rhigh. The ring bench gave 1.208, 0.941 and 1.727 GHz at the bottom, 6.664, 4.877 and 9.666 GHz at the top, 66.5, 74.4 and 57.6% of overlap, and a slope of 93.0, 43.1 and 51.7 ppm/K (larger half) at tt, ss and ff, with a new row ``ring_tempco``. The ring slows as it warms (-87 ppm/K at tt with the compensation, about -816 ppm/K without it), so the 1008 ppm/K of the model bench had the wrong sign: its runs at T - 10 K and T + 10 K reuse the bias clamp of the corner's temperature (``model_tempco``).
- ``converter_reach.patch``: six coarse Vernier stages of four unit loads behind the six fine ones, mag[11:0] through the logic and every deck, a set coarse stage read as saturation. The p2d bench gave a reach of 92.8, 126.8 and 72.0 ps at tt, ss and ff and 80.5 ps at worst in 12 samples, with the decision offset and the magnitude rows unchanged, at 3.1 to 4.3 CPU minutes a run. With it the loop bench's converter-alone run at ss found no update 3 ns after the reference edge, because the thirteenth stage raises it about 3.7 ns after the edge there, so the loop's snapshot must move later (4.5 ns was tried on the joined copy).
- ``gate_hold_and_standby.patch``: out_gate takes hold, which masks its enable and closes both latches through a third HBT in each hold pair, and tail_en, which cuts its reference and tails, and cml_buf takes tail_en. The gate bench follows the product's sequence (opening four reference cycles after a release, hold 2 ns after the last close, sixteen resets in lock, a start with the latches open) and gave 47.97% at tt and 45.32% at ss, with ff not run to its end, at 11 to 16 CPU minutes a corner. The ring must stay held 20 ns after a code change at tt and ss.
- ``standby_bias_on.patch``: the bias core stays on, its output legs hang from a gate rail of their own with drain switches, and the tail DAC and replica cut their current paths while every gate line keeps its charge. The model bench's wake-up run gave 17, 37 and 14 ns at tt, ss and ff (tails within 0.1%, replica and vswing within 1 mV). Standby stayed at 926 and 1300 uA at tt and ff, most of it the counter in reset (667 uA at tt), align_delay (102 uA) and the bias core (88 uA). Its model bench stopped at tt in the injection fit and at ss in the standby run.
- ``release_in_ip.patch``: the release block in the top cell (arm in place of hold and rst), tail_en to every analog block, one fixed align insertion of 722 units, and every deck driving arm. On that copy the loop bench locked at tt (edge error 0.63 ps, 23.52 mW, model difference 10.64%, spur -38.44 dBc) and the restart bench counted 32 ring edges at N = 32 with the null at code 136 to 163 of 511 (tt). The model bench stopped in its wake-up deck at the release timer's HBT, and ss and ff were not run.

On the joined copy of all five, the loop bench's own bias point left the bias block's new standby input floating, the model bench's first section trim lost its operating point at the release timer's HBT at tt in all three starts, and the ring bench's slope at tt rose to 128.2 ppm/K. A CI run of the first four with the divider bench and the release block's circuit (the release block not in the top cell) stopped the loop bench at ss on the converter's update, and with the snapshot moved to 4.5 ns its ff settling run lost its operating point, so ``lock_corners`` would have been missed at ff. These changes therefore wait for an operating point that every deck reaches with the release timer and the new bias, and for the loop bench at every corner.
