# sahdsm

sahdsm is a second-order, single-bit, switched-capacitor sigma-delta modulator on SKY130
(sky130A) for the audio channel of a MEMS microphone chip: 5.12 MHz sampling, an
oversampling ratio of 128 over a 20 kHz band, ±0.9 V differential full scale, 1.7 to 1.9 V
and −40 to 85 °C. Both integrators are pseudo-differential cascoded inverters rather than
OTAs: each input gate is AC-coupled through bias capacitors, two sets a gate, one in
service while the other is refreshed in full every cycle from replicas of a trimmed
reference current, and a switched-capacitor common-mode feedback moves the stored NMOS bias.
The summing nodes sit at VSUM ≈ 0.4 V so that the loop's switches stay on at the slow,
cold, low-supply corner. A sinc3 decimator (to come) turns the bitstream into 22-bit words.

## Block diagram

```
 INP ─┐  ┌──────────┐ u1p,u1n ┌──────────┐ u2p,u2n ┌────────────┐ D,DB
 INN ─┴─►│   int1   ├────────►│   int2   ├────────►│ comparator ├──┬──► BS (bitstream)
 VREF ──►│ Cs, Cdac │         │Cs2, Cdac2│         │ StrongARM  │  │
         └──▲──▲────┘         └──▲──▲────┘         │ + SR latch │  │
            │  └── DAC selects ──┴──┴── dacsel ◄──────────────────┘  │
 CLK ──► clkgen: P1 P1D P2 P2D and complements, to every switch      ▼
 TRIM[3:0] ─► bias: Iref = VREF/R trimmed → VBN VBP VCN VCP, VSUM      sinc3 (to come)
```

| block | file | what it is |
|---|---|---|
| clock generator | `spice/sahdsm_clkgen.spice` | non-overlapping phases P1, P2 and the delayed P1D, P2D, with complements |
| bias | `spice/sahdsm_bias.spice` | Iref = VREF/R with a PMOS pass device and an NMOS-input OTA, 4-bit trim, replica currents, VSUM divider |
| first integrator | `spice/sahdsm_int1.spice`, drawn in `layout/sahdsm_int1.tcl` | Cs = Cdac = 2 pF, Cint = 16 pF a half, in 1 pF MIM units (0.5 pF units where needed); cascoded inverter, 40 µA a half; common-centroid array of 40 units in a ring of dummies, 0.186 mm² |
| second integrator | `spice/sahdsm_int2.spice` | Cs2 = 0.5 pF, Cdac2 = 0.125 pF, Cint2 = 1 pF a half; 10 µA a half |
| comparator | `spice/sahdsm_comp.spice` | StrongARM and SR latch |
| DAC selects | `spice/sahdsm_dacsel.spice` | D and the delayed phases to the DAC switch controls |
| top | `spice/sahdsm.spice` | `sahdsm_core` wires the six blocks with int1's inverter supplies as ports, `sahdsm` is the core with them on VDD (neither holds a device) |

## Results

Run: `.ci/run` on a clean clone (HOME empty) of commit a69cd50 of 2026-12-23, the first
with int1 drawn (`make test`: the unit tests, `make layout`, then `signoff run` on
`signoff/int1.toml` and `signoff/sahdsm.toml`), 49 min on 8 cores. `signoff/int1.toml`
ended SIGNOFF PASS. `signoff/sahdsm.toml` ended SIGNOFF FAIL: signoff voided every run of
`whole`, whose stored state named 30 nets inside int1's halves as the schematic does, which
the extracted netlist does not (design notes, "The stored state missed int1's inner nets").
The state was mended in the next commit, and `whole` was then run alone at each corner
(`signoff sim signoff/sahdsm.toml whole --corner C`, int1 extracted): its figures below are
from those runs, every other figure from the CI run. No clean-clone CI run of the final
commit was made before this landing. Every row that is built is met at every corner; the
model, decimator and flow rows are open in `signoff/pending`.

