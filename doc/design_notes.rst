Design notes
============

Each failure met while the first cut was brought up at the typical corner, with
its cause and the fix that is now in the design or its benches. Figures come
from schematic runs at tt unless a corner is named.

Array and row periphery
-----------------------

Row header leakage
   With the header at W 1.0 and L 0.15, each off header leaked 11 nA at
   ff_hot, which alone was about 30 % of the active array power. The kit's
   pfet at L 0.15 is deep in short-channel roll-off. At L 0.25 the same device
   leaks 0.65 pA at ff_hot and still gives 50 uA at ss_cold per um of width.
   The header is now W 1.5, L 0.25.

Metastable cells at the operating point
   The leakage and standby benches start from an operating point, in which a
   symmetric cell sits at mid-rail and draws crowbar current. Every
   whole-array deck now sets a checkerboard with ``.ic`` so no cell starts
   metastable.

Timing
------

Wordline window closed on the clock
   The first cut delayed CKD2 through two inverters to end WLEN, which gave
   the wrong polarity, so WLEN only ended when CKD1 fell after the clock.
   Three inversions now end it about 0.4 ns after SAE.

Sense enable ahead of the wordline
   The replica bitline was first discharged by CKD1, so SAE fired 0.2 ns after
   CKD1 and before WLEN. The replica stacks are now gated by WLEN and
   precharged by CKD1. RBL stays low after WLEN falls, which also keeps the
   wordline window from opening again before the clock falls.

Sense enable at a full-rail split
   SAE fired at a 583 to 617 mV bitline split at ss_cold (access bench,
   schematic), against the plan's 100 mV. The 5 x 5 um MIM on RBL was not
   the whole cause. RBL starts to fall with WLEN, about 0.3 ns before the
   wordline reaches mid-rail, but the gates from RBL to SAE take another
   0.5 ns at ss_cold, while the bitlines split by 100 mV within 0.35 ns of
   WLEN. RBL now carries no load capacitor and trips a CKD2 inverter with a
   2 um pfet, so CKD2 rises early in RBL's fall. The SAE inverter is 6 / 3 um
   for the 20 fF of SAE wiring in each drawn slice.

Writes lost on the extracted slice
   With the earlier SAE and the extracted slice, no write completed at
   ss_cold. The wordline window ends a fixed delay after CKD2, so it had
   shrunk from 1.6 ns to 1.0 ns, and WEN and WSEL, each driven by a 2 / 1 um
   inverter, now carry about 17 fF and 7 fF of wiring in every slice. WEN
   reached 0.86 V and WSEL0 never rose. The WEN and WSEL inverters are now
   8 / 4 um, and two more L 0.75 stages end the window about 1.2 ns after
   SAE at ss_cold. In a scratch deck of the timing block, the array and
   eight extracted slices, the written cell then flipped 1 ns before the
   wordline fell, where three inversions left 0.2 ns.

Wordline chain ahead of the controller
   The chain raised WEN 1.33 ns and WLEN 1.45 ns after CLK at ss_cold, while
   the placed controller drives its outputs 1.3 ns after CLK at that corner,
   so a read right after a write could repeat the write with the old WREN,
   ROWSEL and D (design review R13). Two more delay stages at L 0.75 now hold
   CKD1 until 1.87 ns at ss_cold, 1.69 ns at sf_hot, 1.64 ns at fs_hot,
   1.29 ns at tt and 1.02 ns at ff_hot (0.9 V crossings, ``signoff sim
   benches/dev/dev.toml timingcheck``, schematic). That is at least 1.44 times
   ``ctrl_delay`` at every corner. The read access at ss_cold went from
   3.18 ns to 3.96 ns (``signoff sim ... access --corner ss_cold``, schematic).

Column slice
------------

Sense amplifier systematic offset
   A NAND set-reset latch hung directly on the StrongARM outputs loaded them
   according to its held state, so the amplifier favoured its last decision
   (-40.6 mV). Equal inverters now sit between the StrongARM and a NOR latch
   (0.015 mV).

Sense amplifier offset sigma
   With 1/0.3 latch nfets the offset sigma was 10 to 11.6 mV, because the
   input pair ends in deep triode and the latch nfets' mismatch reaches the
   input at 0.6 to 0.8 of its value. The latch nfets are now 4/0.3 and the
   input pair 6/0.5 (4.46 mV over 30 samples).

Drawn slice decided backwards
   In the first drawn slice the SBLB track lay beside the DP track for about
   45 um. When SAE rose, DP fell and pulled SBLB down through that coupling
   by more than the 120 mV input, so the extracted slice answered 1 for
   either sign of input. Every pair that the decision depends on now has a
   grounded met2 track on each side, and the vertical met1 runs of both nets
   of a pair reach the same height.

