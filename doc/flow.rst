Controller flow
===============

The drowsy controller (``rtl/drowsy_ctrl.sv``, about 80 flops) is placed and
routed with the stock OpenROAD flow (ORFS) for sky130hd. Synthesis, floorplan,
placement, clock tree, global and detailed route and the final report are the
flow's own scripts, except that the clock tree is rebuilt after TritonCTS.
The project adds a configuration, one SDC, three short Tcl files and a final
timing script, all in ``flow/``. The routed clock-to-output
of every output is what the macro benches apply at the d_cosim bridges as the
corner's ``ctrl_delay``.

Running the flow
----------------

You run the flow with ``make flow``. It writes into ``build/flow/`` and
records every output's routed clock-to-output in
``doc/runs/flow_ctrl_delay.txt``. The same script is the command bench
``flow``, which you can run alone with
``signoff sim signoff/islandretentionram.toml flow --corner tt --out build/sim-flow``.
The bench runs in its own folder under ``$SIGNOFF_DIR`` and writes nothing into
the source tree. ``NUM_CORES`` sets the flow's threads (2 unless set). The
detailed router's seed is fixed, so two runs give the same layout.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - role
   * - ``flow/config.mk``
     - the design's ORFS settings
   * - ``flow/drowsy_ctrl.sdc``
     - clock, port delays, output loads and the reset exception
   * - ``flow/derate.tcl``
     - the 5 % derate, sourced before every step that times
   * - ``flow/post_cts.tcl``
     - rebuilds the clock tree, parts the output flops' loads and repairs
       timing, with the SDC read again
   * - ``flow/clock_tree.tcl``
     - the procedures for the one-level tree and the output flops' loads
   * - ``flow/sta.tcl``
     - final timing of the routed block at one Liberty corner
   * - ``flow/flow.py``
     - runs the flow and the final timing, reads the reports, prints the
       figures and writes the record

The script stops with a non-zero status when a flow step fails, when a report
is missing or holds a line it cannot read, and when a timed step ran without
the derate.

What the flow runs
------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - setting
     - value
   * - front end
     - ``SYNTH_HDL_FRONTEND = slang`` (read_slang in yosys)
   * - mapping target
     - ``ABC_CLOCK_PERIOD_IN_PS = 1000``
   * - corners
     - ``CORNERS = slow fast``, slow ``sky130_fd_sc_hd__ss_100C_1v60``, fast
       ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - repair margins
     - 0.05 ns for setup and for hold, all violating endpoints
   * - clock tree
     - TritonCTS, then six ``clkbuf_16`` from CLK (``CTRL_CLOCK_BANDS = 6``),
       and the flops of AWAKE, ISO, VDDP_EN and GEN_ON on CLK itself
       (``CTRL_DIRECT_CLOCK_OUTPUTS``)
   * - output flops
     - their logic loads behind a ``buf_2``
   * - repair after the tree
     - ``SKIP_CTS_REPAIR_TIMING = 1`` and ``POST_CTS_TCL``
   * - utilisation and density
     - 30 %, 0.50 (core 12,620 um²)
   * - port buffers
     - inputs only, ``sky130_fd_sc_hd__buf_2``
   * - antenna repair after detailed route
     - up to 5 passes
   * - router seed
     - ``OR_SEED = 7``

The flow repairs both Liberty corners in one session. Final timing is then run
once for each corner on the routed layout with its extracted parasitics
(``6_final.spef``), with only that corner's Liberty loaded. A typical run
(``sky130_fd_sc_hd__tt_025C_1v80``) is made as well for the record.

ORFS writes a fresh SDC after each step with ``write_sdc``, which drops
``set_timing_derate``. The derate therefore lives in ``flow/derate.tcl``, which
the flow sources before floorplan, placement, resizing, clock tree, global and
detailed route and the final report. Each of those logs prints the derate it
applied, and the script checks every one of them. The final timing measures
the derate it applied by timing the first output with and without it, and
``derate_pct`` is the smaller of the late and early figures.

Clock tree and output flops
---------------------------

