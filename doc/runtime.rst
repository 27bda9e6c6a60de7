Run times
=========

Run times are wall-clock and CPU time on this project's design machine
(8 cores), measured with ``time``. CI must finish within 30 minutes of wall
time.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU
   * - Whole CI (``.ci/run`` in a fresh clone with an empty HOME, commit
       4c9f805, nothing else running), with the model bench's settling
       check and its drive chain settled 250 ns
     - 13 min 53 s
     - 81 min
   * - of which ``signoff run signoff/angdor.toml``, rows
     - 11 min 39 s
     -
   * - Whole CI, commit c596726, with the model and the sequencer's
       benches
     - 12 min 50 s
     - 79 min
   * - of which ``signoff run signoff/angdor.toml``, rows
     - 10 min 34 s
     -
   * - of which the same, planted faults
     - 25 s
     -
   * - Whole CI, commit 50b55cc, before the model and the sequencer's
       benches
     - 15 min 27 s
     - 101 min
   * - Whole CI, earlier (commit 2ae5f8d, before the drivers' and replicas'
       junction perimeters were corrected and the stress read at each
       device's terminals)
     - 18 min 42 s
     - 121 min
   * - Stage sign-off alone (``signoff run signoff/stage.toml``, commit
       d9827e1)
     - 2 min 6 s
     - 4 min 47 s
   * - Stage sign-off alone (``signoff run -j 2 signoff/stage.toml``,
       commit 4c1b050, machine shared with other runs)
     - 3 min 29 s
     - 5 min 47 s
   * - Sequencer wake-up bench (``signoff sim signoff/angdor.toml seq_test``,
       commit e9a4071)
     - 2.5 s
     - 2.9 s
   * - Sequencer reset test (``seq_reset``, the RTL and the netlist in
       parallel, commit e9a4071)
     - 1 min 39 s
     - 2 min 50 s
   * - Sequencer flow (``flow``, of which 77 s in OpenROAD-flow-scripts,
       commit e9a4071)
     - 1 min 21 s
     - 1 min 36 s
   * - Model bench at one corner (``signoff sim signoff/angdor.toml model
       --corner C``, files of commit 6742bb9, two runs at a time)
     - 3 min 1 s to 3 min 38 s
     - about the same, one core

The sweep dominates. Each of its 28 levels is a transient of 250 ns at a
20 ps step: 150 ns to settle and a second window 100 ns later for the
settling check, which the rule of five of the slowest bias time constants
(vcas, about 25 ns) sets. The deck runs at every corner, a second time at
vpa 1.6 V for psat at every corner, and ten times more for the mismatch rows
at tt, 18 runs in all, spread over the 8 cores. The
stress bench steps its drive only up to the first level past 3 dB of
compression, and the stability bench runs an unkicked twin of the macro
only in its driven conditions.

The drawn stage is simulated from a lumped netlist of its RC extraction.
Magic's own netlist of the same extraction, with every finger as a device and
42,422 wiring resistors, did not finish the quiescent bench in 30 minutes
(``doc/layout.rst``).

The CI run above (``/usr/bin/time -v bash .ci/run``) also checked its Debian
packages, built the sequencer, the layout and the lumped netlist, and passed
``make test``. The figures of ``README.md`` and of the datasheet are from the
last run, of commit 4c9f805.