Drawn slice offset from wire capacitance
   The extracted offset moves by about 14 mV for each femtofarad of
   difference between XP and XN. With XP on the lowest track and no shield
   below it, XP carried 2.8 fF less than XN and the offset was 38.5 mV at tt.
   The sense amplifier is now drawn as a mirror image about its latch pfets,
   with the input pair split into mirrored halves at both ends and a shield
   on each side of XP and XN, so the two differ by 0.005 fF in the
   extraction (13.100 and 13.105 fF). The offset bench gives 1.274 mV (tt),
   0.967 mV (ss_cold) and 1.509 mV (ff_hot) on the extracted slice
   (``signoff run signoff/column_slice.toml``).

Slow decisions on the extracted slice
   About 16 fF of wiring on each of XP and XN slows regeneration at ss_cold.
   With 3 ns between SAE and the read of DOUT, an input 7.5 mV from the trip
   point was still unresolved, and the offset search stopped. The offset
   bench now allows 6 ns, which is enough because it measures the trip point
   and not speed. The access bench judges speed.

Macro reads inverted on the extracted slice
   With the first drawn slice in the macro, the access bench read every one
   of its 32 bits inverted at tt and at ss_cold, which is the previous read's
   value. XP and XN carried 16.6 fF of wiring each, 6.3 fF of it between the
   two on neighbouring tracks. A first redraw put a shield between them,
   and it read correctly but slowly. Waveforms of a scratch deck (the timing
   block, the array and eight extracted slices, reads only, ss_cold) showed
   that the whole path after SAE was slow, not only the latch. From SAE to
   XN took 0.68 ns against 0.26 ns on the schematic, and from XN to DOUT
   1.9 ns against 0.46 ns, because XPB and XNB carry 16.6 fF and HOLD and
   HOLD_B 10 to 14 fF of wiring, which the first cut's minimum devices were
   never sized for.

   Every device on XP or XN now sits in the middle of the sense amplifier,
   with a shield between the two tracks, so XP carries 13.1 fF and only
   2.4 fF of it to XN. The tail is 4 um (from 2), the output inverters
   0.84 / 1.68 um (from 0.42 / 0.84) and the NOR latch devices twice their
   width. The same deck at ss_cold then went from SAE to XN in 0.48 ns and
   read every bit correctly. On the macro, see the access and function rows
   of the design review. The offset sigma over 30 samples is 5.80 mV at tt
   on the extracted slice (``signoff sim ... sa_offset --corner tt``), where
   the schematic with the first cut's sizes gave 4.46 mV.

Input pair dummies in LVS
   LVS only drops a dummy when its gate, source and drain are on one net. The
   end dummies of the input pair have their gates on TAIL, like their
   diffusion.

Drawn slice on the gated rail
   The slice script places pfets in a well of the rail that it names, so the
   precharge, read mux, output latch and DOUT driver sit in VDD wells and the
   write driver and StrongARM in VDDP wells, each with its own N-tap and at
   least 1.27 um from a well of the other rail. VDDP has its own met2 rail
   below VSS. Devices wider than the 2 um strip (the output inverter nfets,
   the latch and driver pfets at 4 um) are drawn as two fingers, and the
   middle nodes of the latch's pfet stacks then need a track, because the
   two fingers' halves would otherwise be separate nets. The slice is now
   121.12 x 23.10 um with 367.4 fF of wiring, and the offset bench gives
   1.216 mV (tt), 0.894 mV (ss_cold) and 1.421 mV (ff_hot).

DOUT late on reads of 0
   With the reads right after a write of the other word to the same column,
   the access bench at ss_cold gave 5.0 ns against 5 ns (extracted slice).
   DOUT fell 5.05 ns after CLK on reads of 0 and rose 4.5 ns after it on reads
   of 1. The output latch on VDD is a NOR pair at L 0.25, so HOLD_B rises
   through two series pfets, and the drawn slice couples 8.7 fF between HOLD
   and HOLD_B, which the rising side has to swing as well. A grounded met1
   track between the two cut that coupling to 6.4 fF and gained nothing that
   the bench could measure, so it was taken out. The fix is in the DOUT
   driver: it is now a NOR of HOLD_B and XNB, so the latch input that sets a
   0 pulls DOUT down directly, without waiting for the latch. XNB is 0 between
   reads and in sleep (ISO clamps it), so DOUT follows the latch there and
   holds through sleep. On a deck of the extracted slice alone at ss_cold the
   fall from SAE went from 1.915 to 1.117 ns and the rise from 1.364 to
   1.428 ns; the access bench now gives 4.7 ns at ss_cold with 0 bit errors
   and a split of 138.1 mV at SAE (``signoff sim signoff/islandretentionram.toml
   access --corner ss_cold``, extracted slice). The slice grew to
   126.12 x 23.56 um (2971.4 um²) for the driver's two 6 um pfets. The
   driver loads XNB and not XPB, and the systematic offset rose from 1.216 to
   1.362 mV at tt, 0.894 to 1.011 mV at ss_cold and 1.421 to 1.714 mV at
   ff_hot against 2 mV (``signoff run signoff/column_slice.toml``,
   extracted). A matching dummy load on XPB belongs with the slice's
   matching work, which is still open.

