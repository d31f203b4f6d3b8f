Logic bench
===========

The logic bench runs the macro's real-number model, with the drowsy
controller inside it, in Icarus Verilog. A stimulus that behaves like the SoC
drives the pins, and at every rising edge of CLK the controller is compared
with a reference of the drowsy policy. The reference
(``benches/logic/reference.sv``) was written from the pin table and the policy
text of the plan, not from the RTL. It predicts STALL, the AWAKE set, whether
the request is performed (ROWSEL, RDEN, WREN, COLSEL and D), GEN_ON with its
start-up count, VDDP_EN and ISO, and, from its own copy of the array, the word
that DOUT must show. The array takes no strobe in
this build, because its timing chain starts from a fixed delay after CLK, so
the reference has no strobe to predict.

Running it
----------

You run the bench as signoff does::

   signoff sim signoff/islandretentionram.toml logic --corner tt --out build/sim-logic

``make logic`` runs the same script without signoff and leaves its work in
``build/logic``. ``benches/logic.py`` compiles the testbench, the model and
the controller from source with iverilog, runs each case in its own
simulation and prints the totals. It stops with a non-zero exit when the
compilation or a simulation fails, a case file is missing or cannot be read,
or a summary line is missing. Each case's log stays in the work folder.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - ``failures``
     - failed checks, plus protocol errors of the stimulus
     - logic_bench, at most 0
   * - ``reset_unknowns``
     - unknown output bits counted while RST_N is held low
     - logic_reset, at most 0
   * - ``edges``, ``checks``, ``data_checks``
     - clock edges run, checks made, and DOUT checks against a known word
     -
   * - ``resets``, ``near_edge_resets``, ``sleeps_on_held``, ``single_edge_sleeps``, ``clock_stops``
     - how often the stimulus hit each hazard
     -
   * - ``ret_toggles``, ``gen_starts``, ``vddp_stalls``
     - RET_EN changes, edges where the reference raised GEN_ON, and stalls
       caused by VDDP alone
     -

What is checked
---------------

Just after every edge the bench compares AWAKE, the controller's STALL,
ROWSEL, RDEN, WREN, GEN_ON, VDDP_EN and ISO with the reference, and COLSEL and
D where the reference performs an access. The STALL pin is compared after the model's
``ctrl_delay_ns``. DOUT is compared with the expected word 5 ns after every
edge and again when the next inputs are set, after any clock stop, so a read
must be valid within 5 ns and DOUT must hold until the next read.

These assertions are checked on the controller itself, apart from the
reference:

- ROWSEL[i] is set only if AWAKE[i] was 1 through the whole previous cycle
  (design review, R3 and R4).
- ROWSEL, RDEN and WREN are 0 in a stall cycle and at the edge where SLEEP
  drops the rows, and ROWSEL never selects a row that is dropped at the same
  edge.
- ROWSEL is one-hot exactly when RDEN or WREN is 1, never both.
- At most one row is awake after an edge that saw DROWSY_EN at 1, once the
  generator has settled.
- D changes only at an edge that performs a write.
- AWAKE is all ones after every edge that saw RET_EN at 0, GEN_ON at 0, or
  GEN_ON high at fewer than START_EDGES earlier edges, and whenever GEN_ON is
  0 (design review, R45). The bench counts those edges itself from GEN_ON.
- GEN_ON falls only at an edge before which AWAKE was all ones through the
  whole cycle.
- ROWSEL, RDEN and WREN are 0 unless VDDP_EN was 1 through the whole previous
  cycle, and at the edge where VDDP_EN falls (R49).
- ISO is 1 while VDDP_EN is 0 and until VDDP_EN has been 1 through a whole
  cycle (R50, R51).

At each reset, just before RST_N rises, the bench counts unknown bits of
AWAKE, ROWSEL, COLSEL, RDEN, WREN, D, the controller's STALL, GEN_ON, VDDP_EN
and ISO, of the STALL pin, and of DOUT. DOUT is counted only when it was known before the reset
fell. The controller's reset does not touch the read data, so DOUT is unknown
from power-up until the first read.

Protocol the stimulus keeps
---------------------------

The stimulus keeps the protocol of the datasheet, and the reference flags
every breach as a protocol error, which counts as a failure:

- CE is 0 while RST_N is low and at the first two rising edges after RST_N
  rises (design review, R22). The controller drops a request there with
  STALL at 0.
- At the edge after a stall, CE is 0 or repeats the stalled request. The
  controller performs the held request and ignores the pins.

The reference fixes two points that the policy text leaves open. Until the
first access after reset, row 0 counts as the last-accessed row, so
DROWSY_EN rising before any access keeps row 0 awake if it is. No row wakes
while SLEEP is 1. At the edge where SLEEP completes a held request, the rails
stay as they are in active mode, and drowsy mode keeps only the request's row.

