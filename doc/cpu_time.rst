CPU time of the benches
=======================

The plan holds the whole of CI, drawn slice, model, flow and faults included,
to 200 CPU minutes, so that it still ends within 120 minutes on a machine
with 2 cores. Every run is one ngspice thread (``set num_threads=1``) on the
schematic (models configuration). The whole-macro benches set the total, and
this page shows where their time goes.

How it was measured
-------------------

The runs on this page were made on the 8-core, 23 GB machine that runs CI
here, on 2026-12-24 and 2026-12-25, with other simulations beside them (load
average about 4). A bench's CPU time is the user time that ``/usr/bin/time``
gives for ``signoff sim signoff/islandretentionram.toml BENCH --corner
CORNER``. The split inside a run comes from the run's own ``run.sp`` started
by hand with ``rusage all`` after a shortened transient (the first 20 edges,
0 to 5.2 us). Two runs of the same deck can differ by 10 to 15 % with the
load, so read the times below to about that.

Where the time of a whole-macro run goes
----------------------------------------

.. list-table::
   :header-rows: 1

   * - part
     - CPU, retention deck at tt
     - note
   * - subcircuit and parameter expansion
     - 160 to 190 s
     - the kit's models are expanded for every transistor, before any
       analysis, in every whole-macro run
   * - operating point
     - 145 to 170 s
     - dynamic gmin stepping fails, true gmin stepping finds the point
   * - generator settle (5 us)
     - a few seconds
     - 81 time points
   * - each 40 us sleep
     - about 10 s
     - 417 time points with the 100 ns step limit
   * - each clocked edge
     - 5 to 7 s
     - about 82 accepted time points and 4.8 iterations a point

The retention deck has 205 edges and the function deck 46, so the edges set
the retention bench's time. The time points of an edge follow the
breakpoints of the clock, the pins and the controller's outputs, not the
step limit.

What was tried
--------------

.. list-table::
   :header-rows: 1

   * - change
     - first 20 edges, transient CPU
     - result
   * - none
     - 119 s, 1,945 points
     - reference
   * - ``bypass=1``
     - 75 s, 1,937 points
     - false operating point with the default stepping, not used
   * - ``reltol=2e-3``
     - 90 s, 1,549 points
     - rail error 17.96 mV instead of 3.85 mV at tt, not used
   * - ``method=gear``
     - 178 s, 2,700 points
     - slower, not used
   * - ``gminsteps=0``
     - operating point 48 s instead of about 150 s
     - source stepping fails on the function deck at tt and the retention
       deck at ss_cold, not used
   * - ``gminsteps=10`` (true gmin stepping from the start, without the
       failing dynamic pass)
     - expansion and operating point of the function deck at tt: 223 s
       against 200 s without it
     - slower, not used

The design notes give the details of each. The changes kept are small: the
leakage deck now uses KLU like the generated decks, and the standby deck
settles for 5 us instead of 20 us before its reset. Because a failed
operating point lets ngspice carry on with the generator off, the function
and retention decks now count a VRET more than 50 mV from the low level
before the first edge as a bit error (printed as ``unsettled``).

Per bench
---------

