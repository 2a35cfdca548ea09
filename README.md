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
| clock generator | `spice/sahdsm_clkgen.spice` | non-overlapping phases P1, P2 and the delayed P1D, P2D, with complements |
| bias | `spice/sahdsm_bias.spice` | Iref = VREF/R with a PMOS pass device and an NMOS-input OTA, 4-bit trim, replica currents, VSUM divider |
| first integrator | `spice/sahdsm_int1.spice`, drawn in `layout/sahdsm_int1.tcl` | Cs = Cdac = 2 pF, Cint = 16 pF a half, in 1 pF MIM units (0.5 pF units where needed); cascoded inverter, 60 µA a half; common-centroid array of 40 units in a ring of dummies, 0.186 mm² |
| second integrator | `spice/sahdsm_int2.spice` | Cs2 = 0.5 pF, Cdac2 = 0.125 pF, Cint2 = 1 pF a half; 10 µA a half |
| comparator | `spice/sahdsm_comp.spice` | StrongARM and SR latch |
| DAC selects | `spice/sahdsm_dacsel.spice` | D and the delayed phases to the DAC switch controls |
| top | `spice/sahdsm.spice` | `sahdsm_core` wires the six blocks with int1's inverter supplies as ports, `sahdsm` is the core with them on VDD (neither holds a device) |
| decimator | `rtl/sahdsm_sinc3.sv` | sinc3, R = 128, bit entering as 0 or 1, DOUT = sum − 2^20 in [−2^20, +2^20], one-clock strobe DVALID, synchronous reset RST_N; `flow/` runs the kit's stock OpenROAD flow on it (sky130hd) |
| model | `model/sahdsm_model.sv` | the loop's equations, one update a clock; int1's gain curve, settling and noise, int2's gain, settling and noise, the comparator's offset and hysteresis, all read at run time from a parameter file that `tools/model_params.py` writes at each corner (`model/README.md`) |

## Results

