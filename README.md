# sahdsm

sahdsm is a second-order, single-bit, switched-capacitor sigma-delta modulator on SKY130
(sky130A) for the audio channel of a MEMS microphone chip: 5.12 MHz sampling, an
oversampling ratio of 128 over a 20 kHz band, ±0.9 V differential full scale, 1.7 to 1.9 V
and −40 to 85 °C. Both integrators are pseudo-differential cascoded inverters rather than
OTAs: each input gate is AC-coupled through bias capacitors, two sets a gate, one in
service while the other is refreshed in full every cycle from replicas of a trimmed
reference current, and a switched-capacitor common-mode feedback moves the stored NMOS bias.
The summing nodes sit at VSUM ≈ 0.4 V so that the loop's switches stay on at the slow,
cold, low-supply corner. A sinc3 decimator (`rtl/sahdsm_sinc3.sv`, R = 128) turns the
bitstream into 22-bit words at 40 kS/s, and a real-number SystemVerilog model of the loop
(`model/sahdsm_model.sv`), fed at each corner by short runs of the blocks, gives the SNDR
and dynamic range.

## Block diagram

```
 INP ─┐  ┌──────────┐ u1p,u1n ┌──────────┐ u2p,u2n ┌────────────┐ D,DB
 INN ─┴─►│   int1   ├────────►│   int2   ├────────►│ comparator ├──┬──► BS (bitstream)
 VREF ──►│ Cs, Cdac │         │Cs2, Cdac2│         │ StrongARM  │  │
         └──▲──▲────┘         └──▲──▲────┘         │ + SR latch │  │
            │  └── DAC selects ──┴──┴── dacsel ◄──────────────────┘  │
 CLK ──► clkgen: P1 P1D P2 P2D and complements, to every switch      ▼
 TRIM[3:0] ─► bias: Iref = VREF/R trimmed → VBN VBP VCN VCP, VSUM   sinc3 ─► DOUT[21:0], DVALID
```

| block | file | what it is |
|---|---|---|
| clock generator | `spice/sahdsm_clkgen.spice`, drawn in `layout/sahdsm_clkgen.tcl` | non-overlapping phases P1, P2 and the delayed P1D, P2D, with complements; the two phases mirrored cells with equal driver loads |
| bias | `spice/sahdsm_bias.spice`, drawn in `layout/sahdsm_bias.tcl` | Iref = VREF/R with a cascoded PMOS pass device and an NMOS-input OTA, 4-bit trim, replica currents, VSUM divider; pass, leg and mirror units in common-centroid arrays, resistors interdigitated with end dummies |
| first integrator | `spice/sahdsm_int1.spice`, drawn in `layout/sahdsm_int1.tcl` | Cs = Cdac = 2 pF, Cint = 16 pF a half, in 1 pF MIM units (0.5 pF units where needed); cascoded inverter, 60 µA a half; common-centroid array of 40 units in a ring of dummies |
| second integrator | `spice/sahdsm_int2.spice`, drawn in `layout/sahdsm_int2.tcl` | Cs2 = 0.5 pF, Cdac2 = 0.125 pF, Cint2 = 1 pF a half in 0.125 pF units, common-centroid in a ring of dummies; 10 µA a half |
| comparator | `spice/sahdsm_comp.spice`, drawn in `layout/sahdsm_comp.tcl` | StrongARM and SR latch; input pair A B B A between dummies, halves mirrored |
| DAC selects | `spice/sahdsm_dacsel.spice`, drawn in `layout/sahdsm_dacsel.tcl` | D and the delayed phases to the DAC switch controls; one row of gates, each driver beside its pin |
| top | `spice/sahdsm.spice` | `sahdsm_core` wires the six blocks with int1's inverter supplies as ports, `sahdsm` is the core with them on VDD (neither holds a device) |
| decimator | `rtl/sahdsm_sinc3.sv` | sinc3, R = 128, bit entering as 0 or 1, DOUT = sum − 2^20 in [−2^20, +2^20], one-clock strobe DVALID, synchronous reset RST_N; `flow/` runs the kit's stock OpenROAD flow on it (sky130hd) |
| model | `model/sahdsm_model.sv` | the loop's equations, one update a clock; int1's gain curve, settling and noise, int2's gain, settling and noise, the comparator's offset and hysteresis, all read at run time from a parameter file that `tools/model_params.py` writes at each corner (`model/README.md`) |

## Results

