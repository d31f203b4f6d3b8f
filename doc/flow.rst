Controller flow
===============

The drowsy controller (``rtl/drowsy_ctrl.sv``, about 60 flops) is placed and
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
     - TritonCTS, then six ``clkbuf_16`` from CLK (``CTRL_CLOCK_BANDS = 6``)
   * - output flops
     - their logic loads behind a ``buf_2``
   * - repair after the tree
     - ``SKIP_CTS_REPAIR_TIMING = 1`` and ``POST_CTS_TCL``
   * - utilisation and density
     - 35 %, 0.55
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
tree back onto CLK, sorts the 65 sinks by x position into six bands of about
11, and drives each band from its own ``clkbuf_16`` at the band's centre.
Every flop is then one buffer from the pin. The log of the clock tree step
prints the cells removed and each band's size and buffer location.

Note that CLK then loads the SoC's clock driver with six buffer inputs and
their wire, 65 to 70 fF at the slow Liberty, where the TritonCTS tree
presented one buffer.

An output flop whose Q also feeds the controller's logic (AWAKE, D and
COLSEL, 25 flops) hands those loads to a ``buf_2`` placed beside it, so the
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
   * - CE, WE, ADDR, DIN, SLEEP, DROWSY_EN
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

In the macro's netlist each output leaves through a kit buf_2 after the
delayed d_cosim output, while the routed controller drives its pins from its
flops. The benches therefore count one buffer more than the layout, about
0.2 ns at ss_cold.

The flow session holds both Liberty corners with one set of port delays, so it
repairs against the slow budget (1.31 ns). Final timing reads the SDC with
``CTRL_CORNER`` set, which picks each corner's own budget.

Results
-------

The figures below come from ``make flow`` (routed layout with its extracted
parasitics), recorded in ``doc/runs/flow_ctrl_delay.txt``. The flow took 3.3
CPU minutes and 2.7 minutes of wall time on 2 cores. The bench
(``signoff sim ... flow --corner tt``) printed the same figures in 4.3 CPU
minutes and 3.5 minutes of wall time, with another run of the flow beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - worst slack (ns)
     - slow
     - fast
     - typical
   * - setup
     - 0.052
     - 0.371
     - 0.370
   * - setup, from the request inputs
     - 0.252
     - 2.935
     - 2.174
   * - setup, to the outputs
     - 0.052
     - 0.371
     - 0.370
   * - hold
     - 0.383
     - 0.175
     - 0.244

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
     - 0.660
     - 0.502
     - 0.6
     - 1.29
   * - ss_cold
     - slow
     - 1.258
     - 0.932
     - 1.3
     - 1.87
   * - ff_hot
     - fast
     - 0.449
     - 0.335
     - 0.4
     - 1.02
   * - sf_hot
     - slow
     - 1.258
     - 0.932
     - 1.0
     - 1.69
   * - fs_hot
     - slow
     - 1.258
     - 0.932
     - 1.0
     - 1.64

Every output settles within its budget at each Liberty corner. At the slow
Liberty the tree takes 0.24 to 0.28 ns and the slowest output, D[5], a
dfrtp_1 into 25 fF, takes 0.97 ns from clock to Q. Against CKD1 the margin is
1.96 times at tt, 1.49 at ss_cold, 2.27 at ff_hot, 1.34 at sf_hot and 1.30
at fs_hot, where the contract asks for 1.25.

The routed clock-to-output is under the locked ``ctrl_delay`` at ss_cold
(by 0.04 ns) but above it at tt (0.06 ns), ff_hot (0.05 ns), sf_hot and
fs_hot (0.26 ns), so the benches there apply a delay that is too short.
Note that sf_hot and fs_hot follow the slow Liberty (ss at 100 C), which is
slower than either skewed process at 70 C.

The setup slack at the slow corner is 0.052 ns, on the outputs. The rest of
the slow output path is the flop itself. A dfrtp_4 is slower than a dfrtp_1
into these loads, and a dfxtp would drop the asynchronous reset that AWAKE
and ROWSEL need.
