Stability bench
===============

``bench/stability.spice`` runs on the macro itself (``circuit/angdor.spice``)
and judges stability in two ways. The stability factor mu is taken from an
``.sp`` analysis at the ports, and the loops that the ports cannot see are
kicked from inside by hierarchical node names.

Stability factor
----------------

Port 1 is the 50 ohm input, fed differentially through a near-ideal balun or
in common mode. Port 2 is the antenna. mu is taken from 0.1 to 10 GHz in four
cases: differential and common mode, each with the auxiliary gate on its own
bias and with xdut.vga tied to xdut.vgm through 1 ohm. The least of the four
is ``mu_min`` (row ``stability``, at least 1).

Kick probes
-----------

Each probe injects a zero-charge doublet of current, one polarity for the
first half width and the other for the second, and reads one voltage.

.. list-table::
   :header-rows: 1

   * - Probe
     - Kicked nodes
     - Read
     - Doublet
   * - drain_main
     - xdut.mp, xdut.mn, equal currents
     - drain common mode
     - 2 mA, 2 x 0.1 ns
   * - drain_aux
     - xdut.ap, xdut.an, equal currents
     - drain common mode
     - 2 mA, 2 x 0.1 ns
   * - gate_main
     - xdut.gmp, xdut.gmn, equal currents
     - gate common mode
     - 1 mA, 2 x 0.1 ns
   * - gate_aux
     - xdut.gap, xdut.gan, equal currents
     - gate common mode
     - 1 mA, 2 x 0.1 ns
   * - cascode
     - xdut.vcas
     - vcas
     - 1 mA, 2 x 0.1 ns
   * - core
     - xdut.xbias.pg
     - pg
     - 0.2 mA, 2 x 1 ns
   * - odd
     - xdut.mp and xdut.an against xdut.mn and xdut.ap
     - main drain difference less auxiliary drain difference
     - 2 mA, 2 x 0.1 ns

The probes are kicked one after another, 25 ns apart, under three
conditions:

.. list-table::
   :header-rows: 1

   * - Condition
     - Drive
     - Auxiliary gate
     - Response
   * - quiet
     - none
     - tied to xdut.vgm
     - the kicked macro alone, less its value at the kick
   * - backoff
     - 8 dBm available (``pav_backoff``)
     - own bias
     - the kicked macro less its twin, less the same one cycle earlier
   * - psat
     - 14 dBm available (``pav_sat``)
     - own bias
     - as backoff

Under drive the deck runs an identical twin of the macro that is never
kicked, with its own supplies and source. Both share one time grid, so their
difference is the kick response with the drive cancelled exactly. The
response is then taken against itself one cycle of 900 MHz earlier, which
removes what remains at the harmonics (slow bias tails of earlier kicks
modulate the drive by about 1 mV). The driven kicks start 40 ns after the
drive, once the gate feeds have settled. At rest the twin must not move, and
``idle_quiet`` is its largest swing over the run divided by the first peak of
the same probe.

For each probe and condition ``kick_<probe>_<condition>`` is the largest
response from 20 to 25 ns after the kick divided by the largest within 5 ns
of it. ``kick_worst`` is the largest of these figures and ``idle_quiet``
(row ``stability_kick``, at most 0.1). A doublet of half width T leaves an
RC node of any time constant at most about T / (e x 20 ns) of its first peak
20 ns on (0.2% for 0.1 ns, 2% for the core's 1 ns), so only a ringing or
growing mode reaches the row. Two
limits follow from the method. A slow real pole, such as a bias core that
latches, is excited only weakly by a doublet, and the core's operating point
is held instead by ``startup`` and ``bias_check``. Under drive a mode at an
exact harmonic of 900 MHz is cancelled with the drive.

``meas/stability.tcl`` computes the figures from the files the deck writes
(``kicks.txt`` and ``kick_<condition>.txt``). It fails and prints nothing if
a probe or condition is missing, a file is garbled, the data do not cover
the windows, or a first peak is under 1 mV, which is how a kick that did not
take place shows. ``tests/kick.test`` checks the arithmetic on decaying and
growing sines of known decay and on the failure cases.

Results
-------

Runs of ``signoff sim signoff/angdor.toml stability --corner CORNER`` at
commit f64d6db, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - mu_min
     - 1.0274
     - 1.0273
     - 1.0275
   * - worst quiet kick (core)
     - 0.0142
     - 0.0144
     - 0.0139
   * - worst back-off kick
     - 0.00069 (core)
     - 0.00071 (odd)
     - 0.0011 (odd)
   * - worst psat kick
     - 0.00077 (odd)
     - 0.00067 (core)
     - 0.0013 (odd)
   * - idle_quiet
     - 5.5e-6
     - 8.7e-10
     - 7.8e-10
   * - kick_worst
     - 0.0142
     - 0.0144
     - 0.0139
   * - CPU time (user, shell ``time``)
     - 42.3 s
     - 39.4 s
     - 48.0 s

The two driven transients take most of the time, and the twin doubles their
cost.
