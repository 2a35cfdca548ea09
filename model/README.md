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
    eps1    = s1_err ** (i1_ua/s1_i_ua)  settling: ln(error) scales with the current
    u1[n+1] = u1[n] + a1*(1 - eps1)*(x[n] + w1[n] - v[n]) + a1*e1[n]
    u2[n+1] = u2[n]*(1 - a2/A2) + a2*(1 - s2_err)*(u1[n] + w2[n] - c2*v[n]),  A2 = 10^(g2_gain_db/20)

The comparator decides on the old u2; `bs` is 1 when v = +1 (DAC at +FS).
The three equations are the model's functions `decision`, `next_u1` and
`next_u2`; the clocked loop calls them, and so does the testbench's step mode,
so the check against the transistors runs the very equations of the loop.
`g1_e` is int1's gain curve (summing-node voltage against output, from
`int1_gain`), interpolated linearly in u1 and held flat beyond its end points,
so the int1 pole is 1 - a1/A1 at each swing and a gain that falls with swing
gives the third harmonic that one gain figure would hide (review case 1).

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
cmp_offset_v cmp_hyst_v`. The model stops with `$fatal` when the file is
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
| `model_nonideal.params` | every non-ideal term at once (three-point curve, settling, int2 gain, offset, hysteresis), no noise |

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

Runs of `python3 tools/model_run.py model --params FILE` (seed 1), model:

| parameter file | sndr_db at -6 dBFS | dr_db | wall time of the call |
|---|---|---|---|
| `model_ideal.params` | 84.70 | 89.33 | 3.7 s |
| `model_gain40.params` | 84.56 | 89.85 | 3.3 s |
| `model_noise.params` | 83.42 | 89.63 | 10.0 s |
| `model_nonideal.params` | 64.16 | 83.75 | 3.8 s |

A call with noise and a 33-point gain curve took 14 s (one core, on a machine
loaded by other runs). The plan's figures (architecture, section 1) are 85 dB
ideal and 83.4 to 83.8 dB with 40 dB gains. A loop without noise is tonal: a
change of level of 0.25 dB moves its reading by up to 1.5 dB, so at -6 dBFS
alone the 40 dB file reads only 0.14 dB below the ideal one. Over the five
levels -7 to -5 dBFS (the mean noise-to-signal ratio) the ideal file reads
84.95 dB and the 40 dB file 83.59 dB (`tests/test_model.py`). With noise in
the loop the readings are smoother and move with the seed: `model_noise.params`
at -6 dBFS read 83.42, 82.96, 83.22, 83.33, 84.10 and 83.21 dB with seeds 1 to 6
(`model_run.py sndr`).

Review case 1 (`docs/design_review.rst`): an int1 curve of incremental gain
50 dB at the centre falling to 38 dB at ±0.3 V reads 73.4 dB SNDR at -6 dBFS
with its third harmonic at -75.0 dBc; the flat 38 dB reads 84.1 dB and
-118.7 dBc (model, test run).

## Records outside CI

`make model-records [PARAMS=FILE] [SEED=N]` writes SNDR against level (-100 to
0 dBFS in 5 dB steps) for `model_ideal.params` and PARAMS to
`build/model_records/NAME.level.csv`, and keeps each file's bitstream at
-6 dBFS; `make model-plots` draws `build/model_records/sndr_level.png` and
`NAME.spectrum.png` from them (`tools/plot_model.py`). The plots are not
committed.