Run: `.ci/run` on a clean clone (HOME empty) of commit 1e372b0 of 2026-12-25 (`make test`:
the unit tests, `make extracted`, then `signoff run` on the six block configurations and
on `signoff/sahdsm.toml`), 54 min on 8 cores. Every configuration ended SIGNOFF PASS:
every row of `signoff/sahdsm.toml` (22 of 22, the project's `flow_gl_reset` among them) met
at every corner, the step rows at −40, 27 and 85 C at each; each block's own row met at
the three corners; every planted fault caught.

Every bench of `signoff/sahdsm.toml` simulated the six blocks from their extracted layouts
(Magic, capacitance only, each group of parallel fingers one instance with m = mult =
fingers, `tools/merge_fingers.py`): "extracted" in the last column. "model" is the
real-number model (`model/sahdsm_model.sv`) with the parameters of that corner's blocks,
measured in the same bench by short runs on the extracted blocks (`tools/model_params.py`;
its noise figures are estimates from `.noise`). A block's own row runs that block
extracted with sources and schematic loads around it.

| row (limit) | figure | tt | ss_cold | ff_hot | bench on |
|---|---|---|---|---|---|
| sndr (≥ 80 dB) | model.sndr_db, least of 8 seeds (mean), 1 kHz at −6 dBFS, 20 kHz band, int1's distortion included | 82.64 (83.58) | 83.06 (84.00) | 82.15 (82.77) | model |
| — | int1's distortion at its input, d1_x2 / d1_x3 (the model's `dist` run, reltol 1e-4) | −4.3e-5 / 1.21e-4 | −8.8e-6 / 1.65e-4 | −4.5e-5 / 3.00e-4 | extracted |
| dr (stretch, ≥ 86 dB) | model.dr_db, least of 8 seeds (mean) | 89.28 (90.23) | 89.41 (90.61) | 89.16 (89.78) | model |
| model_agree (≤ 1 %) | whole.model_diff_pct, the model from the transistors' u1, u2 over the same 200 cycles | 1 | 0 | 1 | model and extracted |
| density_typ (≤ 2 %, tt) / density (≤ 3 %) | whole.density_err_pct, +0.25 FS, 200 cycles after 20 | 0.021 | 1.02 | 0.00409 | extracted |
| — | whole.density_corr_err_pct (state-corrected, R5) | 0.106 | 0.0981 | 0.152 | extracted |
| power (≤ 800 µW, tt) | whole.power_uw, VDD and VREF | 494 | 430 | 593 | extracted |
| settle (≤ 0.1 %; stretch ≤ 0.05 %) | int1_step.settle_err_pct at the held code, −40 / 27 / 85 C | 2.5e-04 / 9.4e-04 / 0.00458 | 0.00336 / 0.00988 / 0.0259 | 0.00289 / 0.00275 / 0.00342 | extracted |
| — | held code; int1_step.untrimmed_settle_err_pct (code 8), −40 / 27 / 85 C | 9; 1.3e-04 / 0.00125 / 0.00544 | 13; 0.00703 / 0.0196 / 0.048 | 4; 0.00239 / 0.00218 / 0.0025 | extracted |
| int1_overshoot (≤ 5 %) | int1_step.overshoot_pct, worst of the three temperatures | 0.00334 | 0.00364 | 2.5e-05 | extracted |
| gain (≥ 38 dB) | int1_gain.gain_db, least over ±0.3 V | 79.5 | 79.8 | 76.8 | extracted |
| — | int1_gain.gain_db_650mv, least over ±0.65 V (plan ≥ 40) | 78.1 | 77.8 | 74.2 | extracted |
| cm (≤ 100 mV) | int1_cm.cm_err_mv, 100 mV input common-mode step | 20.2 | 18.2 | 15.1 | extracted |
| int2_overshoot (≤ 5 %) | int2_step.overshoot_pct | 3.5e-05 | 2.8e-04 | 4.3e-05 | extracted (int2 driven from sources through 1 kohm) |
| bias_overshoot (≤ 10 %) | bias_step.overshoot_pct | 2.5e-04 | 2.4e-04 | 2.5e-04 | extracted bias |
| startup (≤ 50 µs) | startup.settle_us, from zero charge, against the run's own converged end | 8.37 | 8.17 | 8.57 | extracted |
| — | startup: end of the run (µs), spread of its last three windows (mV); Iref (µA) | 25.0, 0.43; 10.00 | 25.0, 0.46; 9.18 | 25.0, 0.49; 11.18 | extracted |
| iq (≤ 15 %) | trim.iq_err_pct, code chosen at 1.8 V, 27 C, nominal 60 µA | 0.72 (code 9) | 1.40 (code 13) | 1.59 (code 4) | extracted |
| iq_untrimmed (reported) | trim.untrimmed_err_pct | 1.91 | 10.34 | 9.82 | extracted |
| iq_mismatch (≤ 15 %, 10 samples at tt) | trim.iq_err_pct, worst sample | 3.51 |  |  | extracted |
| iq_untrimmed_mismatch (reported) | trim.untrimmed_err_pct, worst sample | 5.61 |  |  | extracted |
| logic_bench (0) / logic_reset (0) | logic.failures / logic.unknown_outputs | 0 / 0 |  |  | decimator RTL, Icarus |
| flow_setup_slow, flow_hold_slow (≥ 0 ns) | flow: setup / hold slack, ss 1.60 V 100 C, 5 % derate | 134.3 / 0.82 |  |  | routed decimator |
| flow_setup_fast, flow_hold_fast (≥ 0 ns) | flow: setup / hold slack, ff 1.95 V −40 C, 5 % derate | 150.1 / 0.26 |  |  | routed decimator |
| flow_route (0) | flow.route_violations (router DRC and antenna) | 0 |  |  | routed decimator |
| int1 alone: settle (≤ 0.1 %, `signoff/int1.toml`) | int1_alone.settle_err_pct, −40 / 27 / 85 C | 1.1e-04 / 2.2e-04 / 0.00168 | 0.00316 / 0.00484 / 0.0103 | 0.00145 / 9.8e-04 / 4.9e-05 | extracted int1 |
| int2 alone: settle (≤ 0.1 %, `signoff/int2.toml`) | int2_alone.settle_err_pct, −40 / 27 / 85 C | 4.8e-04 / 9.0e-04 / 0.00474 | 3.8e-04 / 0.00165 / 0.00767 | 9.8e-04 / 9.2e-04 / 0.00329 | extracted int2 |
| comp alone: resolve (≤ 10 ns, `signoff/comp.toml`) | comp_alone.resolve_ns, ±1 mV, −40 / 27 / 85 C | 2.47 / 2.17 / 2.1 | 4.11 / 3.17 / 2.83 | 1.65 / 1.6 / 1.63 | extracted comp |
| dacsel alone: sel_settle (≤ 10 ns, `signoff/dacsel.toml`) | dacsel_alone.sel_settle_ns after D, −40 / 27 / 85 C | 2.21 / 2.25 / 2.25 | 2.99 / 2.96 / 2.98 | 1.75 / 1.76 / 1.78 | extracted dacsel |
| clkgen alone: gap (≥ 2 ns, `signoff/clkgen.toml`) | clkgen.gap_min_ns | 4.17 | 5.37 | 3.47 | extracted clkgen |
| bias alone: ratio (≤ 1 %, `signoff/bias.toml`) | bias_ratio.ratio_err_pct, worst of eight outputs | 0.185 | 0.1 | 0.386 | extracted bias |
| DRC, LVS of the six blocks (`signoff/BLOCK.toml`) | zero errors, match | pass | | | layouts |

