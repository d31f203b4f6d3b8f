islandretentionram datasheet
============================

islandretentionram is a 256-bit synchronous SRAM macro (32 words of 8 bits)
in SKY130 that keeps its data through the sleep state of a low-power SoC. Each
of its 16 rows sits either on VDD or on a retention rail VRET, which an
on-macro generator derives from a 1.2 V reference. A row that is not in use
stays on VRET, where it leaks a small share of what it leaks at VDD. A request
to such a row costs you one stall cycle while the macro raises the row's rail.

Every figure in this guide names the run that made it and its view:
*extracted* means the macro with the drawn column slice extracted (C only) and
the schematic array, timing and generator; *schematic* means every block from
its hand-written netlist; *model* means the real-number model
(``model/islandretentionram.sv``) with parameters from block runs at that
corner. The CI figures come from ``.ci/run`` (``signoff run
signoff/islandretentionram.toml``) on the commit named in the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, 0 °C to 70 °C
   * - VREF
     - analog input
     - 1.2 V reference for the retention rail's divider and bias, about 70 nA
       at tt
   * - CLK
     - input
     - clock, up to 100 MHz, high for at least 3.5 ns; may stop low while the
       macro sleeps
   * - RST_N
     - input
     - reset, active low, asserted asynchronously and released through two
       flops
   * - CE, WE, ADDR[4:0], DIN[7:0]
     - input
     - request, sampled at the rising edge of CLK; ADDR[4:1] selects the
       row, ADDR[0] the word in the row
   * - DOUT[7:0]
     - output
     - read data, held until the next read
   * - STALL
     - output
     - 1 in a cycle whose request was not performed
   * - SLEEP
     - input
     - 1 drops every row to VRET
   * - LEVEL
     - input
     - 0 selects the low retention level V_L, 1 the high level V_H
   * - DROWSY_EN
     - input
     - 1 keeps only the row of the last access on VDD; 0 keeps every row on
       VDD
   * - RET_EN
     - input
     - 1 runs the retention rail generator, so idle rows may sit on VRET; 0
       powers the generator down and keeps every row on VDD

Using the macro
---------------

Requests
~~~~~~~~

You present CE, WE, ADDR and DIN before a rising edge of CLK. The macro
performs the request at that edge if its row has been on VDD through the whole
previous cycle. A read's data appears on DOUT within the access time and stays
there until the next read. Writes leave DOUT unchanged.

If the row was on VRET, STALL is 1 for that cycle. The macro raises the row,
holds the request and performs it at the next rising edge. At that edge you
either hold CE at 0 or repeat the same request, because the macro ignores the
pins while it holds one. A held read's data is on DOUT within the access time
after that second edge.

Drowsy and active mode
~~~~~~~~~~~~~~~~~~~~~~

With DROWSY_EN at 1, only the row of the last access stays on VDD. A request
to another row stalls once: at the stall edge the macro raises the new row and
drops the old one. With DROWSY_EN at 0, the macro raises every row whenever
any row is on VRET (after reset, after SLEEP and when DROWSY_EN falls), with
one stall cycle, and no request stalls after that. When DROWSY_EN rises, every
row but that of the last access drops at that edge. Until the first access
after reset, row 0 counts as the last one.

Sleep
~~~~~

SLEEP at 1 drops every row to VRET at the first rising edge that has no held
request. A held request completes first. A request made while SLEEP is 1 is
dropped and answered with STALL, and no row wakes while SLEEP is 1. Give at
least two rising edges with SLEEP at 1 before you stop the clock, because the
first of them can be taken by a held request. The clock may then stay low for
as long as you like. To wake, raise the clock again with SLEEP at 0.

At that same sleep edge the macro switches off the supply of its access
periphery (the timing block, sense amplifiers, write drivers and wordline
drivers), and a pull-down holds that rail at 0 V through sleep. Isolation
clamps keep the wordlines off, the bitlines precharged to VDD and the output
latches closed, so DOUT holds the last read's data through sleep. The output
latches, DOUT drivers, precharge, row switches and controller stay on VDD.

The first request after SLEEP falls stalls once, whatever the mode, because
the periphery is switched on at that edge. Every later request to a row on VRET
stalls once as well. The periphery is within 5 % of VDD 2.19 ns after the
controller switches it on at ss_cold (``benches/dev/vddp_wake.sp``,
extracted slices), well inside the stall cycle.

