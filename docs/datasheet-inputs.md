# Datasheet inputs

Figures that the datasheet (not built yet, `signoff/pending`) takes beside the rows, each
with the run that made it. All are schematic with estimated wire loads.

## First integrator: excursions on a full-scale step

`int1_step` prints the lowest and highest voltage of either half's summing node (XP, XN)
and output (OUTP, OUTN) over the step's phase 2 (from CLK's fall after the step's phase 1
to the end of the stretched phase 2), from ngspice `meas min/max` on the simulator's points
(time step at most 0.5 ns). Runs: `signoff sim signoff/sahdsm.toml int1_step --corner C`
for the locked corners, `signoff sim benches/crossings.toml int1_step --corner C` for the
crossings (`make crossings`).

| corner | vx_min_v | vx_max_v | vout_min_v | vout_max_v |
|---|---|---|---|---|
FIGS_EXTREMES

The lowest summing-node value is the P half's, at the start of phase 2 (the N half's
output is the highest one at the same instant); what they mean for the junctions and the
cascodes is in `docs/design-notes.md` ("int1 summing-node and output excursions").