Run: `.ci/run` on a clean clone (HOME empty) of commit bc7c2e2 of 2026-12-23 (`make
test`: the unit tests, `make extracted` (the layout, its extraction by `signoff extract`
and the merge of its parallel fingers), then `signoff run` on `signoff/int1.toml` and
`signoff/sahdsm.toml`), 28 min on 8 cores. Both configurations ended SIGNOFF PASS: every
row (22 of 22 in `signoff/sahdsm.toml`, the project's `flow_gl_reset` among them) met at
every corner, every planted fault (3 of 3, and the layout fault of `signoff/int1.toml`)
caught. The commits after it remove a check in `tools/merge_fingers.py` that could not fire
and change documentation; `.ci/run` on a clean clone of 329d386 (those changes) ended
SIGNOFF PASS on both configurations again, every figure of `signoff/sahdsm.toml` the same
to its printed digits, in 40 min: `make times` read 183.9 bench core-minutes there, the
same benches on a slower hour (below).

The last column says what each bench simulated: "extracted int1" is int1 from its
extracted layout (Magic, capacitance only, each group of parallel fingers one instance
with m = mult = fingers, `tools/merge_fingers.py`) with every other block on its schematic;
"schematic" is a bench without int1; "model" is the real-number model
(`model/sahdsm_model.sv`) with the parameters of that corner's blocks, measured in the
same bench by short runs with int1 extracted (`tools/model_params.py`; its noise figures
are estimates from `.noise`). The rows that the specification names (schematic) (power,
iq, startup) run with int1 extracted all the same (review L2).

| row (limit) | figure | tt | ss_cold | ff_hot | bench on |
|---|---|---|---|---|---|
| sndr (≥ 80 dB) | model.sndr_db, 1 kHz at −6 dBFS, 20 kHz band | 84.44 | 84.42 | 83.64 | model |
| dr (stretch, ≥ 86 dB) | model.dr_db (unit-slope line through −70 to −40 dBFS, against a 0 dBFS sine) | 90.30 | 90.99 | 89.75 | model |
| model_agree (≤ 1 %) | whole.model_diff_pct, the model from the transistors' u1, u2 over the same 200 cycles | 0 | 0 | 0 | model and extracted int1 |
| density_typ (≤ 2 %, tt) / density (≤ 3 %) | whole.density_err_pct, +0.25 FS, 200 cycles after 20 | 0.019 | 0.017 | 0.0065 | extracted int1 |
| — | whole.density_corr_err_pct (state-corrected, R5) | 0.116 | 0.113 | 0.181 | extracted int1 |
| power (≤ 800 µW, tt) | whole.power_uw, VDD and VREF | 361 | 317 | 443 | extracted int1 |
| settle (≤ 0.1 %; stretch ≤ 0.05 %) | int1_step.settle_err_pct | 0.0117 | 0.0327 | 0.0047 | extracted int1 |
| int1_overshoot (≤ 5 %) | int1_step.overshoot_pct | 5.9e-7 | 8.5e-6 | 1.9e-7 | extracted int1 |
| — | int1_step: lowest summing node, highest output (V) | −0.061, 1.441 | −0.078, 1.323 | −0.039, 1.492 | extracted int1 |
| gain (≥ 38 dB) | int1_gain.gain_db, least over ±0.3 V | 81.8 | 82.4 | 79.6 | extracted int1 |
| — | int1_gain.gain_db_650mv, least over ±0.65 V (plan ≥ 40) | 79.6 | 80.5 | 75.9 | extracted int1 |
| cm (≤ 100 mV) | int1_cm.cm_err_mv, 100 mV input common-mode step | 20.1 | 18.9 | 20.1 | extracted int1 |
| — | int1_cm: inverter current a half (µA), int1 power (µW) | 41.0 / 41.6, 162 | 38.0 / 38.6, 142 | 45.8 / 46.3, 191 | extracted int1 |
| int2_overshoot (≤ 5 %) | int2_step.overshoot_pct | 9.4e-5 | 1.3e-5 | 8.6e-5 | schematic (no int1: int2 driven from sources through 1 kohm) |
| bias_overshoot (≤ 10 %) | bias_step.overshoot_pct | 3.7e-4 | 3.5e-4 | 3.7e-4 | schematic |
| startup (≤ 50 µs) | startup.settle_us, from zero charge, against the corner's converged level | 7.98 | 8.56 | 12.9 | extracted int1 |
| — | startup at 23–28 µs (still creeping): Iref, int1 inverter current P / N (µA) | 10.01, 39.1 / 39.5 | 9.19, 36.2 / 35.7 | 11.19, 45.1 / 45.5 | extracted int1 |
| iq (≤ 15 %) | trim.iq_err_pct, code chosen at 1.8 V, 27 C | 0.34 (code 8) | 0.59 (code 11) | 2.70 (code 3) | extracted int1 |
| iq_untrimmed (reported) | trim.untrimmed_err_pct | 0.34 | 6.43 | 16.5 | extracted int1 |
| iq_mismatch (≤ 15 %, 10 samples at tt) | trim.iq_err_pct, worst sample | 1.55 | | | extracted int1 |
| iq_untrimmed_mismatch (reported) | trim.untrimmed_err_pct, worst sample | 7.68 | | | extracted int1 |
| logic_bench (0) / logic_reset (0) | logic.failures over 176 words / logic.unknown_outputs over 1317 clocks | 0 / 0 | | | decimator RTL, Icarus |
| flow_setup_slow, flow_hold_slow (≥ 0 ns) | flow: setup / hold slack, ss 1.60 V 100 C, 5 % derate | 134.3 / 0.82 | | | routed decimator |
| flow_setup_fast, flow_hold_fast (≥ 0 ns) | flow: setup / hold slack, ff 1.95 V −40 C, 5 % derate | 150.1 / 0.26 | | | routed decimator |
| flow_route (0) | flow.route_violations (router DRC and antenna) | 0 | | | routed decimator |
| int1 alone: settle (≤ 0.1 %, `signoff/int1.toml`) | int1_alone.settle_err_pct | 0.0062 | 0.0122 | 0.0043 | extracted int1 |
| int1: DRC, LVS (`signoff/int1.toml`) | zero errors, match; area 0.186 mm² | pass | | | layout |

Planted faults, each caught in that run: the common-mode fault (int1's common-mode
feedback refreshed from VSUM, in the layout script and the schematic alike) by `spec:cm`,
cm_err 579 / 571 / 581 mV at tt / ss_cold / ff_hot; int2's DAC capacitor drawn with Cs2's
unit (c = 2) by `spec:sndr` through the model's parameters, sndr 69.6 / 68.9 / 69.7 dB;
the decimator's offset written as 2^21 by `spec:logic_bench`, 285 failures; the layout
fault (a Cs unit of the P half wired as the N half's) by LVS.

The figures moved from the CI run of cb591c6 by the netlists' rewrite alone (the bias
block's unit devices and int1's parallel fingers as one instance each, electrically the
same; design notes, "Bench cost: unit devices and fingers"): most at their printed
digits; sndr and dr inside the model's seed-to-seed spread; at ff_hot the density window
now holds 0.625 (0.630 before: one decision in 200 of the loop's 16-cycle pattern, review
R5), so model_agree reads 0 there; startup at ff_hot 11.7 → 12.9 µs, gain at ss_cold
80.7 → 82.4 dB (both sensitive to small numerical differences, as their notes show).
Power at tt reads 361 µW with int1 extracted
against 321 µW on its schematic (same measurement, before int1 was drawn); the cause was
not separated by a run (the candidates are the extracted int1's wiring and junction
capacitances on switched nodes).

On the extracted int1 its settling error is about four times the schematic's (0.0026 /
0.0100 / 0.00064 %, `docs/review.md`); at the passive crossing ff_hot_rchigh, untrimmed,
it misses the settle row (0.115 %; 0.062 % at the trim code chosen there), which
`signoff/pending` lists with its records. The extracted wiring on the summing nodes and
outputs misses the plan's 50 fF (listed).