Retention off
~~~~~~~~~~~~~

With RET_EN at 0 every row stays on VDD, asleep or awake, and SLEEP and
DROWSY_EN drop no row. Once every row has been on VDD for a whole cycle, the
controller powers the generator down: its bias, amplifiers, follower and
discharger, and the divider's current from VREF. SLEEP still switches the
periphery off. Use this mode where the array's leakage at VDD is below the
generator's own current, which is the case at low temperature (see the sleep
power table below).

When RET_EN rises, the generator starts, and every row stays on VDD for
20,000 rising edges of CLK (the controller's START_EDGES). The slowest
start-up of the generator from power-down with VDD already up is 118.2 us at
ss_cold (``doc/runs/startup_gen_on.txt``, schematic), or 11,815 edges at
100 MHz. A clock that stops during the count keeps the rows on VDD, which is
safe, and the count goes on when it restarts. RET_EN can change at any edge,
asleep or awake.

Retention level
~~~~~~~~~~~~~~~

LEVEL selects the retention level at any time, asleep or awake. V_L saves the
most leakage. V_H keeps 100 mV more hold margin, for a part whose pfets have
aged. After LEVEL falls while the macro sleeps, VRET is back within 20 mV of
V_L after 4.6 us at tt and 6.9 us at ss_cold (``make dumps``, schematic,
``doc/runs/dumps_*.txt``).

Reset and power-up
~~~~~~~~~~~~~~~~~~

RST_N at 0 puts every row on VDD, powers the generator down, restarts the
start-up count, drops any held request and clears STALL.
Hold CE at 0 while RST_N is low and at the first two rising edges after it
rises, because the controller leaves reset through a two-flop synchroniser and
performs nothing at those edges. A request there would be lost with STALL at 0.
An access whose cycle RST_N cuts short has an undefined result. DOUT is
undefined from power-up until the first read, and reset does not change it.

After power-up and after each reset, requests are served on VDD rows at once.
No row drops to VRET until the start-up count has run, which at 100 MHz
(200 us) covers the generator's start-up from the supply ramp, at most
140.7 us (start-up bench, ss_cold, schematic).

Timing
------

The clock runs at up to 100 MHz. The sense amplifier is enabled only while
CLK is high, so CLK must stay high for at least 3.5 ns. ``make clk-high`` read
0x00 and 0xFF on every bit at ss_cold with a high phase of 5.0, 4.0 and 3.5 ns
(4.485, 4.481 and 4.464 ns access) and failed 16 bits at 3.0 ns
(``doc/runs/clk_high.txt``, extracted).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
     - limit
   * - read access, CLK to DOUT
     - 2.98 ns
     - 4.7 ns
     - 2.27 ns
     - 3.76 ns
     - 3.72 ns
     - 5 ns
   * - wake read, request edge to DOUT
     - 13.0 ns
     - 14.5 ns
     - 12.3 ns
     - 13.8 ns
     - 13.8 ns
     - 20 ns

Read access comes from the access bench on the extracted slice. The ss_cold
figure is from ``signoff sim signoff/islandretentionram.toml access --corner
ss_cold`` on this build, whose bench also reads each word right after a write
of the other word to the same column. The other corners are from the same
command on the build before the reset synchroniser, the 4.0 ns input setup,
the gated periphery and the NOR output driver, and were not run again.
The column slice is extracted with the metal at its nominal thickness and
spacing, capacitance only.
The wake read is the worst woken row of the retention bench (CI run,
extracted). The benches present the inputs 4.0 ns before the rising edge of
CLK through 200 Ω, and load each output with a kit buffer and 10 fF.

.. list-table:: Interface timing at the pins
   :header-rows: 1

   * - parameter
     - value
     - from
   * - setup time of CE, WE, ADDR, DIN, SLEEP, DROWSY_EN and RET_EN before CLK rises
     - 4.0 ns
     - controller flow, slow Liberty, 5 % derate: 0.429 ns of slack left
       (``make flow``, ``doc/runs/flow_ctrl_delay.txt``)
   * - hold time after CLK rises
     - 0.5 ns
     - controller flow, both corners
   * - CLK high time
     - at least 3.5 ns
     - ``make clk-high`` at ss_cold, extracted
   * - CLK pin load
     - 137.8 fF (slow Liberty) to 141.7 fF (fast)
     - six clock buffers and 19 output flops of the routed controller, and
       their wire
   * - RST_N release
     - CE at 0 for two rising edges
     - two-flop synchroniser

The controller is placed and routed with the kit's OpenROAD flow
(``make flow``, see the controller flow guide ``doc/flow.rst``). Its outputs
settle at most 1.262 ns after CLK at the slow Liberty, 0.669 ns at typical and
0.459 ns at the fast one (``doc/runs/flow_ctrl_delay.txt``, routed with
extracted parasitics). The array's wordline delay waits for them with at least
1.30 times that margin at every corner. With those routed delays at the
controller's outputs the function bench reads 0 bit errors at every corner
(``make routed-delay``, ``doc/runs/routed_delay.txt``, extracted).

Retention levels
----------------

.. list-table::
   :header-rows: 1

   * - LEVEL
     - level
     - how it is set
   * - 0
     - V_L = 0.50 V
     - divider tap at 50/120 of VREF
   * - 1
     - V_H = 0.60 V
     - divider tap at 60/120 of VREF

V_L is the lowest tap at which 40 mismatched cells keep 60 mV of hold SNM at
every corner, plus 10 mV for the rail's error. ``make level-sweep``
(``doc/runs/level_sweep.txt``, schematic) gave this least hold SNM over 40
cells against the low level:

.. list-table::
   :header-rows: 1

   * - level
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
     - least
   * - 450 mV
     - 139.8
     - 44.9
     - 130.6
     - 69.2
     - 58.8
     - 44.9 mV
   * - 470 mV
     - 149.8
     - 55.9
     - 139.7
     - 79.9
     - 68.2
     - 55.9 mV
   * - 490 mV
     - 159.7
     - 83.0
     - 148.8
     - 89.3
     - 77.6
     - 77.6 mV
   * - 500 mV
     - 164.6
     - 84.2
     - 153.4
     - 94.1
     - 82.3
     - 82.3 mV
   * - 510 mV
     - 169.4
     - 100.4
     - 158.0
     - 98.7
     - 87.2
     - 87.2 mV

.. image:: level_sweep.png

On the generated V_L the hold SNM row gave 82.1 mV least at fs_hot (CI run,
40 cells a corner, schematic). With every pfet's threshold raised by 30 mV,
the SNM at V_H is still 34.4 mV above the unshifted figure at V_L (aging row,
sf_hot). The model marks a row whose rail falls below V_min as lost. V_min is
0.261 V at tt and 0.083 V at ff_hot (model bench), taken where the part of a
nominal cell's hold SNM that its rail provides extrapolates to zero, because
at tt the cell keeps 73.7 mV even on a 0 V rail through junction and bitline
leakage.

Leakage
-------

Array leakage power counts every current into the row rails times the voltage
of the rail that supplies it, headers included. The bitlines stay precharged
to VDD in sleep, and the current that they carry into the cells is given
beside the rails. A sleeping cell that holds a 1 takes that current through
its access device and returns it into VRET, so the rails' figure can be
negative.

.. list-table::
   :header-rows: 1

   * - state, 1.8 V
     - tt 0 °C
     - tt 27 °C
     - tt 70 °C
     - ff_hot (70 °C)
   * - all rows on VDD, rails
     - 2.36 nW
     - 7.96 nW
     - 103.4 nW
     - 768.0 nW
   * - all rows on V_L, rails
     - -0.32 nW
     - -0.32 nW
     - -0.24 nW
     - 0.55 nW
   * - all rows on V_H, rails
     - -0.29 nW
     - -0.31 nW
     - -0.15 nW
     -
   * - bitlines, rows on V_L
     - 1.66 nW
     - 1.68 nW
     - 1.97 nW
     - 4.15 nW
   * - drowsy share, rails only
     - -13.4 %
     - -4.0 %
     - -0.23 %
     - 0.072 %
   * - drowsy share with the bitlines in both states
     - 33.4 %
     - 14.1 %
     - 1.64 %
     - 0.61 %

The ff_hot column is the leakage bench of the CI run (the specification's row,
at most 30 %). The tt columns come from ``make leakage-temp``
(``doc/runs/leakage_temp.txt``, extracted). At tt the bitlines dominate the
drowsy array, while the rails dominate at VDD, so the share with the bitlines
is far larger there than at ff_hot. The follower draws about 212 nW from VDD
at tt to hold VRET, which the standby current below includes.

The model's leakage tables at tt (one row at eight temperatures, scaled to
the array) lie beside the transistor runs (``make leakage-plot``, model
against extracted):