VDDP wake
   ``benches/dev/vddp_wake.sp`` drives the macro's gated load (the schematic
   timing block and 16 wordline drivers, eight extracted slices, wordlines
   and bitlines as capacitors) through the schematic ``vddp_switch`` from
   VDDP at 0 V. Run it with ``signoff sim benches/dev/extracted.toml
   vddp_wake --corner ss_cold``.

   =======  ======================================  ========  ======
   corner   figure                                  value     limit
   =======  ======================================  ========  ======
   ss_cold  VDDP_EN at 50 % to VDDP at 95 % of VDD  2.19 ns   8.5 ns
   ff_hot   switch supply current, asleep           0.093 nA  150 nA
   ff_hot   load leakage sunk by the pull-down      0.69 nA
   =======  ======================================  ========  ======

Controller in ngspice
---------------------

44-bit output port
   The Icarus link of d_cosim passes each port as one 32-bit word, and a
   44-bit port hung the simulation. The wrapper has two output ports (32 and
   12 bits); the SPICE instance still has one output vector.

Unknown band on CLK
   An input bridge with separate low and high thresholds passes an unknown
   value while CLK crosses, which Icarus takes as two edges. Both thresholds
   are now at half the supply.

Controller policy
-----------------

Rows kept where SLEEP completes a held request
   When DROWSY_EN rose at the edge where SLEEP completed a held request, the
   controller kept every row that active mode had woken, so 16 rows stayed
   on VDD in drowsy mode for one cycle. The logic bench found it in its
   random case ``logic_random_sleep``. At that edge the controller now keeps
   only the request's row in drowsy mode, and it still wakes no row while
   SLEEP is 1.

Controller flow
---------------

Figures in this section come from runs of the stock ORFS flow on the
controller (``flow/``, routed layout), at the slow Liberty unless named.

Derate lost after synthesis
   ORFS writes a fresh SDC after each step with ``write_sdc``, which drops
   ``set_timing_derate``, so every step after synthesis timed without the
   5 % derate. The derate is now in ``flow/derate.tcl``, which the flow
   sources before each step that times, and the flow script fails when a
   step's log does not show it.

Delay cell as an input buffer
   The flow's input port buffers came out as ``clkdlybuf4s15_1`` (0.54 ns on
   ADDR), and the footprint-matched repair could not swap them for a buffer.
   The port buffer is now named (``buf_2``), which repair sizes up.

Hold buffers on the request inputs
   With a min input delay of 0 ns, the hold repair at the slow corner put
   delay cells in front of the request inputs and the input paths lost about
   0.3 ns of setup. The SoC launches the requests from its own flops on the
   same CLK edge, so the min input delay is now 0.5 ns.

Row lookup on the pins' path
   The first cut needed 3.8 ns from ADDR to a D pin against a 2.5 ns window,
   because the held request's capture waited for the row lookup and the
   lookup followed the request mux. The held request's flops now load the
   pins at every edge with nothing held, and the lookup of the held row runs
   from its flops beside the pins' lookup. The path came down to 3.29 ns,
   and the slow-corner input slack to -0.50 ns. The outputs are unchanged at
   every edge. ``make test-rtl`` passes, and a scratch lockstep run against
   the previous controller over 200,000 random cycles with resets, SLEEP and
   DROWSY_EN found no difference. The macro now asks for a setup time of
   4.0 ns at its request pins, and the slow-corner input slack is 0.25 ns
   (``make flow``).

Clock-to-output above the contract
   The outputs settled 1.63 ns after CLK against 1.31 ns, where a two-level
   tree took 0.56 to 0.62 ns and a loaded dfrtp_2 0.99 ns. A driver on the
   clock pin added 0.1 ns, and the pin now gets the benches' edge alone. With
   the 4.0 ns setup time in the SDC the slack at the slow corner was -0.335
   ns, all of it on the outputs. The attempts below are runs of
   ``flow/flow.py`` on the routed layout with its extraction, the rejected
   ones on a copy of the configuration. Clock-to-output is the largest over
   the outputs.

   .. list-table::
      :header-rows: 1
      :widths: 40 10 10 10 10 10 10

      * - attempt
        - setup slow
        - hold slow
        - setup fast
        - hold fast
        - output slow
        - output fast
      * - stock tree, 4.0 ns setup time
        - -0.335
        - 0.373
        - 0.211
        - 0.172
        - 1.645
        - 0.609
      * - one-level tree, four bands
        - -0.015
        - 0.388
        - 0.332
        - 0.175
        - 1.325
        - 0.488
      * - four bands, output flops drive their pins alone
        - 0.033
        - 0.386
        - 0.362
        - 0.174
        - 1.277
        - 0.458
      * - six bands, output flops alone (kept)
        - 0.052
        - 0.383
        - 0.371
        - 0.175
        - 1.258
        - 0.449
      * - six bands, utilisation 50 %, density 0.70
        - 0.061
        - 0.376
        - 0.381
        - 0.167
        - 1.249
        - 0.439

   Stronger output flops made things worse. With dfrtp_1 and dfrtp_2 in
   ``DONT_USE_CELLS`` every flop became a dfrtp_4, the repair after the tree
   ended at -0.503 ns, and detailed route still had 2 violations after 16
   passes, so the run was stopped. At the slow Liberty, with a 0.1 ns clock
   edge and 15 fF, a dfrtp_4 takes 1.04 ns to a falling Q, a dfrtp_2 0.89 ns
   and a dfrtp_1 0.86 ns.

   TritonCTS would not build one level. On the placed block it made 9
   clkbuf_16 in two levels (at most 15 sinks a leaf) with any cluster size,
   cluster diameter, ``-sink_buffer_max_cap_derate 1.0`` or
   ``-dont_use_dummy_load``, and the slow-corner latency stayed at 0.64 to
   0.65 ns. The step after the tree now folds that tree back onto CLK and
   roots the sinks on six clkbuf_16 straight from the pin, 0.24 to 0.28 ns at
   the slow Liberty. The 25 output flops whose Q also feeds logic (AWAKE, D
   and COLSEL) hand those loads to a buf_2, which took 0.05 ns off the
   slowest AWAKE.
   The denser placement gained 9 ps for a CPU minute more and was not kept.

