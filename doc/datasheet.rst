islandretentionram datasheet
============================

islandretentionram is a 256-bit synchronous SRAM macro (32 words of 8 bits)
in SKY130 that keeps its data through the sleep state of a low-power SoC. Each
of its 16 rows sits either on VDD or on a retention rail VRET, which an
on-macro generator derives from a 1.2 V reference. A row that is not in use
stays on VRET, where its leakage power is a small share of that at VDD. A
request to such a row costs one stall cycle while the row's rail rises.

This is a first cut. Every figure below comes from a schematic simulation
(estimated wire loads, no extracted layout) and names the run that made it.
Rows that have not been met or not yet run at every corner are listed in
``signoff/pending``.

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
     - V_L = 0.45 V
     - divider tap at 0.375 of VREF; a first choice, to be replaced by the
       level sweep of the hold SNM over all corners
   * - 1
     - V_H = V_L + 100 mV
     - divider tap, margin against aging

Characteristics
---------------

FIGURES_TABLE