.. image:: leakage_temp.png

Sleep current and power
-----------------------

Asleep with the clock stopped, the macro draws from VDD and VREF. The standby
bench feeds each block from its own source and prints the current by block.
The figures below come from ``signoff sim signoff/islandretentionram.toml
standby --corner tt,ff_hot`` (extracted column slices, schematic array,
periphery and generator), with every row on V_L and RET_EN at 1. The
specification's limit is 600 nA at tt and 27 °C.

.. list-table:: Sleep current by block, RET_EN = 1 (nA)
   :header-rows: 1

   * - block
     - tt, 1.8 V, 27 °C
     - ff_hot, 1.98 V, 70 °C
   * - generator, from VDD
     - 252.7
     - 493.8
   * - divider and bias, from VREF
     - 69.9
     - 83.1
   * - rail switches and their drive, array rails
     - 1.71
     - 2.96
   * - column slices on VDD (precharge, output latch, DOUT driver)
     - 1.52
     - 3.43
   * - column slices on VDDP (sense amplifier, write driver)
     - -1.14
     - -1.28
   * - timing block on VDDP
     - -0.11
     - 1.43
   * - wordline drivers on VDDP
     - -0.01
     - -0.02
   * - periphery header, off
     - 0.03
     - 0.09
   * - controller's output buffers
     - 0.40
     - 3.01
   * - whole macro
     - 326.3
     - 586.4

