=======
Budgets
=======

1 Design
========

The run time of cuvbic is held to targets on a 2-core machine, which CI may be.
Each phase is timed with ``taskset -c 0,1`` on a clean clone, with an empty
``HOME`` and ``CARGO_HOME`` outside the tree, exactly as ``.ci/run`` runs it.
The figures are replaced whenever a phase is added or a step changes its cost.

2 Phase times
=============

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 03d1320 (engine, step 1, cutoff playback and sign-off), on the 8-core
development machine restricted to cores 0 and 1. The audit row was repeated
with ``build/cache`` removed, so the measure stage ran ngspice afresh.

The measured times are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Item
     - Target on 2 cores
     - Measured
   * - Release build from scratch (crate downloads included)
     - under 6 min
     - 40 s
   * - ``cargo test --release --locked``
     - none set
     - 16 s
   * - Measure stage (3 cut-off sweeps, 47 points)
     - under 30 s
     - 0.1 s
   * - Extract stage (step 1)
     - under 2 min
     - 4.3 s to 5.9 s
   * - Playback (cutoff set, 196 points, both cards)
     - under 1 min
     - 0.5 s to 0.6 s
   * - ``signoff run`` with 2 faults
     - under 20 min with 4 faults
     - 26 s
   * - Whole of ``.ci/run``
     - under 40 min (limit 60)
     - under 2 min
   * - Tree size after the run (target 161 MB, build 1.6 MB)
     - under 3 GB
     - 162 MB

3 Memory
========

One worker running the cut-off sweep of step 1 peaked at 17 MB resident, and
the whole audit process at 78 MB (``/usr/bin/time -v``, same clone). The
target is 200 MB for each worker.

4 Not measured
==============

Attribution, the buffer bench and the faults gummel_ic_ie_swapped and
emitter_doubled do not exist yet, so their budgets are not measured. Their rows
stand on the pending list.