Beside the rows, from the review's own benches (`make review`, schematic; noise is an
estimate from `.noise`): int1 noise at tt 11.3 µV rms at the input with sampled and folded
white noise (flicker 7.9 µV, inverter thermal 5.4 µV against its 5 µV budget), gate
divider ≥ 0.775 at every corner on the schematic in drawn units; every transmission gate
within its Ron·C bound at every corner; bias reference I(R)·R/VREF within 0.08 % over VDD
1.6–1.9 V; comparator resolves ±1 mV in 1.7 ns at ss_cold. The crossings of the ranges
(`make crossings`, schematic, and `make crossings-extracted`) are in `docs/review.md`. The
datasheet, with the error budget and the power by block, is `docs/datasheet.md`.

![whole modulator at tt](docs/plots/whole_tt.png)

![int1 gain against output](docs/plots/int1_gain.png)

Plots: `make plots`, from the runs above (int1 extracted); the layout plot from `make
layout-plot`. Bench times: `make times` on that CI run gives 127.1 bench core-minutes over
both configurations and the faults (startup 7.9–8.9 min a corner, whole 8.7–12.9 with the
model's parameter runs and the model (2.0–3.9 of it), trim 1.0–4.7 a corner and 16.5 over
its ten mismatch samples, model 2.5–4.6, the model fault 2.1–3.6, int1_gain 2.4–2.7,
int1_cm 1.8–2.1, the common-mode fault 1.5–1.8, the flow 2.0 on two threads, the rest
under 1.1), against 174.4 in the CI run of cb591c6. That is inside the plan's 130 with the
model, logic and flow; without them (the model bench, its fault, the flow, the logic and
`whole`'s model part, 27.8) it is 99.3, over the 90 set for the drawn int1 alone. The
figure moves with the machine's load and speed: the CI run of 9b58642 (the same benches
but trim's mean over 4 cycles, since undone) read 217.2 in 48 min, the CI run of 329d386 (the same benches) 183.9 in 40 min, and one deck (4 us of
`whole` at tt) took 27.5 s alone and 33 s each as 8 at once in the hour of bc7c2e2's run,
72 s with two other runs an hour and a half before. At two cores the benches would take
about 64 minutes if each ran as fast as here (an estimate: half the core-minutes), inside
CI's 120. Listed in `signoff/pending` (`ci_bench_minutes`).

The open items (rows not met and parts not built yet) are listed in `signoff/pending`,
which CI prints; the review's findings and their runs are in `docs/review.md`, and the
design failures met on the way in `docs/design-notes.md`.