These figures are for a part without mismatch. Under mismatch the discharger
of some parts stays on at rest, which is still open: one of 30 samples at tt
drew 2.47 mA in ``make gen-mismatch`` (``doc/runs/gen_mismatch.txt``,
schematic generator alone), and 3.3 uA with its deck rerun alone (listed under
discharger_design in ``signoff/pending``).

A negative figure is current that a block returns into its source, through
junctions to a rail held by another block. The gated periphery rail VDDP sits
at 1 uV at tt and 0.06 uV at ff_hot, and DOUT stays within 0.02 uV of its rail
through sleep. The benches run the controller as a logic model with the kit's
buffers at its outputs, so the controller's own cells are not in these
figures. The routed controller on the kit's transistors, held in its sleep
state, draws 1.64 nA at tt and 25.0 nA at ff_hot (``make
ctrl-leakage-spice``, ``doc/runs/ctrl_leakage_spice.txt``, routed netlist of
kit cells). With that figure in place of the buffers the whole macro asleep
draws about 328 nA at tt and 608 nA at ff_hot. The kit's Liberty gives
1.12 nA at tt_025C_1v80 but 2,899.8 nA at
ff_100C_1v95 (``make ctrl-leakage``), where the same transistor run gives
153.8 nA. The fast Liberty overstates the leakage of the kit's own cell
netlists by about 19 times, so use the transistor figure.

Choosing the mode
~~~~~~~~~~~~~~~~~

With RET_EN at 0 the generator is powered down and every row leaks at VDD.
The net sleep power of both modes, VDD times its current plus VREF times its
current, is given below at every corner and at 0, 27 and 70 °C (``make
sleep-power``, ``doc/runs/sleep_power.txt``, extracted column slices,
schematic array, periphery and generator). The controller's cells add 3 nW
at tt and 50 nW at ff (1.98 V, 70 °C) in either mode, which the table does
not include.

.. list-table:: Net sleep power (nW)
   :header-rows: 1

   * - corner
     - RET_EN = 1, 0 °C
     - RET_EN = 0, 0 °C
     - RET_EN = 1, 27 °C
     - RET_EN = 0, 27 °C
     - RET_EN = 1, 70 °C
     - RET_EN = 0, 70 °C
   * - tt, 1.8 V
     - 488.5
     - 8.5
     - 545.4
     - 13.4
     - 676.4
     - 109.4
   * - ss, 1.62 V
     - 361.4
     - 6.0
     - 393.8
     - 5.7
     - 466.2
     - 13.6
   * - ff, 1.98 V
     - 702.7
     - 27.4
     - 811.8
     - 117.5
     - 1,096.3
     - 1,018.8
   * - sf, 1.62 V
     - 534.4
     - 6.1
     - 627.8
     - 6.8
     - 823.9
     - 18.5
   * - fs, 1.62 V
     - 390.3
     - 29.9
     - 422.8
     - 139.9
     - 512.5
     - 1,076.0