Set flops at the outputs
   With VDDP_EN, ISO and GEN_ON added, the slowest outputs settled 1.782 ns
   after CLK (ISO) and 1.589 to 1.611 ns (the sixteen AWAKE) at the slow
   Liberty, against 1.31 ns. Both reset high, so synthesis gave them set
   flops (dfstp), which are about 0.3 ns slower from CLK than the kit's reset
   flops, and ISO's buffer drives about 70 fF of clamp gates. The controller
   now holds both inverted in reset flops, with an inverter at the pin, and
   the flops of AWAKE and ISO stay on CLK itself instead of a band buffer.
   That gave 1.314 ns at the slow Liberty, now with VDDP_EN the slowest and
   a setup slack of -0.004 ns on the outputs. With the VDDP_EN and GEN_ON
   flops on CLK as well, the slowest output settled 1.260 ns after CLK at
   the slow Liberty, 0.665 ns at typical and 0.455 ns at the fast one, with
   0.050 ns of setup slack, all under the controller-to-array contract's
   1.3, 0.7 and 0.5 ns.

   That layout took one detailed-route clip of 10 to 12 minutes alone, so
   the flow bench of the clean-clone CI run did not finish within its 15
   minutes. Tried on copies of the flow: router seeds 3 and 11 gave the same
   violation counts and the same stall, utilisation 30 % left a 4 minute
   clip, density 0.50 a 2.6 minute clip, and both together a 2.3 minute clip
   and 3.4 minutes for the whole flow. The flow now places at 30 % and 0.50.
   The slowest output settles 1.262 ns after CLK at the slow Liberty, 0.669
   ns at typical and 0.459 ns at the fast one, with 0.048 ns of setup slack
   (``make flow``, ``doc/runs/flow_ctrl_delay.txt``). CLK loads the SoC with
   about 140 fF instead of 65 to 70 fF, and the core grew to 12,620 um².

Controller leakage asleep
   The controller's sleep current was simulated on the routed netlist of kit
   cells on transistors: every cell of ``make flow``'s netlist is its
   sky130_fd_sc_hd subcircuit, with the fill and tap cells of the layout,
   whose SPICE views hold no devices. The pins are held asleep with CLK
   stopped low, every flop is set by ``.ic`` to the state it holds asleep,
   and the current from VDD is read after 2 us, once each flop is checked to
   hold with D equal to Q (``make ctrl-leakage-spice``,
   ``doc/runs/ctrl_leakage_spice.txt``, about 8 CPU minutes a run, on the
   netlist placed at 30 %). At ff_hot the controller draws 25.0 nA with
   RET_EN at 1, against the plan's 200 nA. Against the Liberty sum of ``make
   ctrl-leakage`` the transistor figure is 1.45 times higher at
   tt_025C_1v80 (1.63 against 1.12 nA) and 18.9 times lower at ff_100C_1v95
   (153.8 against 2,899.8 nA). In a scratch
   run a lone inv_1 at ff, 100 °C and 1.95 V drew 0.24 nA with its input high
   against the fast Liberty's 7.5 nA, so the gap lies in the Liberty, and you
   should take sleep current from the transistor figures below.

   .. list-table::
      :header-rows: 1

      * - corner
        - RET_EN 1 (nA)
        - RET_EN 0 (nA)
      * - tt
        - 1.637
        - 1.551
      * - ss_cold
        - 0.436
        - 0.403
      * - ff_hot
        - 25.028
        - 26.089
      * - sf_hot
        - 6.073
        - 5.529
      * - fs_hot
        - 8.623
        - 8.292

Retention rail generator
------------------------

