# sahdsm real-number model

`sahdsm_model.sv` is the behavioural model of the modulator in real-number
SystemVerilog (`iverilog -g2012`; `tests/test_model.py` passed under Icarus 13
and under Debian's Icarus 12 package, which gave the same bitstream with noise
on). `tb_model.sv` drives one or several copies of it in one run, or steps it
from given states; `tools/model_run.py` compiles and runs them and measures the
bitstreams with `tools/sndr.py`. Every figure of the model is read at run time
from a parameter file; none is typed into it.

## The loop

x, u and v are normalised to VREF; one update a rising clock edge (plan,
section 1, with the non-ideal terms of the model's interface):

    v[n]    = +1 if vref*u2[n] >= cmp_offset_v + (last ? -1 : +1)*cmp_hyst_v/2, else -1
    e1[n]   = g1_e(u1[n]*vref)/vref     int1's summing-node error, ~ -u1/A1
    d1[n]   = d1_x2*x[n]^2 + d1_x3*x[n]^3  int1's static distortion at its input
    eps1    = s1_err ** (i1_ua/s1_i_ua)  settling: ln(error) scales with the current
    u1[n+1] = u1[n] + a1*(1 - eps1)*(x[n] + w1[n] - v[n]) + a1*e1[n] + a1*d1[n]
    u2[n+1] = u2[n]*(1 - a2/A2) + a2*(1 - s2_err)*(u1[n] + w2[n] - c2*v[n]),  A2 = 10^(g2_gain_db/20)

The comparator decides on the old u2; `bs` is 1 when v = +1 (DAC at +FS).
The three equations are the model's functions `decision`, `next_u1` and
`next_u2`; the clocked loop calls them, and so does the testbench's step mode,
so the check against the transistors runs the very equations of the loop.
`g1_e` is int1's gain curve (summing-node voltage against output, from
`int1_gain`), interpolated linearly in u1 and held flat beyond its end points,
so the int1 pole is 1 - a1/A1 at each swing and a gain that falls with swing
gives the third harmonic that one gain figure would hide (review case 1).
`d1` is what int1 does to its input charge beyond that curve, measured at DC
levels through the 1 kohm sources (the `dist` run of `tools/model_params.py`).

Reset (`rst_n` low at a rising edge, synchronous) sets u1, u2 to the start
state (`+u1_0`, `+u2_0`, default 0), the last decision to v = -1 and `bs` to
0. The first edge after reset decides on u2_0.

## Testbench