Retention off costs less at every corner and temperature run, except fs at
70 °C. At fs the modes cross near 41 °C, and at ff the two come within 8 %
at 70 °C. The generator of a part without mismatch draws 175 to 494 nA
wherever it runs. With RET_EN at 0 the whole macro draws 4 to 87 nA up to
27 °C and 8 to 664 nA at 70 °C, most of it the array's leakage at VDD. You
should therefore sleep with RET_EN at 0, and set it to 1 only when the die is
known to be above about 40 °C on fast-nfet silicon. The rows then stay on VDD,
and a wake from sleep costs one stall cycle as in the other mode.

Energy
------

The model gives the macro's energy against the access ratio (``make energy``,
``doc/runs/energy.txt``, model). Requests come in bursts of eight. In drowsy
mode the macro sleeps between bursts on VRET, in the awake run every row
stays on VDD without sleep, and with RET_EN = 0 the macro sleeps between
bursts with every row on VDD and the generator off. The periphery's leakage
is part of all three. Its switching energy is not.

.. image:: energy.png

.. list-table:: Energy per access (pJ)
   :header-rows: 1

   * - accesses a cycle
     - tt, drowsy
     - tt, awake
     - tt, RET_EN = 0
     - ff_hot, drowsy
     - ff_hot, awake
     - ff_hot, RET_EN = 0
   * - 0.001
     - 6.25
     - 6.50
     - 0.75
     - 12.08
     - 72.86
     - 11.00
   * - 0.01
     - 1.38
     - 1.23
     - 0.65
     - 2.25
     - 8.02
     - 1.88
   * - 0.1
     - 0.89
     - 0.71
     - 0.65
     - 1.28
     - 1.54
     - 0.98
   * - 1 (0.52 achieved in drowsy mode)
     - 0.84
     - 0.66
     - 0.65
     - 1.17
     - 0.89
     - 0.88

At tt the generator's 540 nW dominates, so RET_EN = 0 costs the least at every
ratio, and drowsy mode costs more than every row awake above about 0.003
accesses a cycle. At ff_hot the awake periphery leaks 5.1 uW, so both sleeping
modes save most of the energy at low ratios, and RET_EN = 0 still costs less
than drowsy mode. At full rate a drowsy macro performs only about half of the
requests, because a request to another row stalls a cycle.

Under heavy traffic the rail sits above its level. ``make traffic`` runs 200
cycles of random requests in drowsy mode, with a row change at almost every
request (95 wakes), on the whole macro and on the model with the same pins
(``doc/runs/traffic_tt.txt`` and ``traffic_ff_hot.txt``, schematic against
model).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, transistors
     - tt, model
     - ff_hot, transistors
     - ff_hot, model
   * - bit errors
     - 0
     -
     - 0
     -
   * - VRET mean above its level
     - 53.2 mV
     - 45.3 mV
     - 39.0 mV
     - 35.5 mV
   * - VRET peak
     - 592.6 mV
     - 547.5 mV
     - 574.7 mV
     - 538.5 mV
   * - header power from VDD
     - 9.24 uW
     - 9.35 uW
     - 11.99 uW
     - 13.14 uW
   * - whole macro from VDD
     - 211.5 uW
     -
     - 278.6 uW
     -

The model follows the rail's mean and the header power, but its peak is 36 to
45 mV low, because it has no engagement delay for the discharger.

Layout
------

.. image:: column_slice.png

The column slice (two columns: precharge and equalize, the 2:1 mux, a
StrongARM sense amplifier with a common-centroid input pair, and the write
driver) is drawn by ``layout/column_slice.py``. It measures 126.12 × 23.56 um,
2971.4 um², and passes the kit's KLayout DRC, Magic's full DRC and Netgen LVS
(``signoff run signoff/column_slice.toml``). The array, row periphery, timing
and generator are not drawn.