The bench builds the model with a start-up count of 6 edges (START_EDGES),
so that traffic meets the count often. The count holds the edges that found
GEN_ON already high, so rows can first leave VDD at the seventh edge after
the one that raised GEN_ON. A reset puts every row on VDD, lowers GEN_ON,
VDDP_EN and the count, and raises ISO, so the first request after a reset
stalls once while VDDP wakes. The same holds for the first request after
power-up and after SLEEP falls, in every mode.

An access cut by a reset that falls within 5 ns of its edge has an unknown
result. The reference then marks the written word, or the expected DOUT, as
unknown until it is written or read again.

Stimulus cases
--------------

The cases are text files in ``tests/cases/``, one command a line, with
``#`` starting a comment. The directed cases cover the findings of the design
review. The random cases draw requests, resets, sleeps, clock stops and mode
changes from a fixed seed.

.. list-table::
   :header-rows: 1

   * - case
     - contents
   * - ``logic_r3_active_reset``
     - reset in active mode and a request at the first edge after the
       synchroniser, SLEEP in active mode released with a request at once,
       reset with a request held (R3, R22)
   * - ``logic_r5_sleep``
     - SLEEP raised at the edge of a held request, requests while SLEEP is 1,
       SLEEP followed by exactly one edge and a 20 us clock stop (R5)
   * - ``logic_r18_rows``
     - active mode with a request to row 7 and row 0 after it, drowsy idle
       cycles before a request to the last row (R18)
   * - ``logic_modes``
     - DROWSY_EN both ways, with and without a request at the edge, LEVEL
       changes awake and asleep
   * - ``logic_random_drowsy``, ``logic_random_active``
     - 3000 random edges each, mostly drowsy and mostly active mode
   * - ``logic_random_resets``
     - 3000 edges with a reset about every 33 edges
   * - ``logic_random_sleep``
     - 3000 edges with frequent SLEEP, clock stops and mode changes
   * - ``logic_ret_sleep``
     - RET_EN both ways around SLEEP, asleep and awake, in drowsy and active
       mode, with the count held by a clock stop, and a request at the edge
       where SLEEP falls in each mode (R45, R49)
   * - ``logic_ret_held``
     - RET_EN falling at the edge of a held request, together with SLEEP, and
       toggled between two edges
   * - ``logic_ret_reset``
     - RST_N pulsed with RET_EN at 0, at 1 after the count, inside the count
       and in SLEEP
   * - ``logic_random_ret``
     - 5000 random edges with RET_EN toggled about every 70 and every 25 edges

.. list-table::
   :header-rows: 1

   * - command
     - effect
   * - ``read A``, ``write A D``
     - one edge with a request (A from 0 to 31, D from 0 to 255, hex as 0x..)
   * - ``repeat``
     - one edge with the last request on the pins again
   * - ``idle [N]``
     - N edges with CE at 0 (one by default)
   * - ``sleep V``, ``drowsy V``, ``level V``, ``ret V``
     - set SLEEP, DROWSY_EN, LEVEL or RET_EN before the next edge
   * - ``stop NS``
     - hold CLK low for NS nanoseconds
   * - ``reset``
     - RST_N low for two edges, released between edges. The case must follow
       it with ``idle 2``
   * - ``random seed= edges= request= write= reset= sleep= stop= drowsy= level= [ret=]``
     - random traffic. The settings after ``edges`` are chances per thousand
       edges, and ``ret`` (RET_EN toggles) is 0 when left out

In random traffic, resets fall either 3 ns before an edge or within 0.3 ns of
it on either side, and rise at one of four places around a later edge. Half
of the requests are to the row of the previous request, the rest to random
addresses. After a stall, SLEEP
rises with ten times its usual chance, so that held requests meet SLEEP
often. Half of the edges that put the macro to sleep are followed at once by
a clock stop of 10 ns to 1 us.

Figures of this build
---------------------

``signoff sim signoff/islandretentionram.toml logic --corner tt`` on this
build (RTL in Icarus, the model's built-in defaults) ran 12,163 edges and
175,837 checks, of which 22,479 compared DOUT with a known word. It gave 0
failures, 0 protocol errors and 0 unknown outputs over 127 resets (79 of them
near an edge). SLEEP met a held request 155 times, and 113 sleeps stopped the
clock after exactly one edge. The run took about 15 s of CPU time.

Mutants and the logic fault
---------------------------

``make logic-mutants`` runs the bench on copies of the controller, each with
one slip, and records the result in ``doc/runs/logic_mutants.txt``. On this
build it caught 16 of 17. It caught both policy bugs that passed the older
controller testbench (design review, R18), a synchroniser with one flop and
SLEEP that does not wait for a held request. The one miss has the
last-accessed row follow performed requests only. No output differs, because
a held request is performed at the next edge, which sets the row anyway. The
same run shows that a request inside the synchroniser window is flagged
(``tests/cases/logic_flag_r22.txt``, one protocol error).

The planted logic fault (``tests/faults/drowsy_idle_drop.patch``) drops
every row in a drowsy idle cycle, the last-accessed row included. On a
patched copy after ``make rtl``, ``signoff sim ... logic --corner tt`` gave
2,259 failures.
