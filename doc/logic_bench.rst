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

Retention and periphery pins
----------------------------

The controller has one input and three outputs for retention and the gated
periphery. The reference and the assertions below expect them to behave as
follows.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - expected behaviour
   * - RET_EN
     - input
     - 1 lets rows leave VDD once the generator has settled. At 0 every row
       is kept on VDD and the generator is switched off.
   * - GEN_ON
     - output
     - Rises at the first edge after the reset window that sees RET_EN at 1.
       Falls at an edge that sees RET_EN at 0 only when AWAKE was all ones
       through the whole cycle before it. RST_N lowers it at once.
   * - VDDP_EN
     - output
     - Falls at the edge where SLEEP drops the rows and rises at the next
       edge with SLEEP at 0. RST_N lowers it.
   * - ISO
     - output
     - Rises at the edge where VDDP_EN falls, and falls one edge after
       VDDP_EN has risen. RST_N raises it.

The start-up count (START_EDGES) holds the edges that found GEN_ON already
high. Every row stays on VDD until it reaches START_EDGES, and it restarts
from zero whenever GEN_ON is low. A request is performed only if VDDP_EN was
1 through the whole previous cycle, so the first request after SLEEP falls
stalls once in every mode, with RET_EN at 0 and after a reset in SLEEP too.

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
  GEN_ON high at fewer than START_EDGES earlier edges (design review, R45).
  The bench counts those edges itself from GEN_ON.
- AWAKE is all ones whenever GEN_ON is 0. This is also watched between
  edges, because a reset lowers GEN_ON without an edge, and a controller that
  moved the rows to VDD only at the next edge would pass the edge checks.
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
       SLEEP followed by exactly one edge and a 20 us clock stop, and SLEEP
       with DROWSY_EN rising at the edge that completes a request held by
       VDDP in active mode (R5)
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

``signoff sim signoff/islandretentionram.toml logic --corner tt --out
build/logic_tt`` at commit c4dd558 (RTL in Icarus, the model's built-in
defaults) ran 17,389 edges and 410,014 checks, of which 32,180 compared DOUT
with a known word. It gave 0 failures, 0 protocol errors and 0 unknown
outputs over 146 resets (84 of them near an edge). SLEEP met a held request
184 times, and 195 sleeps stopped the clock after exactly one edge. RET_EN
changed 137 times, the reference raised GEN_ON 190 times, and 108 stalls were
caused by VDDP alone. The run took about 11 s of CPU time.

Mutants and the logic faults
----------------------------

``make logic-mutants`` runs the bench on copies of the controller, each with
one slip, and records the result in ``doc/runs/logic_mutants.txt``. At
commit c4dd558 it caught 26 of 28. Both misses change no output. One has the
last-accessed row follow performed requests only, and a held request is
performed at the next edge, which sets the row anyway. The other leaves the
start-up count out of the reset, and the count is cleared at the first edge
after the reset anyway, because that edge finds GEN_ON low. The same run
shows that a request inside the synchroniser window is flagged
(``tests/cases/logic_flag_r22.txt``, one protocol error).

Two planted faults aim at the logic bench. Each is applied to a copy of the
project with ``patch -p1``, followed by ``make rtl``.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - logic_bench failures
   * - ``tests/faults/drowsy_idle_drop.patch``
     - a drowsy idle cycle drops every row, the last-accessed row included
     - 2,830
   * - ``tests/faults/start_count_short.patch``
     - the start-up count is compared one edge short, so rows leave VDD one
       edge before the count has run out
     - 373

The failures are those of ``signoff sim ... logic --corner tt`` on patched
copies of commit c4dd558.