Every output is counted from CLK at the pin, so the clock tree's latency
comes straight out of the output budget. TritonCTS puts a root buffer
over its sink buffers, and on this block it builds two levels of
``clkbuf_16`` whatever its cluster settings, 0.56 to 0.65 ns at the slow
Liberty. The step after the tree (``flow/post_cts.tcl``) therefore folds that
tree back onto CLK, sorts the remaining sinks by x position into six bands of
10 or 11, and drives each band from its own ``clkbuf_16`` at the band's
centre. Every flop is then one buffer from the pin. The 19 flops behind AWAKE,
ISO, VDDP_EN and GEN_ON are the slowest outputs, so they stay on CLK itself
and skip the buffer's 0.24 to 0.28 ns. The step finds each of them from its
output pin, through at most one inverter, and stops with an error if a named
output is driven by anything else. The log of the clock tree step prints the
cells removed, the flops on CLK and each band's size and buffer location.

Note that CLK then loads the SoC's clock driver with six buffer inputs, 19
flop clock pins and their wire, 137.8 fF at the slow Liberty and 141.7 fF at
the fast one (``doc/runs/flow_ctrl_delay.txt``), where the TritonCTS tree
presented one buffer.

An output flop whose Q also feeds the controller's logic (AWAKE, D, COLSEL,
GEN_ON and VDDP_EN, 27 flops) hands those loads to a ``buf_2`` placed beside it, so the
flop drives its pin alone. The buffer's delay falls on internal paths, which
have most of the period to spare. The repair after the tree runs on the
rebuilt tree and the parted loads.

Constraints
-----------

Every output's clock-to-output is counted from CLK at the macro's pin, where
the array's timing chain starts too. The clock pin therefore gets the benches'
0.1 ns edge and no driver.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - pins
     - constraint
     - reason
   * - CLK
     - 10 ns, input transition 0.1 ns
     - 100 MHz from the SoC
   * - CE, WE, ADDR, DIN, SLEEP, DROWSY_EN, RET_EN
     - input delay 6.0 ns max, 0.5 ns min, driven by a buf_2
     - The macro's setup time at these pins is 4.0 ns. The SoC launches them
       from its own flops on the same edge, so they hold for 0.5 ns after
       it. A min of 0 ns gave hold buffers on the inputs that cost setup at
       the slow corner.
   * - RST_N
     - max delay 5 ns, hold cut
     - It clears both synchroniser flops at once and its release is
       resynchronised there. The bound keeps the reset net short.
   * - every output, max
     - 1.31 ns slow, 0.82 ns fast, 1.03 ns typical
     - The array holds CKD1 until 1.64 ns at fs_hot (the least of the slow
       Liberty corners), 1.02 ns at ff_hot and 1.29 ns at tt. The
       controller-to-array contract asks each output to settle by that over
       1.25.
   * - every output, min
     - 0 ns
     - no output changes before CLK reaches the pin
   * - AWAKE, ROWSEL
     - 15 fF
     - a rail switch's gates (2.1 um) or a wordline NAND input (1.7 um) at
       about 1.5 fF/um, and up to 60 um of wire along the array's 16 rows at
       0.2 fF/um
   * - D
     - 18 fF
     - a write driver's inputs (4.1 um) and up to 60 um across the 8 slices
   * - RDEN, WREN
     - 11 fF
     - their gates in ``timing`` (3.4 um) and about 30 um of wire
   * - COLSEL
     - 8 fF
     - its gates in ``timing`` (1.3 um) and about 30 um of wire
   * - STALL
     - 10 fF
     - the macro's pin, an SoC flop input and about 40 um of wire
   * - GEN_ON
     - 22 fF
     - the generator's enable gates (4.1 um at L 0.25, about 2.4 fF/um) and
       about 60 um of wire
   * - VDDP_EN
     - 28 fF
     - the VDDP switch's gates (6.7 um at L 0.25) and about 60 um of wire
   * - ISO
     - 70 fF
     - every isolation clamp with no buffer on the way (16 row drivers, 8
       slices, ``timing`` and the VDDP switch), about 14 um of gate at L 0.15
       and 14 um at L 0.25, and about 80 um of wire

In the macro's netlist each output leaves through a kit buf_2 after the
delayed d_cosim output, while the routed controller drives its pins from its
flops. The benches therefore count one buffer more than the layout, about
0.2 ns at ss_cold.

The flow session holds both Liberty corners with one set of port delays, so it
repairs against the slow budget (1.31 ns). Final timing reads the SDC with
``CTRL_CORNER`` set, which picks each corner's own budget.