Low level below the hold margin at the slow corners
   The first low level, 0.45 V, was a guess from one cell's hold SNM. Over 40
   mismatched cells it gave 44.9 mV at ss_cold and 58.8 mV at fs_hot, under
   the specification's 60 mV. ``make level-sweep`` steps the divider's low
   tap in 10 mV steps from 0.45 to 0.51 V at every corner (schematic,
   ``doc/runs/level_sweep.txt``). ss_cold binds: its least cell reads 55.9 mV
   at 0.47 V and 51.5 mV at 0.48 V, then 83.0 mV at 0.49 V, because a
   different sample is the least at each tap. 0.49 V is the lowest tap that
   holds at every corner and every tap above it, so V_L is now 0.50 V (10 mV
   of room for the rail error) and V_H 0.60 V. The level is set once, in
   ``scripts/gen_divider.py``, which types out the divider.

Discharger late in a burst of row changes
   The discharger's gate rested near VSS and had to swing about 0.5 V
   before the discharger conducted, which at a 20 nA tail and with a Miller
   capacitor across the discharger takes a few hundred nanoseconds, against
   20 ns between row changes in a burst. The tail is now 50 nA and the mirror stands on two lvt diodes,
   which hold the gate's resting level near 0.45 V, just under the
   discharger's threshold; the swing to engage is about 0.25 V. The Miller
   capacitor across the discharger was dropped with it. The main amplifier's
   compensation went from 1.8 pF to 1.2 pF at a 20 nA tail, for a crossover
   near 18 kHz. At tt the stability bench reads 73.4 degrees and the
   discharger loop 74.8 degrees, and every dump of ``make dumps`` stays
   within the plan's budgets (``doc/runs/dumps_tt.txt``).

Start-up time not found
   The start-up bench took the last crossing of the level + 20 mV line as the
   end of settling. A rail that rises without overshoot never crosses it, and
   the measure failed. The bench now takes the last time point at which VRET
   is more than 20 mV from its level (71.9 us at tt).

Discharger loop near its edge at the slow corners
   With the discharger engaged by 4 uA pushed into VRET, the first stability
   bench read its own loop at 74.8 degrees at tt but 6.2 degrees at ss_cold
   and 9.0 at fs_hot. The gate node and VRET are two high-impedance poles
   when the clamp holds the follower near cut-off. A 0.5 pF capacitor with
   2 Mohm in series from the discharger gate to VRET splits them. At ss_cold
   the discharger loop then reads 93.1, 108.7, 109.9, 101.4 and 93.0 degrees
   at 0.5, 1, 2, 4 and 6 uA, and a 0.4 uA step at 2 uA overshoots by 3.8 mV
   and leaves 0.08 mV of ripple (stability bench run at ss_cold on the
   schematic, cells not yet settled, see below). Its engagement speed in a
   burst has not been measured since, so ``make dumps`` must be rerun.

Main loop margin with a static push
   The reworked stability bench pushes a static 50 nA into VRET. At ss_cold
   this left 57.6 degrees at the high level with the 1.2 pF main compensation
   capacitor. It is now 1.8 pF, with the level kick capacitor scaled by the
   same factor so that the kick is unchanged. The least main-loop margin at
   ss_cold is then 64.6 degrees, and start-up at ss_cold settles in 132.1 us
   (startup bench, schematic).

Cells at q = qb under the stability bench
   The stability bench sets a checkerboard ``.nodeset`` on every cell and
   checks after the 16-row operating point that no cell sits at q = qb. In
   the bench every cell still read q = qb = 208 mV at tt, so both figures
   printed -1. Three attempts did not settle the cells: the checkerboard
   nodesets, ngspice's operating point by transient (``optran``), and a
   100 Gohm resistor from each cell's low node to ground (least split
   4.4 mV). The cause is that the operating point of this deck never
   converges directly. It falls back to gmin stepping, and gmin stepping
   drops the nodesets. Every analysis solves its own operating point, so a
   settled transient can't seed ``ac`` either.

   The fix is a 1 MH inductor from each cell's low node to ground. It is a
   short at DC, so every operating point has the cell in its state, and an
   open circuit where the loops cross. A held low node sits within
   microvolts of ground by itself, so the inductor carries only that node's
   leakage, at most 35 pA (fs_hot), and the cells split by 496 mV at every
   corner. A 1 TH inductor also held the cells but made the transient's
   first step fail.

Stability bench run time
   With the cells held, each operating point of the 16-row deck needed true
   gmin stepping and took about 85 s, and ngspice spent 97 s setting up the
   rows' 1,700 kit transistors, so one corner ran past 15 minutes. The rows
   hold one state and no mismatch, so a group of n rows is now one row whose
   rail current a current-controlled source copies n - 1 more times. The
   three rows load the deck in under a second, every operating point
   converges directly, and a corner takes about 20 s with the same margins
   as the 16 separate rows (77.98 and 72.93 degrees against 78.08 and 73.12
   at tt).

