Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults below, each with its failing case. A second review of the
plan added the cases C1 to C5. Every case is covered by a test or run named in
the last column, and the column says plainly where that test or run does not
exist yet or has only run at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A dropped row dumps 60 to 95 fC into VRET. The follower cannot sink,
       the slow OTA winds its gate down, and VRET later undershoots far below
       V_L, so drowsy cells lose data.
     - breaks retention
     - Overshoot discharger (a second 5T OTA on the V_L + 30 mV tap driving
       an nfet to VSS) and a clamp on the follower gate in ``ret_gen``.
     - ``make dumps`` at tt (one drop, a 16-row burst then idle, SLEEP from
       active mode, DROWSY_EN 0 to 1, LEVEL 1 to 0 asleep), recorded in
       ``doc/runs/dumps_tt.txt`` and judged there against the plan's dump
       budgets by ``measure/dumps.py``. The function and retention benches
       print VRET's least and greatest values at every corner. The dumps at
       other corners are not run yet (listed).
   * - R2
     - In row-to-row traffic VRET sits well above V_L, so the drowsy saving
       and the model's energy records are wrong.
     - breaks the drowsy saving in traffic
     - Discharger sized for about 3 uA on average. The model shares each
       dropped row's charge with VRET, recovers it through the current table
       of the generator's dump run, and takes each drowsy row's leakage at
       its own rail voltage.
     - ``make traffic`` at tt and ff_hot (``doc/runs/traffic_tt.txt``,
       ``doc/runs/traffic_ff_hot.txt``, schematic): over 200 random requests
       VRET sits 53.2 and 39.0 mV above the level on average on transistors
       and 45.3 and 35.5 mV in the model, with peaks of 96.2 and 78.2 mV
       against 51.1 and 42.1 mV. The model has no discharger engagement
       delay, so its peak is low (``doc/model.rst``). ``make energy`` records energy against access
       ratio with the model at tt and ff_hot. The 50 us traffic dumps of ``make dumps`` at
       tt rise 62.4 mV (low level) and 63.3 mV (high level) above the level,
       over the plan's 60 mV burst budget: a listed miss
       (``dumps_traffic_burst``).
   * - R3
     - After reset with DROWSY_EN = 0 the first access hits a row on an
       unsettled rail.
     - breaks the function
     - A request is performed only on a row awake through the whole previous
       cycle; otherwise the cycle stalls.
     - ``make test-rtl`` (reset with a request at the first edge, SLEEP in
       active mode then a request at once, per-edge assertion on ROWSEL against
       AWAKE). The function bench requests at the first edge after reset and
       checks STALL.
   * - R4
     - ROWSEL loads a waking row at the stall edge, so its wordline rises on a
       rail at 0.5 to 0.7 V, and SAE in a stall cycle overwrites DOUT.
     - breaks the function
     - ROWSEL, RDEN and WREN are 0 in a stall cycle and at a SLEEP edge;
       ``timing`` fires WLEN and WEN only with RDEN or WREN, SAE only with
       RDEN.
     - ``make test-rtl`` assertions; the function and retention benches wake
       rows through stalls (tt run; corners run in CI).
   * - R5
     - SLEEP raised during a stall loses the held request or upsets the row,
       and a request during SLEEP is lost silently.
     - breaks the function
     - SLEEP takes effect at the first edge with no held request; a request
       during SLEEP is answered with STALL.
     - ``make test-rtl``; the function bench raises SLEEP during a stall.
   * - R6
     - A checkerboard read in address order never toggles DOUT, so the wake
       read time has no edge to measure.
     - breaks retention_wake
     - Serpentine read order, all 8 bits timed, a bit with no edge is an
       error.
     - ``measure/tests/test_edges.py`` (no edge fails, both read orders,
       unequal times in both orders); the retention bench.
   * - R7
     - The 5T OTA's mirror doublet costs about 7 degrees that a 2x pole rule
       leaves no room for.
     - breaks generator_stability
     - Rail pole at least 4x the loop bandwidth, C_c at least 10x the mirror
       node's capacitance.
     - Stability bench over 0 to 16 drowsy rows at every corner in CI:
       least 70.5 degrees, at fs_hot.
   * - R8
     - The whole-macro benches as first planned need about 365 CPU minutes.
     - breaks CI's time limit
     - Short function bench, clock stopped in sleeps, KLU, and the XSPICE
       step tolerance restored.
     - CPU time of every bench at tt in ``doc/cpu_time.rst``; one whole CI
       run timed there. Still open: the clean-clone CI run took 292 CPU
       minutes against 200. Device bypass, a looser reltol, gear integration
       and source stepping were tried on the retention deck and none was kept
       (design notes); the retention bench still takes about 26 to 29 CPU
       minutes a corner.
   * - R9
     - Minimum latch devices give 16 to 26 mV of sense-amplifier offset.
     - breaks sa_offset_sigma
     - Input pair 6/0.5, latch nfets 4/0.3, latch pfets 1/0.3.
     - 30-sample run of ``sa_offset`` in CI. ``make sa-split``
       (``doc/runs/sa_split.txt``, schematic, tt, 30 samples each) gave
       5.71 mV with the kit's mismatch on every device, 2.04 mV on the
       input pair alone and 6.67 mV on everything but the pair, so the pair
       holds 12.7 % of the variance and the latch and its loads the rest.
   * - R10
     - Bias currents from VREF through res_xhigh_po move by -18 % and +32 %
       over corners, which erodes the sink margin and the standby budget.
     - erodes margin
     - Bias budgeted at ss_cold and ff_hot.
     - Standby bench at tt. The leakage bench prints the bias sink
       (``bias_sink_na``) beside the array's net current from VRET
       (``vret_load_na``, negative for a push) at ff_hot: 138.2 nA of sink
       against 1.19 nA drawn by the array, so no current is pushed into VRET
       there (``signoff sim`` leakage at ff_hot, schematic).
   * - C1
     - Sustained row-to-row traffic keeps VRET above V_L + 30 mV, so the main
       OTA keeps lowering the follower gate, and VRET undershoots when the
       traffic stops.
     - breaks retention
     - The follower-gate clamp must hold VRET above its level - 20 mV after a
       burst of any length.
     - ``make dumps`` includes 50 us of row changes every 20 ns, then 10 us
       idle, at both levels, at tt (``doc/runs/dumps_tt.txt``): after the
       burst VRET stays within 3.8 mV (low level) and 8.5 mV (high level)
       below its level. Other corners not run yet (listed).
   * - C2
     - The routed controller's ROWSEL may arrive after WLEN, which no bench
       sees because ngspice runs the RTL with a fixed bridge delay.
     - can misread
     - The flow must constrain the controller outputs to the 0.8 ns budget,
       clock tree included, and its delays must be applied at the bridges.
     - Not built yet (flow, listed in ``signoff/pending``).
   * - C3
     - A request at the edge where DROWSY_EN rises opens a wordline on a row
       that is being dropped.
     - breaks the function
     - A request at that edge to an awake row is performed, and its row is
       the one kept awake.
     - ``make test-rtl``; the function bench reads at that edge.
   * - C4
     - One edge with SLEEP = 1 is spent on a held request, so no row drops
       and every row sits at VDD through the sleep.
     - wastes the sleep state
     - At least two CLK rising edges with SLEEP = 1 before the clock stops.
     - The function bench stops the clock after exactly two such edges and
       counts every AWAKE bit still high as an error; ``make test-rtl``.
   * - C5
     - The read access row can pass on the schematic periphery while the
       extracted periphery is slower.
     - can pass a slow macro
     - The access bench must use the extracted column slice once it is drawn.
     - The models configuration lists the drawn slice, so every macro bench
       simulates its extraction. Access bench at ss_cold: 4.485 ns, 0 bit
       errors (``signoff sim ... access --corner ss_cold``). Function bench:
       0 bit errors at tt, ss_cold, ff_hot, sf_hot and fs_hot
       (``signoff sim ... function --corner NAME``, extracted slice).

