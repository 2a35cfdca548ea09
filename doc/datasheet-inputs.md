# Datasheet inputs

Figures that the datasheet (not built yet, `signoff/pending`) takes beside the rows, each
with the run that made it, each table saying whether int1 was its schematic (with the
estimated wire loads of then) or its extracted layout.

## First integrator: excursions on a full-scale step

`int1_step` prints the lowest and highest voltage of either half's summing node (XP, XN)
and output (OUTP, OUTN) over the step's phase 2 (from CLK's fall after the step's phase 1
to the end of the stretched phase 2), from ngspice `meas min/max` on the simulator's points
(time step at most 0.5 ns; runs with a 0.2 ns cap read them within 1.1, 2.4 and 5.4 mV
at tt, ss_cold and ff_hot). Runs: `signoff sim signoff/sahdsm.toml int1_step --corner C`
for the locked corners, `signoff sim benches/crossings.toml int1_step --corner C` for the
crossings (`make crossings`).

| corner | vx_min_v | vx_max_v | vout_min_v | vout_max_v |
|---|---|---|---|---|
| tt | -0.127 | 0.879 | 0.269 | 1.485 |
| ss_cold | -0.146 | 0.744 | 0.256 | 1.352 |
| ff_hot | -0.101 | 0.960 | 0.292 | 1.562 |
| ff_hot_lowvdd | -0.094 | 0.891 | 0.299 | 1.488 |
| ss_cold_rclow | -0.083 | 0.784 | 0.320 | 1.381 |
| ff_hot_rchigh | -0.151 | 0.987 | 0.241 | 1.591 |

In every run above the lowest summing-node value is the P half's and the highest output
the N half's (the kick at the start of phase 2, review N2). What they mean for the
junctions and the cascodes is in `doc/design-notes.md` ("int1 summing-node and output
excursions"). Not run: mismatch samples.

The same figures with int1 from its extracted layout, at the locked corners, from the CI
run that the README names (`signoff run signoff/sahdsm.toml`):

| corner | vx_min_v | vx_max_v | vout_min_v | vout_max_v |
|---|---|---|---|---|
| tt | -0.061 | 0.844 | 0.346 | 1.441 |
| ss_cold | -0.078 | 0.722 | 0.330 | 1.323 |
| ff_hot | -0.039 | 0.900 | 0.361 | 1.492 |

The extracted int1 kicks less far in these runs (no run separated the cause); the
schematic's figures above remain the bounds to design against.