Areas, from each block's own run: int1 0.186 mm², bias 0.053, int2 0.047, clkgen 0.022,
dacsel 0.005, comp 0.003; the five beside int1 take 0.129 mm² against the plan's about
0.1 (`blocks_area` in `signoff/pending`). The layouts are plotted in the datasheet.

Planted faults, each caught in that run: the common-mode fault (int1's common-mode
feedback refreshed from VSUM, in the layout script and the schematic alike) by `spec:cm`,
cm_err 542 to 556 mV over the three corners; the two inner dummies of int2's array drawn as Cdac2 units
(c = 1, layout table and schematic alike) by `spec:sndr` through the model's parameters,
sndr 78.4 to 78.9 dB over the three corners; the decimator's offset written as 2^21 by
`spec:logic_bench`, 285 failures; and by LVS, a Cs unit of int1's P half
wired as the N half's, a Cdac2 unit of int2's P half entered as the N half's, a dummy of
the comparator's input pair tied to INP, and a trim-leg unit of the bias on the wrong leg.

We run int1's inverters at 60 µA a half. At 40 µA the extracted int1 missed the settling
row at the slow process's hot end (design notes, "int1 settled too slowly at the slow
process's hot end"). `int1_step` runs at the trim code that the part holds, predicted
inside the bench as `trim` predicts it, and prints the untrimmed figure beside it. With
every block drawn, power at tt is 494 µW against 438 µW with int1 alone drawn (CI run of
f39c220); the split by block is in the review runs below. The bias now has cascodes on its pass
device and legs, which its own 1 % row needed (design notes, "Drawing the five blocks").

