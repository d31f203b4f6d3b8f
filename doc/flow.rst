Controller flow
===============

The drowsy controller (``rtl/drowsy_ctrl.sv``, about 60 flops) is placed and
routed with the stock OpenROAD flow (ORFS) for sky130hd. Synthesis, floorplan,
placement, clock tree, global and detailed route and the final report are the
flow's own scripts. The project adds a configuration, one SDC, two short Tcl
hooks and a final timing script, all in ``flow/``. The routed clock-to-output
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
     - timing repair after the clock tree, with the SDC read again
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
     - input delay 7.5 ns max, 0.5 ns min, driven by a buf_2
     - The SoC settles them 2.5 ns before CLK rises. It launches them from its
       own flops on the same edge, so they hold for 0.5 ns after it. A min
       of 0 ns gave hold buffers on the inputs that the 2.5 ns window cannot
       afford at the slow corner.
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
parasitics), recorded in ``doc/runs/flow_ctrl_delay.txt``. The flow took 3.8
CPU minutes and 3.0 minutes of wall time on 2 cores. The bench
(``signoff sim ... flow --corner tt``) printed the same figures in 3.8 CPU
minutes and 2.9 minutes of wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - worst slack (ns)
     - slow
     - fast
     - typical
   * - setup
     - -0.503
     - 0.236
     - 0.164
   * - setup, from the request inputs
     - -0.503
     - 1.598
     - 1.038
   * - setup, to the outputs
     - -0.323
     - 0.236
     - 0.164
   * - hold
     - 0.389
     - 0.201
     - 0.278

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
     - 0.866
     - 0.702
     - 0.6
     - 1.29
   * - ss_cold
     - slow
     - 1.633
     - 1.278
     - 1.3
     - 1.87
   * - ff_hot
     - fast
     - 0.584
     - 0.473
     - 0.4
     - 1.02
   * - sf_hot
     - slow
     - 1.633
     - 1.278
     - 1.0
     - 1.69
   * - fs_hot
     - slow
     - 1.633
     - 1.278
     - 1.0
     - 1.64

The routed clock-to-output exceeds the locked ``ctrl_delay`` at every corner,
by 0.27 ns at tt, 0.33 ns at ss_cold, 0.18 ns at ff_hot and 0.63 ns at sf_hot
and fs_hot. The slowest outputs are AWAKE, whose flops also feed the row
lookup. At the slow Liberty the clock tree takes 0.56 to 0.62 ns (two
clkbuf_16 levels), and a dfrtp_2 with five loads takes 0.99 ns from clock to Q.

Against CKD1 the margin is 1.49 times at tt and 1.75 times at ff_hot, but 1.15
times at ss_cold, 1.03 times at sf_hot and 1.00 times at fs_hot, where the
contract asks for 1.25. Note that sf_hot and fs_hot follow the slow Liberty
(ss at 100 C), which is slower than either skewed process at 70 C.

At the slow corner a flop that takes a request and drives a pin must fit its
input path, its clock-to-Q and its setup into the 2.5 ns window plus the
1.31 ns budget, 3.81 ns in all, whatever the clock tree's latency. The routed
layout needs 3.29 ns from ADDR to a D pin, 0.99 ns of clock-to-Q and 0.28 ns
of setup, 4.56 ns in all. The slow-corner setup row therefore cannot be met by
the flow's settings alone. It needs a longer setup window at the pins, a
longer CKD1 hold in the array, or a shorter row lookup in the controller.

The output flops are the kit's dfrtp, because the controller resets them
asynchronously. At the slow Liberty a dfrtp_2 takes 0.88 ns from clock to a
falling Q into 15 fF (0.92 ns with the derate), so even a one-level clock tree
of about 0.4 ns would leave no output under 1.31 ns. A dfxtp_4 takes 0.68 ns
into the same load.

A trial run of the flow with a copy of the SDC that settles the requests
3.0 ns before CLK (max input delay 7.0 ns, not kept) left -0.026 ns of input
slack and -0.338 ns of output slack at the slow corner. With the routed
clock-to-output of 1.633 ns, CKD1 would have to hold until 2.04 ns at the slow
Liberty corners to keep the 1.25 ratio.
