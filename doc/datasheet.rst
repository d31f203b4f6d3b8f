islandretentionram datasheet
============================

islandretentionram is a 256-bit synchronous SRAM macro (32 words of 8 bits)
in SKY130 that keeps its data through the sleep state of a low-power SoC. Each
of its 16 rows sits either on VDD or on a retention rail VRET, which an
on-macro generator derives from a 1.2 V reference. A row that is not in use
stays on VRET, where its leakage power is a small share of that at VDD. A
request to such a row costs one stall cycle while the row's rail rises.

This is a first cut of the datasheet. Rows that are not met, or not yet
built, stand in ``signoff/pending``. The drawn column slice is shown below.
It passes its DRC, LVS and systematic-offset checks, and the macro benches
simulate its extraction.

.. image:: column_slice.png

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
     - 1.2 V reference, about 70 nA at tt (divider and bias)
   * - CLK
     - input
     - 100 MHz clock; may stop low while the macro sleeps
   * - RST_N
     - input
     - asynchronous reset, active low: every row on VRET, no request held
   * - CE, WE, ADDR[4:0], DIN[7:0]
     - input
     - request, sampled at the rising edge of CLK; ADDR[4:1] is the row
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

Operation
---------

A request is performed at a rising edge of CLK only if its row was on VDD
through the whole previous cycle. Otherwise STALL is 1 for that cycle, the
macro raises the row, holds the request and performs it at the next rising
edge. You must not issue a new request at that edge.

With DROWSY_EN at 1, only the row of the last access stays on VDD, and a
request to another row stalls once. With DROWSY_EN at 0, every row is raised
whenever any row is on VRET (after reset, after SLEEP, and when DROWSY_EN
falls), with one stall cycle, and no request stalls after that. A request at
the edge where DROWSY_EN rises, to a row on VDD, is performed and its row is
the one kept on VDD.

SLEEP drops every row to VRET at the first rising edge with no held request.
A request made while SLEEP is 1 is dropped and answered with STALL. Give at
least two rising edges of CLK with SLEEP at 1 before you stop the clock,
because one of them can be taken by a held request.

After power-up, keep every request back until the generator has settled (see
the start-up time below). Bitlines stay precharged to VDD in sleep.

Retention levels
----------------

.. list-table::
   :header-rows: 1

   * - LEVEL
     - level
     - how it is set
   * - 0
     - V_L = 0.50 V
     - divider tap at 50/120 of VREF. ``make level-sweep`` found 0.49 V the
       lowest tap at which 40 mismatched cells hold 60 mV at every corner
       (schematic, ``doc/runs/level_sweep.txt``), and 10 mV is added for
       the rail error
   * - 1
     - V_H = V_L + 100 mV
     - divider tap, margin against aging

Characteristics
---------------

Every figure below comes from the clean-clone CI run of commit b37818d on
2026-12-25 (``.ci/run``: ``signoff run signoff/islandretentionram.toml``).
The macro benches use the extracted column slice with the schematic array,
timing and generator. Where the row holds several corners, the worst is
given with its corner.

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - value
     - specification
   * - bit errors, write and read with a drowsy wake
     - tt, ss_cold, ff_hot, sf_hot, fs_hot
     - 0
     - 0
   * - bit errors after 40 us asleep at each level
     - all five corners
     - 0
     - 0
   * - rail distance from its level at the end of a sleep
     - worst, sf_hot
     - 4.13 mV
     - at most 20 mV
   * - wake: request to valid data for a row on VRET
     - all five corners, 12.31 to 14.46 ns; worst ss_cold
     - 14.46 ns
     - at most 20 ns
   * - read access, clock to valid output
     - ss_cold (1.62 V, 0 °C)
     - 4.49 ns, SAE at a 171 mV bitline split
     - at most 5 ns
   * - sense-amplifier offset, sigma
     - tt, 30 fixed-seed mismatch samples
     - 5.80 mV
     - at most 10 mV
   * - sense-amplifier systematic offset
     - worst, ff_hot (0.97 mV at ss_cold)
     - 1.51 mV
     - at most 2 mV
   * - hold SNM of a sleeping cell at V_L = 0.50 V
     - 40 mismatched cells a corner, worst fs_hot (schematic cell)
     - 82.1 mV
     - at least 60 mV
   * - hold SNM at V_H with every pfet |Vth| raised 30 mV, less the
       unshifted figure at V_L
     - worst, sf_hot
     - 34.4 mV
     - at least 0 mV (stretch)
   * - array leakage at V_L as a share of that at 1.8 V, rails only
     - ff_hot, 1.8 V
     - 0.072 % (0.61 % with the bitline current in both states)
     - at most 30 %
   * - bitline leakage at V_L
     - ff_hot, 1.8 V
     - 4.15 nW
     - reported
   * - standby current, all rows on V_L, clock stopped
     - tt, 27 °C
     - 350.8 nA (VREF 69.9 nA of it)
     - at most 600 nA
   * - VRET at standby
     - tt
     - 495.0 mV
     -
   * - generator main loop phase margin, 0 to 16 drowsy rows, both levels
     - worst, ss_cold
     - 69.5 degrees
     - at least 60 degrees
   * - overshoot discharger loop margin, 0.5 to 6 uA pushed
     - worst, ff_hot
     - 74.0 degrees
     - at least 60 degrees
   * - generator start-up to within 20 mV of its level
     - worst, ss_cold
     - 140.7 us
     - at most 200 us
   * - VRET range while running and sleeping
     - function and retention benches, all corners
     - 488.9 to 664.0 mV
     -
   * - column slice area
     - drawn slice, bounding box
     - 2277.3 um2 (107.32 x 21.22 um)
     - reported

Rail dumps, the generator under mismatch and the crossings of the supply,
temperature and passive ranges were run outside CI and are recorded in
``doc/runs/``. The 16-row burst rises 65.7 to 98.6 mV above the level at
ss_cold, ff_hot, sf_hot and fs_hot (22.5 mV at tt) against the plan's 60 mV,
and the standby current exceeds 600 nA at 70 °C (675 nA at tt), where the
specification gives no limit.

Open items, with their reasons and figures, stand in ``signoff/pending``.