The last column says what each bench simulated: "extracted int1" is int1 from its
extracted layout (Magic, capacitance only) with every other block on its schematic;
"schematic" is a bench without int1. The rows that the specification names (schematic)
(power, iq, startup) run with int1 extracted all the same (review L2). No figure comes from
the model yet; the figures of before int1 was drawn are in `docs/review.md`.

| row (limit) | figure | tt | ss_cold | ff_hot | bench on |
|---|---|---|---|---|---|
| density_typ (≤ 2 %, tt) / density (≤ 3 %) | whole.density_err_pct, +0.25 FS, 200 cycles after 20 | 0.019 | 0.017 | 1.01 | extracted int1 |
| — | whole.density_corr_err_pct (state-corrected, R5) | 0.116 | 0.113 | 0.159 | extracted int1 |
| power (≤ 800 µW, tt) | whole.power_uw, VDD and VREF | 361 | 317 | 444 | extracted int1 |
| settle (≤ 0.1 %; stretch ≤ 0.05 %) | int1_step.settle_err_pct | 0.0117 | 0.0325 | 0.0047 | extracted int1 |
| int1_overshoot (≤ 5 %) | int1_step.overshoot_pct | 5.9e-7 | 8.5e-6 | 1.9e-7 | extracted int1 |
| — | int1_step: lowest summing node, highest output (V) | −0.061, 1.441 | −0.078, 1.323 | −0.039, 1.492 | extracted int1 |
| gain (≥ 38 dB) | int1_gain.gain_db, least over ±0.3 V | 81.8 | 80.7 | 79.5 | extracted int1 |
| — | int1_gain.gain_db_650mv, least over ±0.65 V (plan ≥ 40) | 79.3 | 80.2 | 75.9 | extracted int1 |
| cm (≤ 100 mV) | int1_cm.cm_err_mv, 100 mV input common-mode step | 19.8 | 18.6 | 19.7 | extracted int1 |
| — | int1_cm: inverter current a half (µA), int1 power (µW) | 40.9 / 41.5, 162 | 37.8 / 38.4, 141 | 45.3 / 45.8, 189 | extracted int1 |
| int2_overshoot (≤ 5 %) | int2_step.overshoot_pct | 9.4e-5 | 1.3e-5 | 5.8e-5 | extracted int1 |
| bias_overshoot (≤ 10 %) | bias_step.overshoot_pct | 3.7e-4 | 3.5e-4 | 3.7e-4 | schematic |
| startup (≤ 50 µs) | startup.settle_us, from zero charge | 7.98 | 8.56 | 11.7 | extracted int1 |
| — | startup: Iref, int1 inverter current P / N (µA) | 10.01, 40.9 / 40.2 | 9.19, 37.4 / 37.6 | 11.19, 45.7 / 46.3 | extracted int1 |
| iq (≤ 15 %) | trim.iq_err_pct, code chosen at 1.8 V, 27 C | 0.10 (code 8) | 4.8 (code 12) | 1.2 (code 3) | extracted int1 |
| iq_untrimmed (reported) | trim.untrimmed_err_pct | 0.10 | 4.3 | 13.8 | extracted int1 |
| iq_mismatch (≤ 15 %, 10 samples at tt) | trim.iq_err_pct, worst sample | 1.66 | | | extracted int1 |
| iq_untrimmed_mismatch (reported) | trim.untrimmed_err_pct, worst sample | 11.2 | | | extracted int1 |
| int1 alone: settle (≤ 0.1 %, `signoff/int1.toml`) | int1_alone.settle_err_pct | 0.0062 | 0.0122 | 0.0043 | extracted int1 |
| int1: DRC, LVS (`signoff/int1.toml`) | zero errors, match; area 0.186 mm² | pass | | | layout |
| sndr, dr, model_agree | model | not built yet | | | |
| logic_*, flow_* | decimator | not built yet | | | |