ISO is held to the same budget as ROWSEL, because it falls at the edge that
performs the first request after a wake, and the wordline and sense amplifier
clamps must have let go before CKD1. GEN_ON and VDDP_EN have a cycle or more
to act, but they are held to the same budget as every other output.

Results
-------

The figures below come from ``make flow`` at commit 25d0dd6 (routed layout
with its extracted parasitics), recorded in ``doc/runs/flow_ctrl_delay.txt``.
The flow took 4.7 CPU minutes and 4.7 minutes of wall time on 1 core
(``NUM_CORES=1``). The bench (``signoff sim ... flow --corner tt --out
build/flow_tt``) printed the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - worst slack (ns)
     - slow
     - fast
     - typical
   * - setup
     - -0.472
     - 0.227
     - 0.118
   * - setup, from the request inputs
     - 0.193
     - 2.845
     - 2.119
   * - setup, to the outputs
     - -0.472
     - 0.227
     - 0.118
   * - hold
     - 0.353
     - 0.159
     - 0.220

Detailed route left 0 DRC violations and the last antenna check found 0, so
``route_violations`` is 0. The derate applied was 5.00 %.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - corner
     - Liberty
     - routed max (ns)
     - routed min (ns)
     - ``ctrl_delay`` (ns)
     - CKD1 hold (ns)
   * - tt
     - typical
     - 0.912
     - 0.521
     - 0.7
     - 1.29
   * - ss_cold
     - slow
     - 1.782
     - 0.965
     - 1.3
     - 1.87
   * - ff_hot
     - fast
     - 0.593
     - 0.349
     - 0.5
     - 1.02
   * - sf_hot
     - slow
     - 1.782
     - 0.965
     - 1.3
     - 1.69
   * - fs_hot
     - slow
     - 1.782
     - 0.965
     - 1.3
     - 1.64

The slow corner misses setup on two groups of outputs, both driven by flops
whose reset value is 1, which the kit has only as the slower ``dfstp`` set
flops. ISO (a ``dfstp_1`` with a ``buf_12`` into its 70 fF) settles 1.782 ns
after CLK at the slow Liberty, 0.912 ns at the typical one and 0.593 ns at the
fast one. The sixteen AWAKE outputs (``dfstp_2``, since reset puts every row on
VDD) settle 1.589 to 1.611 ns after CLK at the slow Liberty. Every other output
settles by 1.296 ns (VDDP_EN), within the 1.31 ns budget. The repair after the
tree upsized 17 cells and the repair after global route 2 more, and both
reported setup violations left.

The routed clock-to-output is therefore above the locked ``ctrl_delay`` at
every corner, by 0.21 ns at tt, 0.09 ns at ff_hot and 0.48 ns at ss_cold,
sf_hot and fs_hot, so every bench that applies ``ctrl_delay`` at the bridges
uses a delay that is too short for ISO and AWAKE. Note that ISO then settles
after the CKD1 figures above at sf_hot and fs_hot. AWAKE needs a whole cycle
before its row is accessed, so its lateness does not touch an access, but ISO
is on the path of the first access after a wake. Note also that sf_hot and
fs_hot follow the slow Liberty (ss at 100 C), which is slower than either
skewed process at 70 C.

Cell leakage
------------

``make ctrl-leakage`` sums the kit's ``cell_leakage_power`` of every cell in
the routed netlist (``6_final.v`` of ``make flow``) and divides it by the
Liberty file's supply. It stops with an error when the netlist, a Liberty file
or a cell is missing, or when a cell has no leakage figure. You can pass other
corners with ``--corner`` (for example ``--corner tt_100C_1v80``), and
``make sleep-power`` prints the same lines beside the transistor figures of
its record.

On the routed netlist of commit 25d0dd6 (417 cells) it gave the following.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - supply (V)
     - leakage (nA)
   * - ff_100C_1v95
     - 1.95
     - 3,122.9
   * - ss_100C_1v60
     - 1.60
     - 2,004.8
   * - tt_100C_1v80
     - 1.80
     - 380.6
   * - tt_025C_1v80
     - 1.80
     - 1.18
   * - ff_n40C_1v95
     - 1.95
     - 2.15

Note that the hot figures are far above the controller's 200 nA share of the
sleep budget at ff_hot. The 83 flops give about 1,555 nA of the 3,123 nA at
ff_100C_1v95 and the 84 ``buf_2`` about 470 nA.