Review runs outside CI. Power by block and gain error at tt, every block extracted, in the
CI clone of 1e372b0 after its run; the model check and the spectrum on the circuit of
f39c220, with int1 extracted and every other block on its schematic:

| run | result |
|---|---|
| power by block (`make power-blocks`) | 493.6 µW, adding up to `whole`'s 493.9 µW; int1 232 µW against the plan's 200 (`int1_power` in `signoff/pending`), the clock generator 95.9 µW and the DAC selects 26.5 µW, together inside their 150; the same bench with the blocks on their schematics stops, since the stored state holds nodes of the drawn blocks that the schematics lack |
| gain error and offset (`make dc-gain`) | +0.54 % and +0.014 % FS from `whole` at −0.5, 0, +0.5 FS; the model reads −0.002 % and −0.001 % FS |
| model against transistors, cycle by cycle (`make model-check`, 1024 cycles) | not met: the residual sits 2.6 dB below the model's noise where 10 dB are asked, and int1's gain 6 dB low reads the same (model/README.md); run at ngspice's default tolerance, so the residual includes the simulator's own error in int1's charge |
| transistor spectrum (`make spectrum`, 4096 cycles, 6.25 kHz at −6 dBFS) | SNDR 74.6 dB, HD3 −75.1 dBc, HD2 −84.2 dBc; the model on the same length 83.7 dB least and 85.9 dB mean of 8 seeds (sd 2.2 dB); run at ngspice's default tolerance, whose own error in int1's charge reads as harmonics near −80 dBc, so its HD3 and SNDR include that error |
| int1 noise (`make review`, schematic, an estimate from `.noise`) | 11.0 µV rms at the input, flicker 7.5 µV, inverter thermal 5.3 µV against its 5 µV budget |