Planted faults, each caught in that run: the common-mode fault (int1's common-mode
feedback refreshed from VSUM, in the layout script and the schematic alike) by `spec:cm`,
cm_err 654 / 655 / 647 mV at tt / ss_cold / ff_hot; the layout fault (a Cs unit of the P half wired as the N half's) by LVS.

At ff_hot the density window holds one 1 more than 0.625 (0.630): 1.0 % is the term that
a 200-cycle window of the loop's 16-cycle pattern can read by its start alone (review R5),
and the state-corrected figure beside it reads 0.16 %. Power at tt reads 361 µW with int1
extracted against 321 µW on its schematic (same measurement, before int1 was drawn); the
cause was not separated by a run (the candidates are the extracted int1's wiring and
junction capacitances on switched nodes).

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
(`make crossings`, schematic, and `make crossings-extracted`) are in `docs/review.md`.

![whole modulator at tt](docs/plots/whole_tt.png)

![int1 gain against output](docs/plots/int1_gain.png)

Plots: `make plots`, from the runs above (int1 extracted); the layout plot from `make
layout-plot`. Bench times: `make times` on the CI run gives 298 bench core-minutes over
both configurations and the planted fault (startup 34–38 min a corner, whole 18–24, trim
2–13 a corner and 35.5 over its ten mismatch samples, int1_cm 6–7, int1_gain 6–7, the
fault's int1_cm 4–4.5, the rest under 3.5). That is over the plan's 90 and would take about
150 minutes on two cores, over CI's 120: listed in `signoff/pending` (`ci_bench_minutes`).

The open items (rows not met and parts not built yet) are listed in `signoff/pending`,
which CI prints; the review's findings and their runs are in `docs/review.md`, and the
design failures met on the way in `docs/design-notes.md`.

## Use

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, Magic,
netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest for
the tests. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    make          # the main job: the whole modulator on transistors at tt (int1 from its
                  # extracted layout), DC input +0.25 FS, printing its bitstream density
                  # and power
    make test     # CI's check: the measurement tests, the layout, then signoff run on
                  # every configuration in signoff/ (int1.toml, sahdsm.toml)

Other targets: `make layout` draws the first integrator (Magic in batch, into `build/layout/`;
nothing it writes is committed); `make layout-plot` redraws `docs/plots/int1_layout.png`
(KLayout in batch); `make times` prints each bench's wall time per corner from the last
`signoff run` of each configuration and the total (review R4, L5); `make review` runs the
review's project benches (switch on-resistance, bias against supply, clock generator,
comparator, DAC selects, and int1 noise on the schematic) at the three corners; `make
crossings` runs each block's shortest bench at the crossings of the specification's ranges
(schematic) and `make crossings-extracted` int1_step and int1_cm on the extracted int1 at
the two passive crossings; `make plots` redraws the plots above (needs matplotlib);
`tools/whole_ic.py` regenerates `benches/whole_ic.inc` and (with `--xin 0 --out
benches/trim_ic.inc`) the stored states that `whole` and `trim` start from, after a circuit
change.

## Layout of the repository

- `spice/` one block a file, hand-written SPICE with the reason for each size beside it
- `layout/` the Magic Tcl script that draws int1 from the kit's generators, and the plot
  script of its layout
- `benches/` ngspice decks, one a locked figure, int1's own bench (`int1_alone.sp`), the
  review's project benches (`review.toml`) and the crossings (`crossings.toml`,
  `crossings_extracted.toml`)
- `tools/meas.py` the measurements (settling, overshoot, common mode, gain, density,
  power, current, start-up); `tests/` their tests; `tests/faults/` planted faults
- `signoff/` the sign-off configurations (`sahdsm.toml`, kind models; `int1.toml`, kind
  analog: int1's DRC, LVS, extraction and its own row), the locked limits (a byte-equal
  copy) and `pending`
- `docs/` the review table, design notes, plots, the datasheet's inputs so far;
  `docs/design_review.rst` the second review's cases