Discharger too weak to engage in a burst
   With 0.5 pF and 2 Mohm from its gate to VRET, the discharger's own
   amplifier (a 50 nA tail) delivers only about 12 nA at 30 mV of error,
   because the pfet pair's slope at these currents is about 59 mV per
   e-fold. The gate has to rise about 0.25 V, so ``gen_mismatch`` (the
   generator alone, row traffic emulated as 80 fC every 20 ns) read a
   traffic peak of +123.5 mV at tt, +164.5 mV at ss_cold and +100.5 mV at
   ff_hot, and a floor of -34.3, -34.2 and -31.3 mV after the traffic
   (schematic, the discharger of the first build). Three boosts were tried.
   Extra tail current steered by a third input waited for the main mirror
   to turn off and added nothing in the first 100 ns. A comparator pair
   feeding its own tail latched on at rest (0.69 uA in the discharger at
   tt), because a w=4 pfet and a w=1 pfet sit in different bins 43 mV
   apart, so the intended 4:1 ratio was gone. The boost now compares VRET
   with the tap as the current ratio of two grounded-source nfets and
   drives the gate through a 1:10 mirror.

Follower copy in the discharger made its loop positive
   A copy of half a follower unit into the discharger's mirror was meant
   to hold the gate low while the follower carries its standby current.
   While the discharger is engaged the clamp makes the follower gate
   follow VRET, so that copy closed a positive loop, and the stability
   bench printed -90 (a loop of the wrong sign at DC) at 0.5 and 1 uA at
   tt. The copy was removed.

Engagement boost leaking at ff_hot
   A single 4.2/0.15 pfet at the boost output passed about 50 nA into the
   discharger gate at ff_hot with its gate at VDD, through drain-induced
   barrier lowering at 1.5 V drain bias, and the discharger drew 0.44 uA at
   the level. Two such pfets in series left 41 nA (transient of the
   ``gen_mismatch`` deck at ff_hot, schematic, in a trial with 0.25 pF and
   4 Mohm as compensation).

Tap dragged by the pair
   The divider leaves REF30 at about 3 Mohm. When VRET jumped, the
   discharger pair's gate capacitance pulled REF30 up with the tail node,
   so the error that engages the discharger was partly hidden. A 0.25 pF
   capacitor now holds REF30.

