Blocks and ports
================

Every analog block is one hand-written SPICE subcircuit in ``circuits/``, named as the block. Ports are listed outputs first, then inputs, then supplies. The CML blocks run from ``vcc`` (1.5 V) and the CMOS blocks from ``vdd`` (1.2 V), with ``vss`` the common ground. Every logic input is a CMOS level on ``vdd`` and active high. Two parents are not library cells and are included by the decks that use them: ``circuits/p2d.sp`` (the converter) and ``circuits/pemtick.sp`` (the whole IP).

Reference currents
------------------

The bias block sources 50 uA from ``vcc`` into each ``iref`` port. The receiving block sinks it in a diode-connected NMOS of its own and scales it by its mirror ratio, so no bias voltage is routed between blocks.

CML levels
----------

A CML output sits at ``vcc`` when its side is off and about 350 mV below when it carries the tail current. The replica holds that swing for the ring. Every other CML block sets its own swing with its load.

Port table
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Behaviour at the ports
   * - bias
     - ``vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd vss``
     - ``vswing`` is the ring's low level, ``vcc`` less 350 mV. Each ``iref_*`` sources 50 uA. Goes off with ``en``, so it is off in standby.
   * - replica
     - ``vload itail_copy vswing iref en vcc vdd vss``
     - Drives the gate of the ring's PMOS loads so that a half-stage replica, carrying ``itail_copy``, has its low level at ``vswing``.
   * - tail_dac
     - ``itail0 itail1 itail2 itail_copy band0 .. band5 fine0 .. fine10 iref en vdd vss``
     - ``itail0..2`` each sink the ring's tail current. ``itail_copy`` sinks the replica's scaled copy. The band code sets the current so that the ring spans at least 1.8 to 5.3 GHz at typical. The fine code scales it from 0.92 (code 0) through 1.00 (code 1024) to 1.08 (code 2047).
   * - ring_core
     - ``op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref hold vcc vdd vss``
     - Three differential stages. ``op1/on1`` feed the output gate and ``op2/on2`` feed the first divider. The injection pair steers its tail between stage 1's output and a dummy load while ``inj_p`` is above ``inj_n``. ``hold`` high stops the ring in a fixed state, and the ring starts from that state when ``hold`` falls.
   * - pulse_gen
     - ``inj_p inj_n ref skip inj_en iref en vcc vdd vss``
     - A pulse of about 100 ps on ``inj_p`` (``inj_n`` its complement) after each rising ``ref`` edge, at ``vcc`` levels. No pulse while ``skip`` is high or ``inj_en`` is low.
   * - cml_div2
     - ``q_p q_n ck_p ck_n rst iref en vcc vdd vss``
     - Divide by two. While ``rst`` is high ``q_p`` is high. After ``rst`` falls, ``q_p`` falls at the first rising ``ck`` edge and rises at the second.
   * - cml2cmos
     - ``out in_p in_n iref en vcc vdd vss``
     - CMOS ``out`` is high while ``in_p`` is above ``in_n``.
   * - tspc_counter
     - ``div tc ck mod0 mod1 rst vdd vss``
     - Divides ``ck`` by 5, 6, 7 or 8 for ``mod`` 0 to 3. While ``rst`` is high the counter sits just after its terminal count, so ``div`` rises at the ``(5 + mod)``-th rising ``ck`` edge after ``rst`` falls. ``tc`` marks the terminal count, and a new modulus takes effect only there.
   * - align_delay
     - ``refd ref align0 .. align8 mod0 mod1 vdd vss``
     - Delays ``ref`` by a fixed insertion delay plus 0.5 ps for each code step, over at least 160 ps, plus a coarse offset chosen by the modulus (at tt about +323, +183 and +79 ps at N = 20, 24 and 28 against N = 32).
   * - release
     - ``hold rst tail_en ref arm en mod0 mod1 vdd vss``
     - ``arm`` or ``en`` falling raises ``hold`` and ``rst`` after a wait of at least 2.5 ns. ``tail_en`` rises with ``en`` and falls with ``hold`` after ``en`` falls, never on a restart by ``arm`` alone. Once both are high, ``rst`` falls in the low phase of ``ref`` and ``hold`` falls an rppd and MIM delay after the next rising ``ref`` edge (343 to 402 ps at tt from N = 32 to N = 20, release bench). Not yet placed in the IP.
   * - pfd
     - ``up dn refd div vdd vss``
     - Latch-based PFD. ``up`` rises with ``refd`` and ``dn`` with ``div``, and both clear about 300 ps after the later one.
   * - pdc
     - ``sign up dn vdd vss``
     - Arbiter with a metastability filter and a symmetric set/reset latch enabled while both inputs are high, with equal loads on both inputs. ``sign`` is high when ``up`` rose first, that is when the divided edge is late.
   * - p2d_mux
     - ``start stop up dn sign vdd vss``
     - Sends the earlier of ``up`` and ``dn`` to ``start`` and the later to ``stop``, through matched buffers longer than the PDC's latency.
   * - vdl_stage
     - ``start_o stop_o q start stop vdd vss``
     - One Vernier stage of about 4 ps with its arbiter. ``q`` is high when ``start`` still leads ``stop`` after the stage.
   * - out_gate
     - ``q_p q_n ck_p ck_n en iref vcc vdd vss``
     - Passes ``ck`` while ``en`` is high. ``en`` crosses into the ``vcc`` domain through a MOS input stage and two latches clocked by the ring, so the output starts and stops only while ``ck`` is low. Closed, ``q_p`` is low.
   * - cml_buf
     - ``clk_p clk_n in_p in_n iref vcc vss``
     - Emitter-follower output stage for 100 fF on each side, at least 300 mV single-ended swing.

The converter parent ``p2d`` has the ports ``sign mag0 .. mag5 update refd div vdd vss``, where ``mag`` is the thermometer code of the six Vernier stages and ``update`` is a pulse from a seventh stage once both edges have arrived (at tt it rises 1.55 ns after the divided edge and lasts 0.68 ns, restart bench). The tracking logic reads ``sign`` and ``mag`` on the falling reference edge and does not use ``update``. Until the first conversion ``sign`` and ``mag`` hold an arbitrary state.