Review of the first build
-------------------------

The findings below come from the review of the first build. Figures are from
schematic runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - id
     - failing case
     - fix
     - test or run
   * - R11
     - The discharger loop rang at ss_cold with 4 uA pushed, and with its
       compensation it engaged too slowly for a burst.
     - 0.5 pF with 2 Mohm in series from the discharger gate to VRET. An
       engagement boost driven by the input error (two grounded-source
       nfets compare VRET with the tap, the excess drives the gate 1:10).
     - Stability bench over 0.5 to 6 uA (schematic, every corner, with the
       limit across 100 kohm): 82.8 to 115.1 degrees at tt, 90.8 to 125.7
       at ss_cold, 79.1 to 116.2 at fs_hot, 74.0 to 97.8 at ff_hot, 79.9 to
       104.8 at sf_hot. With the limit across 150 kohm its pull-down began
       to conduct at 6 uA at sf_hot and the margin there was 53.7 degrees.
       The burst ceiling is not closed (see R21).
   * - R12
     - The discharger can be on at the main loop's level under mismatch.
     - Pair 2/2 for about 4 mV of pair offset sigma. The tap stays at
       +30 mV, because the divider keeps its taps.
     - ``make gen-mismatch`` (``doc/runs/gen_mismatch.txt``, 30 samples,
       schematic): the discharger engages 17.9 mV (median) above the rail
       at rest at tt, sigma 9.9 mV, so mean - 4 sigma is -18.5 mV (-19.9 at
       ss_cold), and it carries more than 20 nA at the level in 11 of 30
       parts at tt. Not closed.
   * - R13
     - The timing chain started from CLK and used the controller's outputs
       before a routed controller (1.3 ns at ss_cold) had changed them, so a
       read right after a write could repeat the write or open the old row.
     - CKD1 is held by a fixed delay of at least 1.25 times the routed
       clock-to-output at every corner (1.44 times or more, see the design
       notes). Every macro bench holds the controller's outputs back by the
       corner's ``ctrl_delay`` at d_cosim. D is loaded by writes only.
     - Function bench, which writes one row and reads another row of the
       same column at the next edge: 0 bit errors at tt, ss_cold, ff_hot,
       sf_hot and fs_hot (``signoff sim ... function --corner NAME``,
       schematic). Read access at ss_cold 3.96 ns.
   * - R13, SAE
     - SAE fired at a 583 to 617 mV bitline split at ss_cold, where the plan
       asks for at least 100 mV and not a full-rail split.
     - No load capacitor on RBL, a CKD2 inverter that trips high, and a
       6 / 3 um SAE inverter for the drawn slices' SAE wiring.
     - Access bench on the extracted slice at ss_cold: 171.4 mV at SAE,
       4.485 ns, 0 bit errors (``signoff sim ... access --corner ss_cold``).
       At the other corners (same bench, ``--corner NAME``): 192.8 mV and
       2.981 ns (tt), 194.5 mV and 2.271 ns (ff_hot), 197.4 mV and 3.755 ns
       (sf_hot), 137.1 mV and 3.721 ns (fs_hot), 0 bit errors at each.
   * - R13, flow
     - The flow's output constraints were to come from the contract, and the
       routed clock-to-output was to replace the estimated ``ctrl_delay``.
     - The controller runs through the stock ORFS flow with every output
       held to CKD1 over 1.25 (1.31 ns slow, 0.82 ns fast) and the 5 %
       derate applied at every step. The clock tree is one level of six
       buffers, every output flop drives its pin alone, and the request pins
       have a 4.0 ns setup time.
     - ``make flow`` (``doc/runs/flow_ctrl_delay.txt``, routed layout).
       The clock-to-output is 1.258 ns at the slow Liberty, 0.449 ns at the
       fast and 0.660 ns at typical. Setup slack is 0.052 ns slow and
       0.371 ns fast, hold slack 0.383 and 0.175 ns, with 0 route
       violations. The locked ``ctrl_delay`` is still below the routed
       figure at tt, ff_hot, sf_hot and fs_hot (Controller flow, Results).
       ``make routed-delay`` ran the function bench with the routed delays
       at the bridges instead (0.660, 1.258, 0.449, 1.258 and 1.258 ns at
       tt, ss_cold, ff_hot, sf_hot and fs_hot): 0 bit errors and 0 STALL
       errors at every corner (``doc/runs/routed_delay.txt``, extracted
       slice).
   * - R14
     - SLEEP from active mode and DROWSY_EN 0 to 1 drop 15 or 16 rows at
       once and lift VRET about 120 mV by charge sharing alone.
     - Those two cases are held to the floor and the return only, with
       their peak printed; +60 mV applies to row-to-row traffic.
     - ``make dumps-all`` (``doc/runs/dumps_NAME.txt``, schematic, the
       single, modes and level benches at every corner): SLEEP from active
       mode peaks at +84.6 (ss_cold) to +149.5 mV (ff_hot), DROWSY_EN 0 to 1
       at +82.3 to +142.7 mV, with floors of -13.0 mV or better and returns
       within 2.5 us, so both cases are met at every corner. The 50 us
       traffic benches did not finish on this discharger and are not run.
   * - R15
     - The decks started from the checkerboard they wrote first, so writes
       that all failed still read back without error.
     - Each word starts at the complement of its first write. STALL errors
       count in ``bit_errors``.
     - Function bench on a copy with the write driver's pull-downs starved
       (W 0.42, L 4): 80 bit errors at ff_hot. At a tenth of their strength
       every write still completed at tt (0 errors).
       Retention bench on the starved copy at ff_hot, run by hand outside CI:
       264 bit errors, every word of the low-level pass. The high-level pass
       read clean, as expected, because the failed writes left the power-up
       state, which is that pass's pattern. The read-back before SLEEP is
       still not in the deck, so a failed write and a word lost in sleep
       read alike (``doc/runs/write_fault.txt``).
   * - R16
     - ``ratio_pct`` added the bitline power to both states, so the judged
       figure was mostly bitline leakage.
     - ``ratio_pct`` is the rails alone (headers from VDD, the nfet
       switches from VRET). ``ratio_with_bitline_pct``, ``bitline_leak_nw``
       and ``follower_vdd_nw`` are printed beside it.
     - Leakage bench at ff_hot, 1.8 V (extracted column slices, schematic
       array and generator, ``signoff sim ... leakage --corner ff_hot``):
       0.072 % on the rails (0.552 nW against 767.9 nW), 0.609 % with the
       bitlines (4.15 nW into the array), 330.6 nW of follower power from
       VDD.
   * - R17
     - The stability bench passed a loop that crossed -180 degrees, left
       cells metastable and pushed through 330 kohm.
     - Margin from the unwrapped phase with its sign, 0.5 to 6 uA from a
       bench current source, both levels, with and without a 50 nA push,
       16, 0, 1 and 8 rows joined, a closed-loop step. Every cell is held in
       its state at DC by a 1 MH inductor from its low node to ground, and
       the bench checks that no cell sits at q = qb.
     - Stability bench at every corner (schematic, ``signoff sim
       signoff/islandretentionram.toml stability``): main loop at least
       64.65 degrees (ss_cold, 50 nA pushed), cells split by 496 mV, holder
       current at most 35 pA.
   * - R18
     - The controller testbench took the controller's own AWAKE as its
       reference and let two policy bugs through.
     - A logic bench around the model with an independent reference model,
       random resets, SLEEP during held requests and clock stops.
     - Logic bench (``signoff sim ... logic --corner tt``, RTL in Icarus): 0
       failures in 12,163 edges and 175,837 checks. ``make logic-mutants``
       catches both bugs above and 14 of the 15 other slips
       (``doc/runs/logic_mutants.txt``). The planted logic fault drops the
       last-accessed row in drowsy idle cycles (2,259 failures).
   * - R19
     - Turn-off from the current limit too slow with an error-driven boost
       alone.
     - The gate-driven boost is kept beside the error-driven one.
     - ``make dumps``, LEVEL 1 to 0 asleep (level10, schematic): VRET
       stays above the new level (least +9.2 mV at tt, +15.7 mV at
       ss_cold, +9.3 mV at ff_hot), but at ss_cold it is back within 20 mV
       only after 6.94 us against 5 us (4.62 us at tt, 2.66 us at ff_hot). Not closed; the burst of 16 rows also
       rises +85.9 mV at ss_cold, +71.5 mV at ff_hot and +65.7 mV at sf_hot
       (+22.5 mV at tt).
   * - R20
     - The current limit's sense device does not match the discharger.
     - The sense device is a fifth discharger unit (four 0.84/0.15 units
       carry the current), its mirror 0.84/0.3 and the pull-down 1/0.3.
     - ``make gen-mismatch``, 30 samples: with the limit across 150 kohm it
       was 3.1 to 25.4 uA at tt and 3.7 to 29.6 uA at ss_cold, below 9 uA
       in 12 and 9 parts. Across 100 kohm (this build, nominal 11.3 uA at
       ff_hot and 13.4 uA at tt) the least is 5.48 uA at tt and 6.38 uA at
       ss_cold, below 9 uA in 4 and 3 parts. Not closed.
   * - R21
     - Floor and ceiling can't both hold with two offsets.
     - Not fixed. A follower copy as the starvation sense made the
       discharger loop positive at DC (design notes), so the discharger
       still engages from its own tap.
     - ``make gen-mismatch`` prints both bounds: with traffic emulated as
       80 fC every 20 ns, every part at tt and ss_cold rises above the
       level + 60 mV (median +97.3 mV at tt, +124.5 mV at ss_cold), and 25
       and 26 of 30 fall below the level - 20 mV afterwards. Not closed.
   * - R22
     - A two-flop RST_N synchroniser drops requests at the first two edges
       with STALL = 0.
     - The datasheet asks for CE = 0 at those edges; the logic bench flags a
       request there.
     - The controller releases reset through two flops, and every macro
       bench holds CE low at the two edges after RST_N rises (function at tt
       after the change: 0 bit errors, ``signoff sim ... function --corner
       tt``). Logic bench: every case keeps CE at 0 there (0 protocol
       errors), and ``make logic-mutants`` shows the flag
       (``logic_flag_r22``) and catches a synchroniser with one flop.
   * - R23
     - A strobe's toggle flop can make an edge at reset, and d_cosim gives a
       strobe and the data one delay.
     - No strobe is used. The chain starts from a fixed delay after CLK, so
       there is no toggle flop to reset and no strobe-to-data skew.
     - Function bench from reset, as for R13.
   * - R24
     - A loop of the wrong sign printed a positive margin.
     - The phase at 0.01 Hz is checked against the expected 0 degrees and
       the figure is negative beyond 90 degrees; a phase that rises past
       +180 degrees at the crossing counts as a lag.
     - Stability bench at every corner. The planted circuit fault is the
       main amplifier's compensation at a tenth (``[[fault]]`` in the models
       configuration, 36.7 degrees at tt and 30.6 at ss_cold on a patched
       copy). A second circuit fault swaps the gates of the discharger
       amplifier's input pair (``[[fault]]`` on
       generator_discharger_stability): on a patched copy the discharger
       loop prints -90.0 degrees at tt, because its phase near DC is
       180 degrees from the expected one (``signoff sim
       signoff/islandretentionram.toml stability --corner tt``). The same
       fault moves the model's generator figures: the model bench at tt on
       the patched copy read a standby power of 35,361 nW against 540.9 nW
       and a 16-row dump peak of 112.6 mV against 122.4 mV.
   * - lesser
     - The access bench took a bit's first crossing. A wake read past the
       20 ns window stopped with an error. The bench writer's expected words,
       sample times and worst picks had no tests. D was reloaded on reads.
     - The access bench takes each bit's last crossing. A bit with no edge in
       the window but one within 40 ns reports that edge's time.
       ``benches/tests`` checks the bench writer, with both orders of each
       worst pick. D is loaded by writes only.
     - ``make pytest`` (86 tests), ``make test-rtl``.
   * - lesser
     - The offset bench's test simulator answered a constant; the leakage
       deck echoed ``header_share_pct`` as a vector; the designed level was
       typed in three places; the aging bench shifted only the cell
       pull-ups.
     - A test simulator decides on BL - BLB against +3.7 and -12.5 mV
       offsets; ``header_share_pct`` is one number; the level is set once in
       ``scripts/gen_divider.py`` and the other benches read the tap or
       import it; ``benches/aging_deck.py`` shifts all 71 pfets of the row
       and the generator.
     - ``make pytest``; ``make check-generated``; aging bench at tt
       (``pfets_shifted = 71``, each moved 30 mV).