Discharger mirror pole at sf_hot
   A 1/2 mirror in the discharger amplifier, sized for offset, put its pole
   near the 2.5 MHz crossover: the margin at sf_hot with 6 uA pushed was
   46.2 degrees. The mirror is back at 0.42/2, which gave 53.6 degrees
   there. The cause of that last shortfall was the current limit: with its
   sense copy across 150 kohm, the limit's pull-down already conducted at
   6 uA at sf_hot (its gate at 348 mV), and its own loop cut the margin.
   Across 100 kohm the pull-down stays off up to the largest test current,
   and the least margin over every corner is 74.0 degrees at ff_hot
   (stability bench with held cells, schematic). VRET now reaches the level
   + 60 mV only at 11.3 uA pushed at ff_hot and 13.4 to 16.1 uA elsewhere
   (a DC sweep of the bench's push, schematic).

Floor after row traffic
   When traffic stops, the compensation capacitor holds the gate-to-rail
   voltage of the engaged state, with 2 Mohm and 0.5 pF a time constant of
   1 us. The current that the resistor draws is about as large as the
   amplifier's turn-off sink (the 50 nA tail and the gate-driven boost), so
   the discharger keeps 0.3 to 0.7 uA for about a microsecond and VRET falls
   to 37.1 mV below the level (``gen_mismatch`` at tt, schematic). A gate-driven
   boost three times stronger moved the floor by 2 mV. In a trial, 4 Mohm
   with 0.25 pF gave floors of -15 to -22 mV but only 47.4 degrees at 4 uA
   at tt. Not fixed.

Slow return after LEVEL 1 to 0 at ss_cold
   After the level falls asleep, the discharger lets go once VRET is near
   its tap, 30 mV above the new level, and the bias sink alone brings the
   rail the rest of the way. At ss_cold VRET was back within 20 mV after
   6.94 us against 5 us, and still 15.7 mV high at 10 us (``make dumps
   CORNER=ss_cold``, schematic). The 0.25 pF on REF30 also delays the
   tap's own fall by about 0.75 us. Not fixed.

Traffic dumps too slow with the boosted discharger
   With the engagement boost in place, ``dumps_traffic_low`` ran 38 CPU
   minutes at tt and 31 at ss_cold without finishing (the first build's
   discharger took about 12), and both runs were stopped to leave the
   cores to the other dumps and the mismatch run. The cause is not found
   yet. The likely one is the boost's short pfets and their series node,
   which respond within nanoseconds at every one of the 2,500 row changes.

VRET fall at fs_hot in the read-back
   The clean-clone CI run of this build gave the retention bench a lowest
   VRET of 102.8 mV at fs_hot, with 0 bit errors. A rerun of the same deck
   to 192 us, with VRET, the follower's gate and GEN_ON saved, shows the
   rail at 524 mV, 24 mV above its level, during the row-by-row read-back
   after the low-level sleep, then falling to 117 mV within 10 ns at
   190.76 us while GEN_ON stays high and the follower's gate does not move.
   It is back above 480 mV at 191.20 us. The earlier signed build read 488.9
   to 664.0 mV at every corner. A third rerun with the discharger's nodes
   saved shows its gate creeping from 0.45 to 0.60 V while VRET sits 8 mV
   under the engagement tap, then jumping to 1.79 V, above VDD, within 2.5
   ns at 190.756 us. The four discharger units are then fully on until VRET
   is at 0.11 V, and the gate falls back. The discharger's engagement runs
   away at fs_hot. It is not fixed in this build, and the row
   ``vret_collapse`` in ``signoff/pending`` keeps it open until the
   generator's second cut.

Benches and measurement
-----------------------

Dump level printed as a range
   With the tap hold capacitor, the level read at the end of each dump
   differs by up to 0.3 mV (0.49952 and 0.49973 V in ``dumps_single`` at
   tt), and ``measure/dumps.py`` refused the record. It now accepts a
   spread of 2 mV and judges against the middle of it.

Drowsy array power below zero
   At tt the leakage bench read the drowsy array's power as -0.34 nW and its
   ratio as -4.3 %. A drowsy cell holding 1 takes leakage from its
   precharged bitline at VDD through the off access device and returns it
   into VRET through its pull-up, so the array's net current from VRET is
   negative (-0.75 nA at tt), and the bench, which counted the headers and
   VRET but not the bitlines, took that as a saving. The bench now counts
   the current that the bitlines carry into the cells in both states. At
   ff_hot the ratio went from 0.04 % to 0.59 % (signoff sim, schematic).

Bitline probe lost on the extracted slice
   With the extracted slice in the macro, the leakage bench stopped with an
   error, because it read the bitline current at the precharge devices by
   name and the extraction renumbers devices. The bench now places a 0 V
   source in every bitline between the slices and the array and reads the
   current there (4.15 nW at ff_hot against 4.26 nW at the precharge
   devices on the schematic slice).

Whole-macro run time
   The function bench took 25 minutes of CPU at tt. XSPICE lowers ngspice's
   truncation-error tolerance to 1 when bridges are present, and SPARSE is
   slow on 2,600 transistors. The macro decks now use KLU and set
   ``xtrtol=7`` (the SPICE default), which gave identical figures in 4 minutes.

DC sweeps through the generator
   The hold SNM sweeps needed gmin or source stepping at every point once the
   generator was in the circuit, about 6 minutes a sample. The forced node now
   ramps over 10 ms in a transient. A 1 ms ramp read 5 mV low, because a cell
   node at 0.45 V moves with a time constant near 0.4 us.

Open lobe read as margin
   The first SNM code took the largest gap of each sign as a lobe, so a cell
   with one stable state got a non-zero SNM. A lobe now counts only where the
   curves close it at both ends.

ngspice redirection
   ``<`` and ``>`` in a ``.control`` expression are read as file redirection.
   The decks use ``lt`` and ``gt``.

Bitline split not measured
   ``meas ... find v(a,b)`` stops with "no such vector" in a control block, so
   the first access run with the split at SAE printed no split. The deck now
   finds each side of the muxed bitline pair and takes the difference.

Access bench timed out
   The access bench ran with a 1 ns step limit, which over the generator's
   30 us settle costs 30,000 steps, and ran past its 20-minute limit at every
   corner of the first whole run. The limit is now 10 ns, as in the other
   macro benches; in the clocked part the clock's breakpoints set the steps.
   The bench took 8.4 CPU minutes at ss_cold
   (``signoff sim ... access --corner ss_cold``, schematic, 3.18 ns).

Runs killed for memory
   A whole run on 8 cores lost the function bench at two corners, the
   retention bench at one and the stability bench at four to the kernel's
   out-of-memory killer (ngspice exit code -9) on a machine with 23 GB and no
   swap. With the kit's continuous models each transistor costs ngspice about
   0.8 MB, so a whole-macro run holds 2.1 GB, and the stability bench, with
   five generator copies and 41 drowsy rows, held 4 GB; a make dumps run was
   going on beside it. The stability bench now takes one generator with 16
   rows through its load cases one after another (rows joined by switch
   resistors and the loop breaks moved by ``alter``) and holds 1.5 GB, with
   the same figures at tt (73.4 and 74.8 degrees) and ss_cold (70.7 and 6.2
   degrees) as the five-copy deck. Eight whole-macro runs side by side now
   need about 17 GB; the dumps are not run beside a whole run.

Operating point by source stepping
   Dynamic gmin stepping fails on the retention deck at tt, and the true gmin
   stepping after it costs about 150 CPU seconds. With ``gminsteps=0``
   ngspice went straight to source stepping, which found the point in about
   50 seconds on the retention deck at tt. It failed on the function deck at
   tt and on the retention deck at ss_cold, and ngspice then went on from a
   transient start with the generator off (VRET at -15 mV), while the
   function bench still read 0 bit errors. The decks keep ngspice's default
   stepping. The function and retention decks now count a VRET more than
   50 mV from the low level just before the first edge as a bit error
   (``unsettled``), so a failed operating point can no longer pass.

Device bypass at the operating point
   ngspice leaves device bypass off, so all of the macro's transistors are
   evaluated at every iteration although most of the array sits still in
   each cycle. With ``bypass=1`` the first 20 edges of the retention deck took
   75 CPU seconds of transient instead of 119 at the same 1,940 time points,
   and the whole retention bench at tt took 1,155 CPU seconds instead of
   1,764 (rail error 3.81 mV against 3.85 mV, wake read 12.666 ns against
   12.670 ns, with source stepping for its operating point). Set as a deck
   option, bypass also took the default gmin stepping to a false operating
   point with VRET at 13 mV (function and retention decks at tt), and source
   stepping fails at other corners (see above). Switching it on after the
   operating point with ``stop``, ``option bypass=1`` and ``resume`` had no
   effect: the retention bench at tt gave the figures of the deck without it
   to the last digit. The decks do not use bypass.

Looser tolerances rejected
   ``reltol=2e-3`` saved another 24 % of the transient, but the retention
   bench at tt read a rail error of 17.96 mV instead of 3.81 mV and a VRET
   peak of 4.26 V from a bad step. Gear integration took 50 % longer than
   the trapezoidal rule over the same 20 edges. The decks keep reltol at
   1e-3 and the trapezoidal rule.

Leakage deck on SPARSE
   The leakage deck, written by hand, never got the ``.option klu`` of the
   generated macro decks. It now has it.

Stale aging deck behind the generated-file check
   ``make check-generated`` compared every generated deck with its committed
   copy in a shell loop whose exit status was that of the last comparison
   only, so the aging deck, written before the discharger got its boost
   devices, passed while it differed from its generator. That deck shifted
   the discharger's older pfets and left its newer ones (the boost and limit
   mirrors) unshifted, so the aging figure of the CI runs before this note
   came from a partly shifted generator. The loop now fails on any
   differing file, and the deck was written again.

