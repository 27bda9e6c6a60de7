Run times
=========

Run times are CPU and wall-clock seconds on this project's design machine
(8 cores), measured with the shell's ``time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU
     - Limit
   * - One sweep run (one ngspice process, 22 transients at tt)
     - 29 s
     - 56 s
     - 2 min of CPU
   * - Stage sign-off (``signoff run signoff/stage.toml``, commit d9827e1)
     - 2 min 6 s
     - 4 min 47 s
     - none of its own
   * - Whole CI (``.ci/run`` in a fresh clone, commit 7e53c70)
     - 3 min 32 s
     - 22 min 55 s
     - 30 min of wall time
   * - Whole CI again (``.ci/run`` in a fresh clone, commit 2e24e9c, same circuits)
     - 4 min 9 s
     - 25 min 41 s
     - 30 min of wall time

The sweep figure is half of ``signoff sim signoff/angdor.toml sweep --corner
tt --samples 0``, which runs the deck twice (at vpa 1.8 V for the corner's
own rows and at 1.6 V for psat) and took 58.0 s of wall time and 111.5 s of
user CPU. The CI run includes the apt step, the builds, ``make test`` and
``signoff run signoff/angdor.toml``, which alone took 190 s for its rows and
7 s for its planted faults. CI has not been run since the stage's own
configuration was added, which adds its sign-off run and ``make layout``
(about 3 s).

The figures in ``README.md``, ``doc/drive_budget.rst`` and
``doc/failures.rst`` that name the whole run come from that same CI run of
commit 7e53c70. The circuits, benches and measurement scripts have not
changed since.
