# Angdor

Angdor is a 900 MHz two-way Doherty power amplifier macro on SKY130 (sky130A)
for the transmitter of a sub-GHz radio. A differential input is split into
quadrature by one RC-CR section, amplified by one class-A driver per branch
and fed to two identical cascode stages, the main biased class AB and the
auxiliary class C. The stage is drawn once, in Magic, for both. A parallel-combining-transformer network
with Q = 12 coil models combines them into 50 ohm. A constant-gm bias with
power-down and a wake-up sequencer give a defined power-down state and
wake-up. Circuits are hand-written SPICE for ngspice 45, the sequencer is
synthesisable SystemVerilog, and the measurement scripts are Tcl.

```
                RC-CR splitter      class-A drivers        cascode stages        PCT combiner (Q = 12 coils)
rfip/rfin --+-- CR (lead) -> driver (main, 5 units) --C--> main, class AB ==> TM1 2:2, k1 0.5 ==+
 50 ohm     |                                                                                     +==> TM2 1:1, k2 0.85 ==> rfout
            +-- RC (lag) --> driver (aux, 5 units) ---C--> aux, class C ======================+       50 ohm
                             ^ vbd                  ^ vgm / vga, vcas
en, clk, rst_n --> sequencer --> bias_en --> bias (constant gm, start-up, power-down)
                             --> drv_en --> drivers
                             --> ready
```

## Pins

The macro, `angdor` in `circuit/angdor.spice`:

| pin | direction | range | function |
|---|---|---|---|
| rfip, rfin | input | 900 MHz | differential RF input, driven from 50 ohm, ac-coupled inside |
| rfout | output | | single-ended RF output into 50 ohm to vss |
| vpa | supply | 1.6 to 2.5 V | PA supply at the combiner's centre taps; drain efficiency counts only this supply |
| vdd | supply | 1.62 to 1.98 V | bias and driver supply |
| vss | ground | | |
| bias_en | input, vdd logic | | enables the bias generator; low pulls every bias output to vss, vcas first; 51 kohm to vss inside |
| drv_en | input, vdd logic | | steers the driver current from the dummy pairs to the input pairs; 102 kohm to vss inside |

The wake-up sequencer, `sequencer` in `rtl/sequencer.sv`:

| pin | direction | function |
|---|---|---|
| clk | input | 32 MHz reference |
| rst_n | input | asynchronous reset, active low |
| en | input | asynchronous request; synchronised inside, and low clears every output at once. Remove the RF drive before en falls: in power-down the drivers' input devices are unbiased, and a drive near saturation takes them past the 1.98 V rating of nfet_01v8 |
| bias_en | output | to the macro's bias_en, within 3 clk of en |
| drv_en | output | to the macro's drv_en, 16 clk after bias_en |
| ready | output | 8 clk after drv_en |

## Results

The datasheet (`doc/datasheet.rst`) holds the electrical characteristics
with min, typical and max over the corners, the source of every figure, the
typical-performance plots and the wake-up timing. `make datasheet` writes its
table and plots from a sign-off run's folder (`build/signoff/angdor` unless
`DATASHEET_RUN` names another).

The figures below were printed by `signoff run signoff/angdor.toml` on a
clone of commit 6972b58 after `make all`, and the table was
written from that run's `spec/values.csv` by `make results`. The output stage
in every row is the drawn one, simulated from the lumped netlist of its RC
extraction (`doc/layout.rst`); signoff labels the rows "schematic" because
the splitter, drivers, combiner and bias are not drawn. psat is taken at vpa
1.6 V at every corner, stress at vpa 2.5 V and power-down at 105 C (so
ss_hot and ss_cold are the same run there); the other rows are at each
corner's own supplies. ff_hot_vpa_high is the crossing of fast devices,
low resistors and capacitors, vdd 1.62 V, vpa 2.5 V and 105 C. Limits are
the specification's, and ampm is a stretch row that gates nothing; it is
missed at tt, ff_cold and ff_hot_vpa_high. In the ten mismatch samples at tt
the worst de_backoff is 28.33% and the worst gain_backoff 13.75 dB, and in
the five at ss_hot 23.71% and 12.71 dB.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot_vpa_high | netlist |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 12 | dBm | 16.72 |  |  |  |  | schematic |
| function | at least 12 | dBm | 16.72 | 14.4 | 14.89 | 19.94 | 17.66 | schematic |
| psat | at least 12 | dBm | 15.72 | 14.26 | 15.25 | 16.24 | 14.63 | schematic |
| de_backoff | at least 20 | % | 28.47 | 24.09 | 29.06 | 30.1 | 20.62 | schematic |
| gain_backoff | at least 10 | dB | 14.18 | 13.27 | 13.69 | 19.18 | 12.48 | schematic |
| ampm | at most 10 (stretch) | deg | 12.84 | 4.874 | 6.463 | 28.64 | 19.72 | schematic |
| stress_core | at most 1.98 | V | 1.788 | 1.614 | 1.617 | 1.946 | 1.607 | schematic |
| stress_cascode | at most 5.5 | V | 5.131 | 4.814 | 4.99 | 5.258 | 5.074 | schematic |
| quiescent | at most 25 | mA | 23.78 |  |  |  |  | schematic |
| powerdown | at most 10 | uA | 0.7133 | 0.5576 | 0.5576 | 0.9521 | 0.7877 | schematic |
| wake_time | at most 1000 | ns | 811.8 | 811.8 | 811.9 | 811.7 | 811.8 | schematic |
| wake_bias | at most 2 | % | 0.01071 | 0.256 | 0.01805 | 0.004479 | 0.002186 | schematic |
| startup | at least 0.9 |  | 1 | 1 | 1 | 1 | 1 | schematic |
| stability | at least 1 |  | 1.026 | 1.026 | 1.026 | 1.026 | 1.026 | schematic |