Header at minimum length
   A rail switch header drawn at L 0.15 um instead of 0.25 um leaks about
   10 nA off at ff_hot. The leakage bench at ff_hot and 1.8 V on such a
   copy gave a drowsy share of 27.4 % (``signoff sim
   signoff/islandretentionram.toml leakage --corner ff_hot``, schematic
   array, extracted slice), with the headers carrying 38 % of the drowsy
   array's power. That is inside the specification's 30 %, so the row
   would not catch the slip, and the header length is the design's main
   guard on the drowsy saving at hot corners.

Longer wordline delay for the routed controller
   The routed controller settles its outputs 1.633 ns after CLK at the slow
   Liberty, so the wordline delay CKD1 would have to hold until 2.04 ns at
   ss_cold, sf_hot and fs_hot to keep 1.25 times that. Two more L 0.75 stages
   after D4B moved CKD1 from 1.64 to 2.44 ns at fs_hot, from 1.69 to 2.56 ns
   at sf_hot, from 1.87 to 2.78 ns at ss_cold and from 1.29 to 1.93 ns at tt
   (``signoff sim benches/dev/dev.toml timingcheck``, schematic, on a copy).
   CKD1 moves by about the same share at every corner, so reaching 2.04 ns at
   fs_hot alone would move it about 0.45 ns at ss_cold and put the read access
   there near 4.94 ns against the 5 ns limit. The chain was not changed.

Real-number model
-----------------

Slow residue after a drop
   The model bench first took the array's drowsy leakage 5 to 9 us after all
   16 rows dropped, and read -0.84 nW in the rails against -0.37 nW from the
   row runs. After a drop the array keeps pushing current into VRET, -8.4 nA
   in the first 1 to 3 us and about half as much every 2 us after that. The
   bench now takes the drowsy leakage from an array that starts drowsy, and
   the dump and its recovery from a second run.

Cell held at a 0 V rail
   A nominal cell at tt kept 73.7 mV of hold SNM with its rail at 0 V, held
   by junction and bitline leakage from the n-well and bitlines at VDD, so
   "SNM falls to zero" gave no V_min. The bench takes V_min where the part
   of the SNM that the rail provides extrapolates to zero (0.261 V at tt).

Icarus and strings
   A ``case`` on a string in the parameter reader sent every name to the
   first item, so every figure landed in ``temperature``. The reader now
   compares names in an ``if`` chain. A ``wait`` on an expression of
   ``$realtime`` never woke up, so testbenches wait with delays. ``$countones``
   of an 8-bit XOR returned 11, so the model counts flipped bits in a loop.

Energy of quiet stretches
   With every row awake nothing moved, the model never updated, and an
   energy read at the end missed all the leakage since the last event. The
   model now also updates at every CLK rise.

Write energy in traffic
   The model first charged every write with the row run's header energy,
   in which all eight cells of the word flip, and read 14.36 uW through the
   headers at ff_hot in the traffic run against 11.99 uW on transistors.
   Random data flips about half of the bits, so the header part of a write
   now follows the bits that change (13.14 uW).
