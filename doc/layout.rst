Layout
======

Only the core is drawn: the stage, once, by a Magic Tcl script from the
kit's device generators, and instantiated for the main and the auxiliary
stage. The two halves of each pair are mirrored about the centre line, the
drains leave on wide metal toward the coils, and every device sits in a
guard ring. The coils stay lumped models outside the drawn core. None of
this is drawn yet, and the items below stand on ``signoff/pending``.

Rules for the drawn core:

- The stage gets a configuration of kind analog of its own, with DRC, LVS
  and one row on the stage alone.
- The layout key of the cell ``stage`` in ``signoff/angdor.toml`` must be
  set once it is drawn. Every transistor bench instantiates the cell
  ``stage`` by name (directly or through ``bench/harness.spice`` and
  ``circuit/angdor.spice``), so the extracted netlist then replaces the
  schematic for both the main and the auxiliary stage in every row.
- The drain, source, cascode and ground nets of the core are extracted with
  resistance as well as capacitance (``parasitics = "rc"``). By the review's
  hand estimate (case S2 of ``doc/design_review.rst``, not simulated here),
  3 ohm a side costs about 1.3 points of back-off drain efficiency, which a
  capacitance-only netlist hides.
- The stage's output capacitance is measured again on the extracted netlist
  (``bench/stage_cout.spice``) and the combiner regenerated from it with
  ``design/combiner.tcl``.