The same run held the model and the sequencer. model_agreement read 0.06,
0.17, 0.02, 0.13 and 0.12 dB at tt, ss_hot, ss_cold, ff_cold and
ff_hot_vpa_high against 0.5 dB (and the project's 0.3 dB), and the stretch
row qam_de read 26.3 to 35.2% for 64-QAM at 5.8 dB PAPR (`doc/model.rst`). The
sequencer's self-checking bench and reset test found no failure and no
unknown output, and the routed sequencer has no violation and 1.40 ns and
0.27 ns of slack at the slow and fast corners (`doc/sequencer.rst`). The
drawn stage passes its own sign-off (`signoff/stage.toml`: DRC, LVS and a
knee of 0.27 V at ss_hot against 0.4 V). The project's rows for the Doherty's
shape are unmet and stand on `signoff/pending` with their figures: the
main's load ratio (1.42 at ss_hot and 1.20 at ff_hot_vpa_high), the aux's
share of the current at psat (0.90 at ss_hot and 0.94 at ss_cold), the gain
expansion (3.5 to 5.9 dB), the aux's cost at back-off (2.11 points at ss_hot
and 7.19 at ff_hot_vpa_high) and the drivers' linearity, and so does the
back-off efficiency's 2-point margin at ff_hot_vpa_high (20.62%).
`doc/crossed_corners.rst` holds the runs at the crossed corners, made by
hand outside CI, and `doc/drive_budget.rst` the trade table that chose the
point before the splitter and the aux's depth were changed for
ff_hot_vpa_high (`doc/failures.rst`).

## Use

The design machine comes with the tools that the project runs: `signoff`
(the sign-off command), ngspice 45, Icarus Verilog, Yosys with read_slang,
Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 and the sky130A kit under `$PDK_ROOT`. Tcl 8.6,
tcllib, GNU make and GNU time come from Debian's packages, which
`scripts/install` adds. `signoff` judges the project. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on `signoff/pending`.

Run the input-power sweep at tt, at vpa 1.8 V and at the 1.6 V of the psat
rows, and print the level table of the 1.8 V run and the rows:

    scripts/install && make sweep

Signoff's own output goes to `build/sweep.log`. The command fails when a run
fails, when a run folder has no level table, or when a row is missed or not
measured without standing on `signoff/pending`. A missed row that stands
there is printed and does not fail it.

Pass the tests (Tcl measurement tests, the sequencer's self-check on its RTL
and on its synthesised netlist, and the combiner's generator check):

    scripts/install && make test

`scripts/install` installs the Debian packages that the project uses where
they are missing, and fails if a tool that comes with the design machine is
absent.

Draw the output stage (`build/layout/stage.gds`), write the lumped netlist
that the macro's benches simulate, and sign the stage off on its own:

    make layout lumped
    signoff run signoff/stage.toml

`make plot` redraws `doc/stage_layout.png` from that GDS. After a sign-off
run, `make datasheet` rewrites the datasheet's table and plots from its
folder, and installs gnuplot-nox from Debian first if gnuplot is missing.
`make signoff` runs the macro's whole sign-off, and `.ci/run` does what CI
does.

## Layout of the tree

| path | contents |
|---|---|
| `circuit/` | one block a file: `splitter`, `driver`, `stage`, `combiner` (generated by `design/combiner.tcl`), `bias`, and the macro `angdor` |
| `layout/` | the stage's Magic drawing script, the writer of its lumped extracted netlist (`lump.tcl`), its plot script, and two hand configurations that run the stage alone at 900 MHz on the full and the lumped extraction (`stage_rf.toml`, `stage_rf_lumped.toml`) |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `bench/` | ngspice decks, one a bench, with the supplies and the 50 ohm source as includes (`supplies.spice`, `source.spice`) |
| `meas/` | Tcl measurement procedures and the post scripts of the sweep, stress and system benches |
| `design/` | the combiner's closed-form design script |
| `scripts/`, `mk/` | the sequencer's synthesis script, the results-table writer, the datasheet's table and plot writers and make rules |
| `flow/` | the sequencer's OpenROAD-flow-scripts configuration, constraints and run script |
| `signoff/` | the macro's and the stage's sign-off configurations, the locked limits and the pending list |
| `crossed/` | a configuration of the crossed corners, run by hand outside CI |
| `tests/` | tcltest suites, the sequencer's self-check, its wake-up and reset testbenches, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.rst`, with its generated table and plots), the design review table (`design_review.rst`), design failures (`failures.rst`), the drive budget (`drive_budget.rst`), the drawn stage (`layout.rst`, `stage_layout.png`), the stability probes (`stability.rst`), the sequencer and its benches (`sequencer.rst`), the crossed corners (`crossed_corners.rst`) and run times (`runtime.rst`) |