At ngspice's default reltol of 1e-3, int1's charge carries about 300 ppm of full scale a
cycle of the simulator's own error, which reads as harmonics of the tone; neither record
above has been run at a tighter tolerance. At reltol 1e-5, int1's own error on a 1 kHz,
−6 dBFS tone at ss_cold (`make int1-tone CORNER=ss_cold`, every block extracted, circuit
of d1f66d6) reads HD3 −100.3 dBc and HD2 −116.0 dBc (design notes, "The third harmonic in
int1's charge was the simulator's"). The model takes int1's distortion at its input
(d1_x2, d1_x3 in the table above, at reltol 1e-4), so the sndr row reads it.
`model_check` and `int1_distortion` stay in `signoff/pending` until the two records run
at reltol 1e-5.

![whole modulator at tt](doc/plots/whole_tt.png)

![int1 gain against output](doc/plots/int1_gain.png)

Plots: `make plots`, from the CI run above (every block extracted); the layout plots from
`make layout-plot`. Bench times: `make times` on that CI run gives 205.9 bench
core-minutes over the seven configurations and the faults (`signoff/sahdsm.toml` 195.9,
the six blocks' own 10.0), with a 1-minute load mean of 4.09 and a peak of 8.16 on 8 cores
over its 51.6 minutes of runs. That is over the plan's 130 (`ci_bench_minutes` in
`signoff/pending`, with the breakdown). The same benches read 190.5 in the CI run of
d1f66d6 and 184.9 in a second clean-clone run of 429ba04 (every figure the same, 48 min),
so the figure moves with the machine by about 11 %. On two cores the run would take at
least 96 to 106 minutes (the two runs' 191.2 and 212.6 minutes of user and system time
over two cores, an estimate, not a measurement), more where the runs do not fill both
cores: near CI's 120 minutes, or over it.

The open items (rows not met and parts not built yet) are listed in `signoff/pending`,
which CI prints. The review's findings are in `doc/design_review.rst`, one row each; their
runs and figures, and the design failures met on the way, are in `doc/design-notes.md`.

## Use

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, Magic,
netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 (the model and the
decimator's benches), Yosys and OpenROAD with its flow in `$FLOW_HOME` (the decimator's
flow), Python 3 with NumPy, and pytest for the tests. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    make          # the main job: the whole modulator on transistors at tt (every block
                  # from its extracted layout), DC input +0.25 FS, printing its bitstream
                  # density and power
    make test     # CI's check: the measurement tests, the layouts and their extracted
                  # netlists, then signoff run on every configuration in signoff/
                  # (each block's own, and sahdsm.toml)

Other targets, all outside CI unless CI's `make test` calls them:

| target | what it does |
|---|---|
| `make layout`, `make extracted` | every block's layout (Magic in batch, into `build/layout/`), its extraction by `signoff extract` and the merge of its parallel fingers (`tools/merge_fingers.py`); nothing they write is committed |
| `make wiring` | each block's extracted wiring on the nets whose loads the schematics once estimated (`layout/wire_estimates.csv`) |
| `make layout-plot` | `doc/plots/BLOCK_layout.png` for every block (KLayout in batch) |
| `make times` | each bench's wall time per corner from the last `signoff run` of each configuration, the total in bench core-minutes, and the machine's load over those runs (sampled by `make signoff`) |
| `make review` | the review's project benches (switch on-resistance, bias against supply, clock generator, comparator, DAC selects, int1 noise on the schematic) at the three corners |
| `make crossings`, `make crossings-extracted` | each block's shortest bench at the crossings of the specification's ranges (schematic); `int1_step` at the held code and `int1_cm` on the extracted int1 at the two passive crossings |
| `make settle-split CODE=13` | `int1_step` at ss, 1.7 V, 85 C on int1's schematic and on its extraction with each net group's wiring added in turn |
| `make startup` | `startup` at the three corners and at ss, 1.7 V, 85 C |
| `make power-blocks`, `make dc-gain` | power by block at tt, every block extracted (its schematic half stops on the drawn blocks' stored nodes); the modulator's gain error and offset from `whole` at −0.5, 0, +0.5 FS, with the model's |
| `make model-check`, `make spectrum RUN=...` | the model stepped from the transistors' state over 1024 cycles of a −6 dBFS tone; a 4096-cycle transistor spectrum with the model's SNDR on that length beside it (`doc/plots/ds_spectrum_transistors.png`) |
| `make int1-tone CORNER=...` | int1's own error on the 1 kHz, −6 dBFS tone, fitted cycle by cycle over 8 segments of the tone's period run side by side, its second and third harmonics, at reltol 1e-5 and at ngspice's default |
| `make logic`, `make flow` | the decimator's bench and reset test (Icarus); its stock OpenROAD flow |
| `make model-records`, `make model-plots` | the model's SNDR against level and its spectrum, under `build/model_records/` |
| `make error-budget`, `make datasheet RUN=...` | the error budget by model runs; `doc/datasheet.md` from the last sign-off run |
| `make plots` | the README's plots (needs matplotlib) |

After a circuit change that moves the stored bias, `tools/whole_ic.py` regenerates
`benches/whole_ic.inc` (the state `whole` starts from) and, with `--xin 0 --corner C
--layout --names both --out benches/trim_ic_C.inc`, the state `trim` starts from at each
corner.

## Layout of the repository

- `spice/` one block a file, hand-written SPICE with the reason for each size beside it
- `layout/` one Magic Tcl script a block, drawing it from the kit's generators with the
  procedures of `draw.tcl`; the plot script; the schematics' former wire-load estimates
- `benches/` ngspice decks, one a locked figure, each block's own bench (`BLOCK_alone.sp`,
  `clkgen.sp`, `bias_ratio.sp`), the
  review's project benches (`review.toml`) and the crossings (`crossings.toml`,
  `crossings_extracted.toml`)
- `tools/meas.py` the measurements (settling, overshoot, common mode, gain, density,
  power, current, start-up); `tools/sndr.py` the SNDR and dynamic range;
  `tools/model_params.py` the model's parameter runs, `tools/int1_dist.py` the schedule and
  reading of its int1 distortion run, `tools/model_run.py` the model's runner;
  `tools/int1_error.py` int1's own error on a tone; `tools/merge_fingers.py` the finger
  merge of the extractions, `tools/wiring.py` the wiring table; `tests/` their tests;
  `tests/faults/` planted faults
- `model/` the real-number model and its tone bench; `rtl/` the decimator;
  `benches/logic/` its benches; `flow/` its flow script
- `signoff/` the sign-off configurations (`sahdsm.toml`, kind models; one of kind analog
  for each block, `int1.toml` to `bias.toml`: its DRC, LVS, extraction and its own row),
  the locked limits (a byte-equal copy) and `pending`
- `doc/` the review table (`design_review.rst`), the design notes, the datasheet and its
  inputs, plots