Review of the signed build
--------------------------

The findings below were raised against the build signed on both
configurations and against the plan for the gated periphery. The rows give
what this build does about each finding. A finding whose fix is not built yet names the row of
``signoff/pending`` that keeps it open, and that row is printed by every CI
run. Figures are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - id
     - failing case
     - fix
     - test or run
   * - R25
     - The drawn slice is about 18 times the column pitch, so the extracted
       figures belong to a layout that can't be assembled.
     - Not built yet. The slice was redrawn for the gated rail (126.12 × 23.56
       um with the NOR output driver) and is still one row of devices.
     - Open as ``core_to_pitch`` (the bitcell, row driver and core
       configurations).
   * - R26, R27
     - The sense amplifier's dummies and latch devices are not placed for
       matching, and the systematic offset uses most of its limit.
     - Not built yet. The redrawn slice reads a systematic offset of 1.362 mV
       at tt, 1.011 mV at ss_cold and 1.714 mV at ff_hot (``signoff run
       signoff/column_slice.toml``, extracted), up from 1.216, 0.894 and
       1.421 mV before the NOR output driver loaded XNB alone.
     - Open as ``slice_matching``.
   * - R28
     - Bitline neighbours are lopsided and no bench discharges the neighbour
       column.
     - Not built yet (mirrored strips in the slice drawn to pitch).
     - Open as ``slice_matching``.
   * - R29
     - The design configurations list the periphery as schematic, so ``make
       crossings`` read the schematic slice's offset.
     - Not built yet. The ``design_configs`` row gives the schematic slice's
       figure beside the extracted one.
     - Open as ``design_configs``.
   * - R30
     - The generator draws about 60 times the array leakage that it saves at
       tt, and nothing powers it down.
     - RET_EN = 0 keeps every row on VDD and lowers GEN_ON, which powers the
       generator down. The net sleep power in both modes, and the temperature
       where they cross, is in the datasheet. The bias sink sized to the
       measured push is the generator's second cut, not built yet.
     - Standby bench by block (326.3 nA at tt, of which the generator 252.7 nA
       and VREF 69.9 nA, ``signoff sim signoff/islandretentionram.toml standby
       --corner tt``, extracted slices). ``make sleep-power``
       (``doc/runs/sleep_power.txt``). Function bench switching RET_EN both
       ways (0 bit errors, 0 stall errors, DOUT unchanged, VDDP never on at a
       wake, lowest bitline 13.5 mV under VDD at tt, ``signoff sim
       signoff/islandretentionram.toml function --corner tt``, extracted
       slices; all five corners in the CI run). The sink and the 200 nA target
       are open as ``generator_second_cut``.
   * - R31, R32, R33, R42
     - The discharger's rest current, its loop below 0.5 uA, the main loop's DC
       gain at the clamp floor, and a slow start-up with the sink sized to the
       push.
     - Not built yet (the generator's second cut).
     - Open as ``generator_second_cut`` and ``discharger_design``.
   * - R34
     - Read stability and write margin are never run with mismatch.
     - Not built yet.
     - Open as ``margins``.
   * - R35
     - The model's agreement compares it with the runs that built it.
     - Not built yet.
     - Open as ``model``.
   * - R36, R37, R43
     - The request's setup time, the hand-built clock tree and the wordline
       strobe.
     - The flow uses the stock tree. The decoded look-up and the strobe are not
       built yet.
     - Open as ``flow`` and ``setup_time``.
   * - R38
     - DOUT is not counted after reset, and the last row after reset is not
       tested.
     - Not built yet.
     - Open as ``logic_reset``.
   * - R39
     - The output latch started metastable in the leakage deck, and no bench
       timed a read right after a write to the same column.
     - The leakage deck starts every output latch at 0. The access bench reads
       each word right after the other word was written to the same column.
     - Leakage bench. Access bench at ss_cold (4.7 ns with 0 bit errors and a
       138.1 mV split at SAE, ``signoff sim ... access --corner ss_cold``,
       extracted slices). The neighbour column in ``core_access`` is open as
       ``core_to_pitch``.
   * - R40
     - The extraction is at nominal metal only, the common-centroid claim is
       not checked, and CI did not check its tools.
     - ``.ci/run`` checks ``patch``, the klayout module and d_cosim before
       anything runs. The datasheet says the slice is extracted at nominal
       metal.
     - ``.ci/run``. The high-cap access run and the placement test are open as
       ``slice_matching``.
   * - R44
     - The second phase adds 40 to 55 CPU minutes to CI.
     - Each new bench has a measured CPU line in ``doc/cpu_time.rst``.
     - ``doc/cpu_time.rst``; the clean-clone CI run in ``ci_time``.
   * - R45
     - With RET_EN = 0 a reset put every row on a floating VRET.
     - RST_N puts every row on VDD, lowers GEN_ON and restarts the start-up
       count. No row drops while GEN_ON is low or the count runs.
     - Logic bench assertion through resets (``make logic``: 17,389 edges and
       410,014 checks with 0 failures, 137 RET_EN changes, 190 generator
       start-ups, 146 resets and 108 VDDP stalls; the planted fault that drops
       rows before the count ends is caught in the CI run). Function bench:
       writes, RET_EN = 0, RST_N pulsed, reads back (0 bit errors, 0 stall
       errors, DOUT unchanged, VDDP never on at a wake, lowest bitline 13.5 mV
       under VDD at tt, ``signoff sim signoff/islandretentionram.toml function
       --corner tt``, extracted slices; all five corners in the CI run).
   * - R46
     - AGE_TICK sampled by CLK loses most ticks, and a reset would lower an
       aged part's level.
     - Not built yet (the lifetime level).
     - Open as ``lifetime``.
   * - R47
     - The 15,000 um² area target can't hold.
     - Not built yet.
     - Open as ``area``.
   * - R48
     - The standby figure hides which block draws the sleep current.
     - The standby bench feeds each block through its own ammeter and prints
       the split.
     - Standby bench at every corner it runs, and ``make sleep-power`` at five
       corners and three temperatures.
   * - R49
     - With every row on VDD through sleep, a request at the edge where SLEEP
       falls was performed on an unpowered periphery.
     - A request is performed only if VDDP's enable was on through the whole
       previous cycle, so the first request after SLEEP falls stalls once in
       every mode.
     - Logic bench assertion (``make logic``: 17,389 edges and 410,014 checks
       with 0 failures, 137 RET_EN changes, 190 generator start-ups, 146 resets
       and 108 VDDP stalls; the planted fault that drops rows before the count
       ends is caught in the CI run). Function bench reads at the edge where
       SLEEP falls with RET_EN = 0 (0 bit errors, 0 stall errors, DOUT
       unchanged, VDDP never on at a wake, lowest bitline 13.5 mV under VDD at
       tt, ``signoff sim signoff/islandretentionram.toml function --corner
       tt``, extracted slices; all five corners in the CI run). VDDP wake deck:
       VDDP within 5 % of VDD 2.19 ns after VDDP_EN at ss_cold
       (``benches/dev/vddp_wake.sp``, extracted slices), against 8.5 ns.
       Retention bench from VDDP at 0 V (0 bit errors, rail error 3.49 mV, wake
       read 13.14 ns, lowest bitline 0.64 mV under VDD at tt, ``signoff sim ...
       retention --corner tt``, extracted slices; all five corners in the CI
       run).
   * - R50
     - An output latch on VDD fed VDDP backwards through its driver, and an
       undefined DOUT woke the latch at random.
     - The latch and the DOUT driver sit on VDD, and ISO forces their inputs to
       0 from the sleep edge until VDDP is good. DOUT holds through sleep.
     - Standby bench: DOUT within 50 mV of its rail and the output loads' own
       supply (586.4 nA at ff_hot 1.98 V, header 0.09 nA, DOUT within 0.02 uV
       of its rail, the output loads' own supply 0.58 nA, the PRE_N driver's
       peak 1.05 nA, ``signoff sim ... standby --corner ff_hot``). Function
       bench: DOUT unchanged from SLEEP to the first read with all ones and all
       zeros (0 bit errors, 0 stall errors, DOUT unchanged, VDDP never on at a
       wake, lowest bitline 13.5 mV under VDD at tt, ``signoff sim
       signoff/islandretentionram.toml function --corner tt``, extracted
       slices; all five corners in the CI run).
   * - R51
     - A VDD-side PRE_N inverter fed by a VDDP gate turned the precharge off in
       sleep.
     - ISO forces PRE_N to 0 at a VDD gate, so the precharge stays on. Every
       crossing from VDDP to VDD has its clamp (WL 0, PRE_N 0, latch inputs 0,
       WSEL 0).
     - Function bench: lowest bitline in sleep (0 bit errors, 0 stall errors,
       DOUT unchanged, VDDP never on at a wake, lowest bitline 13.5 mV under
       VDD at tt, ``signoff sim signoff/islandretentionram.toml function
       --corner tt``, extracted slices; all five corners in the CI run).
       Standby bench: the PRE_N driver's peak current (586.4 nA at ff_hot 1.98
       V, header 0.09 nA, DOUT within 0.02 uV of its rail, the output loads'
       own supply 0.58 nA, the PRE_N driver's peak 1.05 nA, ``signoff sim ...
       standby --corner ff_hot``).
   * - R52
     - VDDP decayed only by leakage, so every wake in CI started from a nearly
       charged rail.
     - An nfet pulls VDDP to VSS while the header is off, non-overlapping with
       it.
     - Function bench: VDDP below 50 mV before each wake (0 bit errors, 0 stall
       errors, DOUT unchanged, VDDP never on at a wake, lowest bitline 13.5 mV
       under VDD at tt, ``signoff sim signoff/islandretentionram.toml function
       --corner tt``, extracted slices; all five corners in the CI run).
   * - R53
     - What stays on VDD already leaked 1.6 to 1.9 uA at ff_hot.
     - Every device that stays on VDD and blocks the supply in sleep, and the
       header, is at L 0.25 or more.
     - Standby bench by block at ff_hot 1.98 V (586.4 nA at ff_hot 1.98 V,
       header 0.09 nA, DOUT within 0.02 uV of its rail, the output loads' own
       supply 0.58 nA, the PRE_N driver's peak 1.05 nA, ``signoff sim ...
       standby --corner ff_hot``), with the controller's Liberty leakage beside
       it in ``make sleep-power``.