`tb_model.sv` takes the number of models as its parameter `RECORDS`
(`iverilog -Ptb_model.RECORDS=N`); model k is built with `INDEX = k` and reads
its seed from `+seed<k>=`, so every record of a run has its own noise. A model
built without `INDEX` (the decimator's bench) reads `+seed=`.

| plusarg | meaning |
|---|---|
| `+params=FILE` | the parameter file, read by each model |
| `+mode=tone`, `dc` or `step` | a sine `amp sin(2 pi f n / fs)`, a DC level `amp`, or single steps |
| `+amp<k>=R`, `+seed<k>=N` | record k's amplitude (peak, or the DC level, of VREF) and seed |
| `+freq=R`, `+cycles=N` | the tone's frequency in Hz and the cycles after reset, one line each |
| `+u1_0=R`, `+u2_0=R` | the start state at reset, normalised to VREF, shared by every model |
| `+out=FILE` | one line a cycle, one 0/1 a record, record 0 last (mode step: one line a step) |
| `+flicker=FILE` | record 0's int1 input noise w1 of each cycle, in V differential |
| `+in=FILE` | mode step: one line `u1 u2 x v` a step; the output line is `u1_next u2_next v_model` without noise, the decision taken with the previous line's v as the last one |

Two reset cycles at x = 0 come first; cycle n = 0 is the first rising edge
with `rst_n` high, the model's first decision on its start state.

## Parameter file

One `name value` a line, `#` starts a comment (also after a value), SI units.
The names are those of the interface: `vref_v a1 a2 c2 g1_n g1_u_K g1_e_K s1_err
s1_i_ua i1_ua n1_white_v n1_flicker_v2 g2_gain_db s2_err n2_white_v
cmp_offset_v cmp_hyst_v d1_x2 d1_x3`. The model stops with `$fatal` when the file is
missing or unreadable, a name is missing, unknown or given twice, a line has no
value or more than a name and a value, `g1_n` is outside 2 .. 64 or not an
integer, the curve's `g1_u_K` do not increase or a point lies beyond `g1_n`,
or a figure is out of its range (vref_v <= 0, a settling error outside
[0, 1), a current <= 0, a noise < 0). A hysteresis below 0 is taken as
measured: it favours a change of decision.

`n1_flicker_v2` is K of the one-sided density K/f (V^2/Hz, differential, as
ngspice's `.noise` gives it): K = (band flicker in V rms)^2 / ln(20 kHz / 20 Hz).
`n1_white_v` and `n2_white_v` are rms a sample: white noise of variance s^2 a
sample has the one-sided density 2 s^2/fs, of which 2 x 20 kHz / fs = 1/128
falls in the band.

`tests/cases/` holds the model's parameter files:

| file | what |
|---|---|
| `model_ideal.params` | the ideal loop: plan coefficients, no error, no noise |
| `model_gain40.params` | the ideal loop with 40 dB of flat gain in int1 (g1_e = -u1/100) and int2 |
| `model_noise.params` | the ideal loop with noise at about the plan's budgets (int1 white 109 µV a sample, flicker K = 9.27e-12 V^2, int2 white 200 µV) |
| `model_nonideal.params` | every non-ideal term at once (three-point curve, settling, int2 gain, offset, hysteresis, int1 distortion), no noise |

## Noise

w1 = int1's white noise + flicker, w2 = int2's white noise, all Gaussian from
one generator (the standard's `$random` with its state set by `+seed`, default
1, through the Box-Muller transform), drawn in a fixed order: the same seed
gives the same bitstream.

The flicker is a ladder of 13 first-order (AR(1)) sources with corners
f_k = 2 Hz x sqrt(10)^k, k = 0 .. 12 (2 Hz to 2 MHz), each of variance
s^2 = K ln(sqrt 10). A Lorentzian of variance s^2 and corner f_k has the
one-sided density (2 s^2/(pi f_k))/(1 + (f/f_k)^2); a geometric ladder of ratio
r with s^2 = K ln r sums to K/f between its end corners. Each source starts
from its stationary distribution. To keep Icarus's time a cycle low the
sources with corners up to 6.3 kHz are updated once every 16 cycles and held
(their density shaped by sinc^2(f/320 kHz), -0.06 dB at 20 kHz), those at 20,
63 and 200 kHz every cycle, and the two at 632 kHz and 2 MHz, flat in the band,
are drawn as white noise of the same density in the band and added to int1's
white draw. Summed by formula (the AR(1) densities, holds included) the ladder
is within 0.15 dB of K/f over 20 Hz .. 20 kHz (-0.15 dB at 20 Hz, +0.01 dB at
20 kHz). `tests/test_model.py` checks the model's own output: over 2^19 cycles
the power in 312.5 Hz .. 2.5 kHz and in 2.5 .. 20 kHz against K ln 8.

## Measurement (`tools/sndr.py`)

The `model` bench's tone is exactly 1 kHz at fs = 5.12 MHz. The bench drops
the first 1024 decisions (start-up) and measures the next 66 560 (13 periods,
the tone in bin 13 of 76.92 Hz bins): periodic Hann window, power spectrum,
signal = the tone's bin ±2, noise and distortion = every other bin from bin 3
to the 20 kHz brick wall (bin 260), DC and its two bins above excluded, no bin
extrapolated into the excluded ones (white noise reads 0.12 dB above its ratio
over the full band, 253 bins counted of 260).

Dynamic range: the SNDR line at low levels, SNDR = level + DR with unit slope,
fitted by least squares to the readings at -70, -60, -50 and -40 dBFS; DR is
the level below 0 dBFS (a sine of amplitude VREF) where that line reaches
0 dB SNDR, DR = mean(SNDR_i - level_i).

## Figures

The `model` bench prints `sndr_db` and `dr_db` as the least over the 8 fixed
seeds 1 to 8, with their mean and spread (largest less least) beside, so that
one seed's luck cannot carry a row: one parameter file read 84.44, 84.32 and
83.25 dB with seeds 1, 2 and 3. Its 40 records (the -6 dBFS tone and the four
levels of the dynamic range, for each seed) run as 40 models in one Icarus call.
Runs of `python3 tools/model_run.py model --params FILE` (seeds 1 to 8), model:

| parameter file | sndr_db (least, mean, spread) | dr_db (least, mean, spread) | wall time of the call |
|---|---|---|---|
| `model_ideal.params` | 84.70, 84.70, 0 | 89.33, 89.33, 0 | 41 s |
| `model_gain40.params` | 84.56, 84.56, 0 | 89.85, 89.85, 0 | 32 s |
| `model_noise.params` | 82.75, 83.25, 1.35 | 88.99, 89.75, 2.25 | 94 s |
| `model_nonideal.params` | 65.33, 65.33, 0 | 83.89, 83.89, 0 | 46 s |
| tt, int1 extracted (the `model` bench's own file) | 83.25, 84.06, 1.45 | 89.55, 90.23, 1.52 | 90 s |

The last file was written by `signoff sim signoff/sahdsm.toml model --corner tt`
on the circuit of 40c93aa; its seed 1 reads 84.44 and 90.30 dB, as the bench read
with one seed. The files without noise read alike at every seed. The plan's
figures (architecture, section 1) are 85 dB ideal and 83.4 to 83.8 dB with 40 dB
gains. A loop without noise is tonal: a change of level of 0.25 dB moves its
reading by up to 1.5 dB, so at -6 dBFS alone the 40 dB file reads only 0.14 dB
below the ideal one. Over the five levels -7 to -5 dBFS (the mean
noise-to-signal ratio) the ideal file reads 84.95 dB and the 40 dB file 83.59 dB
(`tests/test_model.py`).

Review case 1 (`doc/design_review.rst`): an int1 curve of incremental gain
50 dB at the centre falling to 38 dB at ±0.3 V reads 73.4 dB SNDR at -6 dBFS
with its third harmonic at -75.0 dBc; the flat 38 dB reads 84.1 dB and
-118.7 dBc (model, test run).

## Check against the transistors

The density row compares 200 decisions at DC, which a model with a wrong leak
or a wrong noise still meets. So the model is also checked one cycle at a time
on a transistor record (`make model-check`, outside CI; 42 minutes of one core at
ngspice's default tolerance, not timed at the 1e-5 that it now sets):

- **Record.** `benches/whole_tone.sp` runs the whole modulator on transistors,
  int1 extracted, with a 6.25 kHz tone at -6 dBFS through 1 kohm a side, from
  the stored state of `whole`, for 20 lead-in cycles and 1026 more, at reltol
  1e-5 (the runs below were made at ngspice's default 1e-3).
- **States.** u1, u2 and the decision are read 0.5 ns before each fall of P1.
  int1's input x is the mean of the source's INP - INN at that fall and at the
  fall of P2 after it (the top-plate switches open there), over VREF.
- **Prediction.** The model's own equations (`next_u1`, `next_u2`, through the
  testbench's step mode) take each state with the transistors' decision and
  predict the next, without noise. The residuals r1, r2 are the transistors'
  next state less the prediction.
- **Referred to the input.** e[n] = r1[n]/a1 + (r2[n+1] - r2[n])/(a1 a2): the
  input that would move the model's loop as the residuals do.
- **In the band.** Periodic Hann window over the record, bins 1 to 20 kHz
  (4 bins at 1024 cycles). The part of e that an offset and a two-tap filter of
  x explain is fitted on those bins and split off: a gain or phase error of the
  signal moves no SNDR and is printed apart (`residual_signal_dbfs`). The fit
  also takes a share of any noise, so the rest is divided by the share that
  white noise keeps; white noise then reads its own in-band power.
- **The model's noise.** The power that its SNDR divides by at -6 dBFS (1 kHz,
  the bins that `tools/sndr.py` counts), the mean over the 8 seeds.
- **Verdict.** The model passes when the rest sits at least 10 dB below its
  noise. The same comparison is made with int1's gain curve 6 dB low (each
  g1_e doubled), which must fail, and with the coefficient a1 6 dB low.

All powers are in dB against a full-scale sine's power. The tool's tests run it
on "transistors" that are the model's own loop: the right model reads its
rounding alone, and with int1's gain at 30 dB the model 6 dB low fails by
2.7 dB. At 40 dB or more it passes, because int1's leak is then mostly a
signal gain, and what is left of it in the band sits more than 10 dB below the
model's noise.

Run of `make model-check` on the circuit of f04a57c (int1 at 60 µA a half; tt,
int1 extracted, 1024 cycles), measured by `tools/model_check.py` of that commit:

| model | residual, dBFS | of it int1, int2 | signal part | model noise, dBFS | margin, dB |
|---|---|---|---|---|---|
| the model | -92.3 | -92.1, -122.8 | -51.5 | -89.8 | +2.6 |
| int1's gain 6 dB low | -92.3 | -92.1, -122.8 | -51.4 | -90.0 | +2.4 |
| a1 6 dB low | -81.0 | -81.0, -116.8 | -42.6 | -85.7 | -4.7 |

The same check on the circuit of 40c93aa (int1 at 40 µA a half) read:

| model | residual, dBFS | of it int1, int2 | signal part | model noise, dBFS | margin, dB |
|---|---|---|---|---|---|
| the model | -85.4 | -85.5, -121.8 | -51.1 | -90.0 | -4.7 |
| int1's gain 6 dB low | -85.4 | -85.5, -121.8 | -51.1 | -89.5 | -4.2 |
| a1 6 dB low | -77.3 | -77.4, -115.8 | -42.5 | -85.6 | -8.3 |

The model fails the check on both circuits, and int1's gain 6 dB low cannot be told
from it. Both records ran at ngspice's default tolerance, at which the simulator's own
error in int1's charge, about 300 ppm of full scale a cycle, reads as harmonics near
-80 dBc (design notes, "The third harmonic in int1's charge was the simulator's"), so
the residual below includes that error; the check has not been run at reltol 1e-5.
The reasons below were found on the run at 40 µA a half:

- The rest is mostly a third harmonic of the input in int1's step, at
  -82.6 dBFS (-76.6 dBc), and a second at -91.5 dBFS. A least-squares fit of
  int1's residual over a1 gives an x^3 term of -1.27e-3 and an x^2 v term of
  +7.3e-4; with the two taken out the rest reads -93.1 dBFS. At reltol 1e-5,
  int1's own error on a 1 kHz tone at ss_cold reads HD3 -100.3 dBc (`make
  int1-tone`), and the model's d1_x3 (at reltol 1e-4) is 1.2e-4 to 3.0e-4 over
  the corners.
- int1's gain is 82 dB here. Its leak, u1/A1 at the input, is an error of
  2e-5 FS at the signal itself; with the gain 6 dB low the rest still reads
  -85.4 dBFS.
  The model's SNDR with int1's gain 6, 20 and 40 dB low read 82.54, 82.52 and
  83.28 dB least of 8 seeds against 83.25 dB (means 83.58, 83.45, 83.98 against
  84.06): inside the seeds' spread.
- The split-off signal part holds the linear errors that move no SNDR. In the
  extracted int1, u1 moves in phase 1 by 3.6e-3 FS times v[n] + v[n+1] (3.2 mV
  a half when the decision repeats) and back in the next phase 2; int1's
  schematic shows none of it. int2's a2 and c2, taken from the MIM areas, read
  0.4971 and 0.4906 against 0.5004 and 0.5002 fitted on the transistors' u2.
- In 41 of 1023 cycles the comparator's decision differs from the sign of u2
  read at the end of phase 1, with |u2| up to 58 mV: u2 kicks by tens of
  millivolts at the rise of P1 (40 and 90 mV in two cycles read), while the
  comparator decides. The check takes the
  transistors' decisions, so this does not enter the residual.

## Transistor spectrum

`make spectrum RUN=...` (outside CI, about 2.6 hours of one core at the default
tolerance, as the check's transient ran 2.2 s a cycle) runs the same deck for 4096 cycles, with
the tone in bin 5 so that its second and third harmonics fall in the band, and
measures the bitstream with `tools/sndr.py` (tone bins 3 to 7 and DC to bin 2
left out, noise over bins 8 to 16). The model runs the same record length at
the same tone for the 8 seeds, and once without noise, since the transistors
make no noise in a transient. A record of 4096 cycles counts 9 noise bins, so
one reading scatters: the model's 8 seeds at tt read with a standard deviation
of 1.2 dB. `tools/plot_model.py tone` draws
`doc/plots/ds_spectrum_transistors.png` with both SNDRs beside the spectrum.
The record on the circuit of f39c220 (int1 at 60 µA a half), made at ngspice's
default tolerance, read SNDR 74.6 dB with HD3 -75.1 dBc and HD2 -84.2 dBc; the
model on the same length read 83.7 dB least and 85.9 dB mean of 8 seeds
(sd 2.2 dB), and 83.1 dB without noise (doc/datasheet.md, "Transistor
spectrum"). Its HD3 and SNDR include the simulator's error (above); the record
has not been run at reltol 1e-5. The spectrum gates nothing.

## Records outside CI

`make model-records [PARAMS=FILE] [SEED=N]` writes SNDR against level (-100 to
0 dBFS in 5 dB steps) for `model_ideal.params` and PARAMS to
`build/model_records/NAME.level.csv`, and keeps each file's bitstream at
-6 dBFS; `make model-plots` draws `build/model_records/sndr_level.png` and
`NAME.spectrum.png` from them (`tools/plot_model.py`). The plots are not
committed.
