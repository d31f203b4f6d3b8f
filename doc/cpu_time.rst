CPU time of the benches
=======================

The plan budgets CPU time for every bench so that CI, which runs ``signoff
run`` whole on 8 cores, stays within its 30-minute aim (design review R8).
This page sets the measured times against that budget. Every run is one
ngspice thread (``set num_threads=1``) on the schematic (models
configuration).

How it was measured
-------------------

On 2026-12-24, on the 8-core, 23 GB machine that runs CI here:

* ``signoff sim signoff/islandretentionram.toml BENCH --corner tt`` for each
  bench. snm, aging, sa_offset and startup ran under ``/usr/bin/time``,
  which gives user CPU seconds for all their runs together. The five long
  benches (function, retention, access, leakage, standby) ran side by side
  with the two traffic dumps of ``make dumps``, seven single-thread runs on
  8 cores, so each had a core to itself; their figure is the wall time of
  ``signoff sim``, which on a core of its own is the CPU time within a few
  seconds. stability ran beside the two traffic dumps.
* The CI column is the CPU time of each ngspice process in the clean-clone
  run of ``.ci/run`` (``make test``) on the same day and machine, sampled
  from ``ps`` every 3 s; eight runs shared the 8 cores, with the two traffic
  dumps beside them for the first 20 minutes, so these times are longer
  than those of a run alone.

Per bench
---------

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU a run at tt, ``signoff sim``
     - CPU a run in CI
     - plan's target a run
   * - retention
     - 5
     - about 27.7 min (09:05 to 09:33)
     - 22.6 to 29.4 min
     - 10 min
   * - function
     - 5
     - 11.0 min
     - 5.7 to 13.6 min
     - 4 min
   * - snm
     - 200 (40 a corner)
     - 4.8 s (192 s for 40 samples)
     - 1.7 s mean
     - 5 s
   * - aging
     - 200 (40 a corner)
     - 7.9 s (316 s for 40 samples, post script included)
     - 3.5 s mean
     - 5 s
   * - sa_offset
     - 30 + 5
     - 9.6 s (336 s for 35 runs)
     - 6.6 s mean
     - 20 s
   * - access
     - 1 (ss_cold)
     - 8.5 min at tt; 8.4 min at ss_cold alone
     - 11.6 min
     - 2 min
   * - leakage
     - 1 (ff_hot)
     - 8.7 min at tt
     - 3.3 min at ff_hot
     - 2 min
   * - standby
     - 1 (tt)
     - 7.7 min
     - 8.1 min
     - 2 min
   * - stability
     - 5
     - 1.3 min (one generator, 16 rows)
     - 0.3 to 1.5 min
     - 2 min
   * - startup
     - 5
     - 0.5 min (28 s)
     - 0.3 to 0.4 min
     - 2 min

The per-sample times of snm, aging and sa_offset in CI are ps samples of
runs that often ended between two samples, so they read low; the
``signoff sim`` figures are the ones to plan with.

Whole run
---------

The plan's sum is about 170 CPU minutes, about 25 minutes on 8 cores. The
clean-clone run of ``.ci/run`` took 35 minutes 11 seconds of wall time and
246 CPU minutes (user time of the whole job), of which ``signoff run``'s
spec check was 2,102 seconds. A second clean-clone run, of the final
commit with nothing beside it, took 39 minutes 20 seconds. The retention bench alone, 22.6 to 29.4 CPU
minutes a corner, sets a floor near 30 minutes however the runs are
ordered. Memory: a whole-macro run holds 2.1 GB, so eight side by side take
about 17 GB of the machine's 23 GB (design notes, runs killed for memory).

Over budget
-----------

* retention and function: about 2.8 times their budget. Tried: KLU and the
  SPICE default truncation tolerance (a factor of 6 on the function bench),
  the clock stopped and the step limit at 10 ns in the sleeps; a step limit
  of 50 ns in the sleeps barely changed the time, so the clocked cycles and
  the 30 us generator settle dominate. Still open: ``ci_time`` in
  ``signoff/pending``.
* access, leakage and standby: each starts with the generator's 30 us
  settle at a whole-array or whole-macro size, which alone costs several
  minutes; they run at one corner each.
