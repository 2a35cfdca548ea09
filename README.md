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
| first integrator | `spice/sahdsm_int1.spice` | Cs = Cdac = 2 pF, Cint = 16 pF a half; cascoded inverter, 40 µA a half |
| second integrator | `spice/sahdsm_int2.spice` | Cs2 = 0.5 pF, Cdac2 = 0.125 pF, Cint2 = 1 pF a half; 10 µA a half |
| comparator | `spice/sahdsm_comp.spice` | StrongARM and SR latch |
| DAC selects | `spice/sahdsm_dacsel.spice` | D and the delayed phases to the DAC switch controls |
| top | `spice/sahdsm.spice` | wires the six blocks (holds no device) |

## Results

Schematic figures are from the transistor netlists with estimated wire loads; no block is
drawn yet and there is no model yet. Each figure names its corner and the run that made it
(`signoff run signoff/sahdsm.toml`, the CI run, unless another run is named).

RESULTS_TABLE

The open items (rows not met and parts not built yet) are listed in `signoff/pending`,
which CI prints; the review's findings and their runs are in `docs/review.md`, and the
design failures met on the way in `docs/design-notes.md`.

## Use

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice 45, the sky130A
kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest for the tests. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    make          # the main job: the whole modulator on transistors at tt, DC input
                  # +0.25 FS, printing its bitstream density and power
    make test     # CI's check: the measurement tests, then signoff run on signoff/sahdsm.toml

Other targets: `make times` prints each bench's wall time per corner from the last
`signoff run` (review R4); `make review` runs the project benches of the review (switch
on-resistance, bias against supply, int1 noise) at the three corners.

## Layout of the repository

- `spice/` one block a file, hand-written SPICE with the reason for each size beside it
- `benches/` ngspice decks, one a locked figure, plus the review's project benches
- `tools/meas.py` the measurements (settling, overshoot, common mode, gain, density,
  power, current, start-up); `tests/` their tests; `tests/faults/` planted faults
- `signoff/` the sign-off configuration, the locked limits (a byte-equal copy) and
  `pending`
- `docs/` the review table, design notes; `doc/design_review.rst` the second review's cases