## Use

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, Magic,
netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 (the model and the
decimator's benches), Yosys and OpenROAD with its flow in `$FLOW_HOME` (the decimator's
flow), Python 3 with NumPy, and pytest for the tests. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    make          # the main job: the whole modulator on transistors at tt (int1 from its
                  # extracted layout), DC input +0.25 FS, printing its bitstream density
                  # and power
    make test     # CI's check: the measurement tests, the layout and its extracted
                  # netlist, then signoff run on every configuration in signoff/
                  # (int1.toml, sahdsm.toml)

Other targets, all outside CI unless CI's `make test` calls them:

| target | what it does |
|---|---|
| `make layout`, `make extracted` | int1's layout (Magic in batch, into `build/layout/`), its extraction by `signoff extract` and the merge of its parallel fingers (`tools/merge_fingers.py`); nothing they write is committed |
| `make layout-plot` | `docs/plots/int1_layout.png` (KLayout in batch) |
| `make times` | each bench's wall time per corner from the last `signoff run` of each configuration, the total in bench core-minutes, and the machine's load over those runs (sampled by `make signoff`) |
| `make review` | the review's project benches (switch on-resistance, bias against supply, clock generator, comparator, DAC selects, int1 noise on the schematic) at the three corners |
| `make crossings`, `make crossings-extracted` | each block's shortest bench at the crossings of the specification's ranges (schematic); `int1_step` at the held code and `int1_cm` on the extracted int1 at the two passive crossings |
| `make settle-split CODE=13` | `int1_step` at ss, 1.7 V, 85 C on int1's schematic and on its extraction with each net group's wiring added in turn |
| `make startup` | `startup` at the three corners and at ss, 1.7 V, 85 C |
| `make power-blocks`, `make dc-gain` | power by block at tt (int1 extracted, the schematic beside); the modulator's gain error and offset from `whole` at −0.5, 0, +0.5 FS, with the model's |
| `make model-check`, `make spectrum RUN=...` | the model stepped from the transistors' state over 1024 cycles of a −6 dBFS tone; a 4096-cycle transistor spectrum with the model's SNDR on that length beside it (`docs/plots/ds_spectrum_transistors.png`) |
| `make logic`, `make flow` | the decimator's bench and reset test (Icarus); its stock OpenROAD flow |
| `make model-records`, `make model-plots` | the model's SNDR against level and its spectrum, under `build/model_records/` |
| `make error-budget`, `make datasheet RUN=...` | the error budget by model runs; `docs/datasheet.md` from the last sign-off run |
| `make plots` | the README's plots (needs matplotlib) |

After a circuit change that moves the stored bias, `tools/whole_ic.py` regenerates
`benches/whole_ic.inc` (the state `whole` starts from) and, with `--xin 0 --corner C
--layout --names both --out benches/trim_ic_C.inc`, the state `trim` starts from at each
corner.

## Layout of the repository

- `spice/` one block a file, hand-written SPICE with the reason for each size beside it
- `layout/` the Magic Tcl script that draws int1 from the kit's generators, and the plot
  script of its layout
- `benches/` ngspice decks, one a locked figure, int1's own bench (`int1_alone.sp`), the
  review's project benches (`review.toml`) and the crossings (`crossings.toml`,
  `crossings_extracted.toml`)
- `tools/meas.py` the measurements (settling, overshoot, common mode, gain, density,
  power, current, start-up); `tools/sndr.py` the SNDR and dynamic range;
  `tools/model_params.py` the model's parameter runs, `tools/model_run.py` the model's
  runner; `tools/merge_fingers.py` the finger merge of int1's extraction; `tests/` their
  tests; `tests/faults/` planted faults
- `model/` the real-number model and its tone bench; `rtl/` the decimator;
  `benches/logic/` its benches; `flow/` its flow script
- `signoff/` the sign-off configurations (`sahdsm.toml`, kind models; `int1.toml`, kind
  analog: int1's DRC, LVS, extraction and its own row), the locked limits (a byte-equal
  copy) and `pending`
- `docs/` the review table, design notes, plots, the datasheet's inputs so far;
  `docs/design_review.rst` the second review's cases