Characteristics
---------------

Every figure below comes from the clean-clone CI run (``.ci/run``,
``signoff run signoff/islandretentionram.toml``). The macro benches use the
extracted column slice with the schematic array, timing and generator, the
logic and flow rows the RTL and the routed controller. Where the row holds
several corners, the worst is given with its corner.

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - value
     - specification
   * - bit errors, write and read with a drowsy wake
     - tt, ss_cold, ff_hot, sf_hot, fs_hot
     - 0 at every corner
     - 0
   * - bit errors after 40 us asleep at each level
     - all five corners
     - 0 at every corner
     - 0
   * - rail distance from its level at the end of a sleep
     - worst corner
     - 4.07 mV (sf_hot; 3.16 to 4.07 mV)
     - at most 20 mV
   * - wake: request to valid data for a row on VRET
     - worst corner
     - 14.60 ns (ss_cold; 12.43 to 14.60 ns)
     - at most 20 ns
   * - read access, clock to valid output
     - ss_cold (1.62 V, 0 °C)
     - 4.7 ns, SAE at a 138 mV split
     - at most 5 ns
   * - sense-amplifier offset, sigma
     - tt, 30 fixed-seed mismatch samples
     - 4.98 mV
     - at most 10 mV
   * - sense-amplifier systematic offset
     - worst corner, extracted slice
     - 1.71 mV (ff_hot; 1.01 mV at ss_cold)
     - at most 2 mV
   * - hold SNM of a sleeping cell at V_L
     - 40 mismatched cells a corner, worst corner
     - 82.0 mV (fs_hot, schematic cell)
     - at least 60 mV
   * - hold SNM at V_H aged, less the unshifted SNM at V_L
     - worst corner
     - 35.0 mV (sf_hot)
     - at least 0 mV (stretch)
   * - array leakage at V_L as a share of that at 1.8 V
     - ff_hot, 1.8 V
     - 0.104 % (767.9 nW at VDD, 0.80 nW at V_L; 0.64 % with the bitlines)
     - at most 30 %
   * - bitline leakage at V_L
     - ff_hot, 1.8 V
     - 4.15 nW
     - reported
   * - standby current
     - tt, 27 °C, no mismatch
     - 326.3 nA, 69.9 nA of it from VREF, VRET at 495.2 mV
     - at most 600 nA
   * - VRET range while running and sleeping
     - function and retention benches, every corner
     - 487.0 to 741.1 mV, except a fall to 102.8 mV for about 0.4 us at
       fs_hot in the retention bench's read-back, which is still open
     -
   * - generator main loop phase margin
     - 0 to 16 drowsy rows, both levels, worst corner
     - 69.5 degrees (ss_cold)
     - at least 60 degrees
   * - discharger loop phase margin
     - 0.5 to 6 uA pushed, worst corner
     - 74.0 degrees (ff_hot)
     - at least 60 degrees
   * - generator start-up
     - worst corner
     - 140.7 us (ss_cold)
     - at most 200 us
   * - model against transistors, array leakage at V_L
     - tt
     - 0.000 % (1.309 nW both), see below
     - at most 25 %
   * - logic bench, failed checks and unknown outputs after reset
     - Icarus
     - 0 and 0, 17,389 edges
     - 0 and 0
   * - controller slack, 5 % derate
     - slow and fast Liberty
     - setup 0.048 and 0.361 ns, hold 0.407 and 0.188 ns (slow, fast)
     - at least 0 ns
   * - controller route violations
     - final layout
     - 0
     - 0

The model's agreement is judged on the whole drowsy array at V_L, rails and
bitlines together, because the rails alone are a difference of nearly equal
currents at tt (-0.37 nW). The transistor array of that comparison is 16
copies of the row whose runs give the model its tables, at the same VRET, so
the 0.000 % says little. Against the leakage bench's array on the generator
the model reads 1.309 nW where the transistors give 1.357 nW at tt, 3.6 % low
(``doc/model.rst``).

What is still open stands in ``signoff/pending`` with its figures: the
generator's behaviour under mismatch and under row bursts at some corners and
its second cut, the model's VRET peak in traffic, the stock clock tree, the
controller's fast Liberty leakage, the core drawn to pitch and the slice's
matching, and CI's CPU time.
