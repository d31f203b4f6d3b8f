islandretentionram datasheet
============================

islandretentionram is a 256-bit synchronous SRAM macro (32 words of 8 bits)
in SKY130 that keeps its data through the sleep state of a low-power SoC. Each
of its 16 rows sits either on VDD or on a retention rail VRET, which an
on-macro generator derives from a 1.2 V reference. A row that is not in use
stays on VRET, where its leakage power is a small share of that at VDD. A
request to such a row costs one stall cycle while the row's rail rises.

This is a first cut. The figures below come from schematic simulations of an
earlier build unless a row says otherwise; the README's results table gives
this build's figures from its CI run, and the low level is now 0.50 V. Rows
that have not been met or not yet run at every corner are listed in
``signoff/pending``. The drawn column slice is shown below; it passes its DRC,
LVS and systematic-offset checks, but the macro benches still use the
schematic slice.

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

Every figure below comes from the clean-clone CI run of commit 67b0d95 on 2026-12-24
(``.ci/run``: ``signoff run signoff/islandretentionram.toml``) on the
schematic, with estimated wire loads and no extracted layout, unless its row
names another run. Where the row holds several corners, the worst is given
with its corner.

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
     - 4.33 mV
     - at most 20 mV
   * - wake: request to valid data for a row on VRET
     - all five corners, 11.54 to 13.19 ns; worst ss_cold
     - 13.19 ns
     - at most 20 ns
   * - read access, clock to valid output
     - ss_cold (1.62 V, 0 °C), schematic column slice
     - 3.18 ns
     - at most 5 ns on the extracted periphery (not drawn yet)
   * - read access at typical
     - tt, ``signoff sim ... access --corner tt``
     - 2.05 ns
     -
   * - sense-amplifier offset, sigma
     - tt, 30 fixed-seed mismatch samples
     - 4.46 mV
     - at most 10 mV
   * - sense-amplifier systematic offset
     - worst, ss_cold, schematic column slice
     - 0.088 mV
     - at most 2 mV on the extracted slice (not drawn yet)
   * - hold SNM of a sleeping cell at V_L
     - 40 mismatched cells a corner
     - 139.8 mV at tt; 130.6 mV at ff_hot; 69.2 mV at sf_hot; 58.8 mV at
       fs_hot; 44.9 mV at ss_cold
     - at least 60 mV: **not met** at ss_cold and fs_hot (4 of 200 cells);
       V_L is a first guess until the level sweep
   * - hold SNM at V_H with every cell pull-up |Vth| raised 30 mV, less the
       unshifted figure at V_L
     - worst, sf_hot
     - 35.4 mV
     - at least 0 mV (stretch)
   * - array leakage at V_L as a share of that at 1.8 V
     - ff_hot, 1.8 V; bitline current counted in both states
     - 0.59 % (4.55 nW against 772 nW)
     - at most 30 %
   * - bitline leakage at V_L
     - ff_hot, 1.8 V
     - 4.26 nW
     - reported
   * - standby current, all rows on V_L, clock stopped
     - tt, 27 °C
     - 314.3 nA (VREF 69.9 nA of it)
     - at most 600 nA
   * - VRET at standby
     - tt
     - 446.5 mV
     -
   * - generator main loop phase margin, 0 to 16 drowsy rows
     - worst, fs_hot (73.4 degrees at tt)
     - 70.5 degrees
     - at least 60 degrees
   * - overshoot discharger loop margin, engaged by 4 uA
     - ss_cold; fs_hot; tt
     - 6.2; 9.0; 74.8 degrees
     - none in the specification; **open**, too little margin at the slow
       and skewed corners
   * - generator start-up to within 20 mV of its level
     - worst, ss_cold (71.9 us at tt)
     - 99.3 us
     - at most 200 us
   * - VRET range while running and sleeping
     - function and retention benches, all corners
     - 443.0 to 615.2 mV
     -
   * - VRET under row dumps
     - ``make dumps`` at tt (``doc/runs/dumps_tt.txt``)
     - within 10.4 mV below and 120.1 mV above the level for single drops,
       bursts and mode changes, back within 20 mV in 0.57 us at most; 62.4 mV
       above the level under 50 us of row changes every 20 ns
     - the plan's budgets (level - 20 mV, back within 5 us, at most 60 mV
       above in a burst): the last is **missed** by 2.4 mV

Open items, with their reasons and figures, stand in ``signoff/pending``.
