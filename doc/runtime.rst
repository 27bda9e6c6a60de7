Run times
=========

CI runs ``.ci/run`` whole, and must finish within 30 minutes on the design
machine's 8 cores and within 120 minutes on a machine of 2 cores, so the
whole run is held to at most 120 CPU-min. Each bench has a CPU budget
below, and the budgets sum to 115 CPU-min. The fifth corner, ff_hot_vpa_high,
and the sweep's 1 dB steps over the AM-PM window took most of the room that
was kept for the drawn drive chain and the polar code sweep of the later
steps, so those will need cuts of their own.

Budget and measured time
------------------------

The measured CPU of a bench is the sum over its runs of the time each run
folder was written over (first file to last, links not followed), read from
the ``.ci/run`` of commit e6ff8fa in a fresh clone with an empty HOME and
nothing else running. Each run is one ngspice thread, so the span is close
to its CPU time; it leaves out the kit's model loading before the first
file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget (CPU-min)
     - Measured (CPU-min)
   * - sweep, nominal (five corners, and vpa 1.6 V at each for psat)
     - 10
     - 36
     - 30.4
   * - sweep, mismatch samples (ten at tt, five at ss_hot)
     - 15
     - 14
     - 10.7
   * - model (block runs, fit, model, macro at back-off)
     - 5
     - 22
     - 19.3
   * - stress (vpa 2.5 V)
     - 5
     - 6
     - 4.4
   * - powerdown (105 C, with the sequencer's cells)
     - 5
     - 6
     - 4.7
   * - stability
     - 5
     - 4
     - 2.8
   * - system
     - 5
     - 4
     - 2.5
   * - startup, wake, bias_check, quiescent, combiner_ac, stage_cout
     - 26
     - 3
     - 1.9
   * - seq_test, seq_reset, flow
     - 3
     - 4
     - 2.6
   * - planted faults, stage sign-off, build, tests and install
     -
     - 16
     - 6.4
   * - Whole ``.ci/run``
     -
     - 115
     - 85.5

The last two lines are from ``/usr/bin/time`` on ``bash .ci/run``: 14 min
49 s of wall time and 85.5 CPU-min (5064 s user, 65 s system). The
``.ci/run`` of commit eb085e4, whose circuits and benches are those of
e6ff8fa, took 13 min 27 s and 78.2 CPU-min and printed the same tables. The
``.ci/run`` of commit e7f4390, with the enable dividers at 2.0 kohm over
100 kohm, took 15 min 56 s and 90.2 CPU-min, and that of commit 982e5dd,
before the fifth corner and the finer sweep, 11 min 33 s and 60.8 CPU-min.
The sweep is listed first in ``signoff/angdor.toml``, so that its runs
start at once.

The ``.ci/run`` of commit 0de432d, in a fresh clone with an empty HOME and
nothing else running, exited 0 after 28 min 23 s of wall time and
160.6 CPU-min (9549 s user, 84 s system), past the 120 CPU-min budget, and
printed the same values as ``signoff run signoff/angdor.toml`` on commit
6972b58. Its run folders' spans are 1.5 to 2.0 times those of the run of
e6ff8fa, bench by bench (sweep 59.4 against 30.4 CPU-min, model 38.8
against 19.3, powerdown 9.3 against 4.7), including benches whose circuits
did not change. The machine ran slower on that day: the sweep at tt, one
thread, run on clones of commits 46fd96a and 0de432d side by side, took
700.7 and 697.2 s of user time for its two runs, 5.8 CPU-min a run,
against 3.0 CPU-min a run on average over the ten nominal sweep runs of
e6ff8fa and 5.9 over those of 0de432d. The circuits of 6972b58 therefore cost no more time than
those before them; the run on a machine of that day's speed does not meet
the budget, and no cut was made for it. The ``.ci/run`` of commit c25d3aa,
whose circuits and benches are those of 0de432d, run the same way but with
the caller's HOME, exited 0 after 29 min 14 s and 171.0 CPU-min (``time``:
169.5 min user, 1.5 min system), with its sweep's ten nominal runs at
65.4 CPU-min, and printed the same values.

Cuts
----

The whole ``.ci/run`` of commit e4f4f9c took 195 CPU-min and 33 min 51 s on
8 cores. Four cuts took it to the figures above, each shown to move no row's
figure by more than its settling check:

- A mismatch sample (the kit's MC_MM_SWITCH at 1) runs no aux-off reference
  and no settling windows, and only the levels that de_backoff and
  gain_backoff read: -38 and -32 dBm for the flat gain, then from -8 dBm
  up until the gain is 3.1 dB down. It went from about 3.4 to 0.7 CPU-min,
  and moved de_backoff by 0.012 points and gain_backoff by 0.003 dB in two
  samples at tt.
- A nominal sweep takes the 100 ns settling window only on the levels from
  2 dBm up, where the change was largest at every corner, and its aux-off
  reference runs from the flat gain in 1 dB steps only until it has
  compressed by 1 dB. de_backoff moved by at most 0.002 points,
  gain_backoff by at most 0.012 dB and psat by less than 0.001 dB at tt,
  ss_hot, ss_cold and ff_cold, on the circuit of commit e4f4f9c.
- The model bench runs its drive chain at a 20 ps step and its loaded chain
  at six levels, from 7.1 to 8.8 down to 3.2 to 4.2 CPU-min a corner in
  hand runs, moving error_db by less than 0.05 dB (``doc/model.rst``).
- The stress bench's settling row is taken in the vpa 2.5 V runs that the
  stress rows read, so the bench no longer runs again at each corner's own
  supply.

The psat rows ask for vpa 1.6 V, which ss_hot and ss_cold already have, so
signoff runs the sweep twice at those corners (about 5 CPU-min). The dut's
1 dB steps from -12 to 2 dBm add ten levels of 150 ns to each nominal sweep,
about a quarter of its time.

Other runs
----------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU
   * - Stage sign-off alone (``signoff run signoff/stage.toml``), the sum
       of its checks' times in the ``.ci/run`` of commit e6ff8fa
     - 1 min 48 s
     -
   * - The stage at 900 MHz on the full RC extraction, ss_hot, one drive
       level (``layout/stage_rf.toml``, commit 9a95f6d)
     - 20 min
     - 20.0 to 21.4 min
   * - The same on the lumped netlist
     - 10 s
     - 10 s
   * - The corner trade table of ``doc/drive_budget.rst``, 58 sweep runs
       on copies of commit e4f4f9c with the deck of that commit, four at a
       time beside other work
     - about 50 min
     - 205 min, 3.5 a run
   * - The model bench at tt alone (``signoff sim signoff/angdor.toml model
       --corner tt``, commit 43f810a)
     - 3 min 21 s
     - 3.3 min
   * - The crossed corners' block benches and sweeps, seven crossings
       (``doc/crossed_corners.rst``, commit 8ad7121)
     - about 15 min at five runs at a time
     - 64.7 min

The attempts on de_backoff at ff_hot_vpa_high (``doc/failures.rst``), which
were sweeps, block benches, stress, system, model and mismatch runs on copies
of commits 27bb162 and 8ad7121 at two to four runs at a time, took about
430 CPU-min over 2 h 10 min of wall time, summed from their run folders as
above. The enable dividers' wake runs (``doc/failures.rst``) took 18 CPU-min.

Magic's own netlist of the stage's RC extraction, with every finger as a
device and 42,422 wiring resistors, did not finish the macro's quiescent
bench in 30 minutes, which is why the macro's benches simulate the lumped
netlist (``doc/layout.rst``).