The retention, function, leakage and standby times below come from runs
made for this page. The other times are earlier measurements on the same
machine (``signoff sim`` at tt, schematic unless a corner is named). The
two retention runs of the present deck still carried the ``stop``,
``option bypass=1`` and ``resume`` lines of the bypass attempt, which had no
effect (the tt figures equal the old deck's to the last digit).

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU a run before
     - CPU a run now
     - figures before and now
   * - retention
     - 5
     - 1,764 s at tt
     - 1,560 s at tt; 1,697 s at ss_cold
     - tt: 0 bit errors, rail error 3.8467 mV, wake read 12.6699 ns, VRET
       496.264 to 692.931 mV, the same to the last digit now. ss_cold now: 0 bit errors, rail error
       4.1901 mV, wake read 14.055 ns, VRET 496.283 to 674.834 mV (the
       clean-clone CI run gave 14.06 ns there; no run of the old deck at
       ss_cold was made for this page)
   * - function
     - 5
     - 340 s at tt
     - not rerun; its simulation is unchanged
     - 0 bit errors, VRET 495.775 to 631.066 mV at tt
   * - access
     - 1 (ss_cold)
     - 8.4 min at ss_cold
     - not rerun; unchanged
     - 3.96 ns at ss_cold
   * - leakage
     - 1 (ff_hot)
     - 8.7 min at tt, on SPARSE
     - 404 s at tt, on KLU
     - at tt now: ``ratio_pct`` -5.06 % (the rails' drowsy power is
       negative at tt), bitline leakage 2.38 nW, VRET 497.7 mV; no run of
       the SPARSE deck at tt was made to compare
   * - standby
     - 1 (tt)
     - 7.7 min at tt, 20 us settle
     - 513 s at tt, 5 us settle
     - 315.439 nA at tt now, VRET 497.7 mV; the clean-clone CI run gave
       315.4 nA with the 20 us settle
   * - snm
     - 200
     - 4.8 s
     - unchanged
     -
   * - aging
     - 200
     - 7.9 s
     - unchanged
     -
   * - sa_offset
     - 35
     - 9.6 s
     - unchanged
     -
   * - stability
     - 5
     - about 5.5 min
     - about 20 s (16 rows as three whose rail currents are multiplied)
     - 77.98 and 72.93 degrees against 78.08 and 73.12 with 16 separate rows
       at tt (main loop, without and with the 50 nA push)
   * - startup
     - 5
     - 0.5 min
     - unchanged
     -

Runs of the gated periphery and retention-off build
---------------------------------------------------

The function bench now switches RET_EN both ways with rows written, pulses
RST_N with RET_EN at 0 and reads at the edge where SLEEP falls, and the
access bench reads each word right after a write to the same column. The
times below are the wall times of one-thread runs made on 2026-12-25 with
five to seven other runs beside them on the 8-core machine, so they stand in
for CPU time to about 10 %.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - time a run
     - figures
   * - function
     - 5
     - 11.6 min at tt
     - 0 bit errors, lowest bitline 13.5 mV under VDD
   * - retention
     - 5
     - 22.9 min at tt
     - 0 bit errors, rail error 3.49 mV, wake read 13.14 ns
   * - access
     - 1 (ss_cold)
     - 3.9 min at ss_cold
     - 4.7 ns
   * - standby
     - 1 (tt)
     - 2.6 min at tt and at ff_hot
     - 326.3 and 586.4 nA
   * - model, with the periphery run
     - 1 (tt)
     - 2.35 CPU min at tt (``/usr/bin/time``, 134.7 s user and 6.4 s
       system)
     - model_agreement 0 %
   * - standby_off (``make sleep-power`` only)
     - 0
     - 1.0 min at tt
     - 7.4 nA at tt

The function bench's time doubled with its new sequences, about 30 CPU
minutes more over its five corners in CI. The clean-clone CI run of commit
a83cae8 took 36 min 58 s on 8 cores and 233.4 CPU minutes, with other
simulations beside it for about half of the run, against the budget of 200
(``ci_time``).

Whole run
---------

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU a run
     - CPU in CI
   * - retention
     - 5
     - about 28 min
     - 140 min
   * - function
     - 5
     - 5.7 min
     - 28 min
   * - aging
     - 200
     - 7.9 s
     - 26 min
   * - stability
     - 5
     - 0.3 min
     - 2 min
   * - snm
     - 200
     - 4.8 s
     - 16 min
   * - access
     - 1
     - 8.4 min
     - 8 min
   * - standby
     - 1
     - 8.6 min
     - 9 min
   * - leakage
     - 1
     - 6.7 min
     - 7 min
   * - sa_offset
     - 35
     - 9.6 s
     - 6 min
   * - startup
     - 5
     - 0.5 min
     - 3 min

   * - model
     - 1
     - about 2.5 min
     - 2.5 min
   * - flow
     - 1
     - 3.3 to 4.3 min on 2 threads
     - 4 min
   * - logic
     - 1
     - under 1 min
     - 1 min

The sum is about 250 CPU minutes (runs timed beside other work, so on the high side) before the column slice's own
configuration and the faults, against the budget of 200. The clean-clone
CI run of ``.ci/run`` on commit b0b3aeb (2026-12-25), with the model, logic
and flow benches and four faults, took 31 min 0 s on 8 cores and 210.5
CPU minutes of user and system time, measured with bash's ``time`` around
the whole run, which counts every process that its parent waits for. A
second run, of commit 60ee1ff with other simulations beside it, took 33 min
43 s and 203.5 CPU minutes. A third, of commit 4ca42b1 with nothing else
running, took 28 min 12 s and 187.6 CPU minutes, 6 % inside the budget.
Shared caches make the CPU time of the same runs 8 to 12 % longer on a
loaded machine, so the row ``ci_time`` stays in ``signoff/pending``.
The clean-clone CI run of
``.ci/run`` on commit b37818d (2026-12-25) took 31 min 40 s on 8 cores and
about 199 CPU minutes, sampled from ``ps`` every 3 s; the samples miss the
last seconds of each short run, so the whole is at or a little over the
budget. The earlier run of commit 5455285 measured 292 CPU minutes and
38 min 26 s the same way, before the stability bench was cut to about 20 s
a corner. The retention bench alone is more than half of the total.

Of every whole-macro run, about 3 minutes go to expanding the kit's models
and about 2.5 minutes to the operating point, which is about 70 CPU minutes
over the 13 whole-macro runs of CI. Device bypass in the transient alone
would take about a third off every clocked edge, but ngspice reads the
option when an analysis starts, so the operating point would have to be
found in a first analysis and handed to a second one, for example as
``.ic`` lines. That has not been built.
