# sahdsm datasheet

@@HEADER@@

## What it is

sahdsm is a second-order, single-bit, switched-capacitor (discrete-time) sigma-delta
modulator on SKY130 (sky130A) for the audio channel of a MEMS microphone interface chip,
with a sinc3 decimator that turns its bitstream into 22-bit words at 40 kS/s. Its loop is
the Boser-Wooley pair of delaying integrators, u1 += a1 (x - v), u2 += a2 (u1 - c v),
v = sign(u2), with a1 = 0.25, a2 = 0.5 and c = 0.5.

Its first integrator has a cascoded inverter as its amplifier, pseudo-differential, with
no OTA: each input gate is AC-coupled through bias capacitors, two sets a gate, one in
service while the other is refreshed in full every cycle from replicas of a trimmed
reference current. The inverter so tracks process, supply and temperature, and a
switched-capacitor common-mode feedback moves the stored NMOS bias. The second integrator
is a smaller copy of the same topology; a StrongARM comparator with an SR latch decides,
and a non-overlapping clock generator drives every switch, each a transmission gate.
Capacitors are the kit's MIM, resistors its high-resistance poly. Every block is drawn
(Magic, from the kit's generators, with common-centroid capacitor and device arrays in
rings of dummies), and the whole modulator is simulated from the extracted layouts.

## Pins

| pin | direction | what |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | supply | ground |
| VREF | input | 0.9 V reference from a reference buffer; full scale ±VREF differential; draws the reference current (bias resistor) and the DAC charge |
| INP, INN | input | differential input around 0.9 V, ±0.9 V differential full scale, through a 1 kΩ source each; sampled on 2 pF a half |
| CLK | input | 5.12 MHz clock; CLK high is phase 1 |
| TRIM[3:0] | input | bias-current trim code, code 8 nominal, 2.5 % of the inverter current a step; chosen per part at 1.8 V and 27 C, then held |
| BS | output | bitstream, one decision a clock: 1 is the DAC at +FS |
| DOUT[21:0] | output (decimator) | sinc3 word, two's complement, see "Decimator" |
| DVALID | output (decimator) | one-clock strobe with each new word, every 128 clocks |
| RST_N | input (decimator) | synchronous reset, active low |

The modulator's pins are those of the subcircuit `sahdsm` (spice/sahdsm.spice); the
decimator's those of the module `sahdsm_sinc3` (rtl/sahdsm_sinc3.sv), whose clock is CLK
and whose input is BS.

## Operating range

| quantity | range |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 5.12 MHz (oversampling ratio 128) |
| signal band | 20 kHz |
| full scale | ±0.9 V differential (VREF = 0.9 V) |
| output rate | 40 kS/s, 22-bit words |

The locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and
capacitors high), ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).

## Rows

@@ROWS@@

## Error budget

The specification asks for the error budget of kT/C noise, gain leakage, settling and the
trim step. Each term below is read from runs of the real-number model
(`tools/error_budget.py`, through `tools/model_run.py`) with that term added to its base
and nothing else, its figure taken from a model parameter file that `tools/model_params.py`
writes at a corner from the blocks' runs there (the run that made the parameter file is
named below). The kT/C term is int1's folded white noise a sample, added to the ideal loop:
the sampled kT/C of the sampling, DAC and bias capacitors and the inverter's thermal
noise, an estimate from .noise. Every other term is added to the ideal loop with that
white noise in (the base "dithered"): a loop without noise is tonal, and its reading moves
by more than a small term would. Gain leakage is int1's gain curve (summing-node error
against output), which gives the leakage a1/A1 and the distortion of a gain that falls
with swing. Settling is the model's settling error of int1 after its integration phase.
Distortion is int1's static distortion at its input beyond its gain curve (d1_x2 and
d1_x3), measured at DC levels through the 1 kohm sources. The trim step is the settling
run again with the inverter current short by the trim's residual (2.5 % steps, so
±1.25 % at most after trim), through the model's own rule
eps1 = s1_err^(i1/s1_i). A term's power is the mean over seeds of its run's in-band error
power less its base's under the same seed; a term whose mean is inside twice its standard
error is printed only as a bound ("not resolved: below N dB").

@@BUDGET@@

The plan column is the plan's budget (architecture, section 5, "Budgets"), for
comparison; the formula column is the power that the parameter alone puts into the
measured bins (tools/sndr.py's 253 bins, 230 Hz to 20 kHz without the tone's), a check of
the run. The measurement leaves out DC and the two bins above it, so flicker reads less
than over the plan's 20 Hz to 20 kHz. The kT/C run's difference also holds the change
that the noise makes to the quantization error of the noise-free loop; its formula is the
noise alone.

## Power by block

@@POWER@@

## Gain error and offset

@@DCGAIN@@

## Transistor spectrum

One record of the whole modulator on transistors at tt, int1 extracted, 4096 clocks with
a 6.25 kHz tone at −6 dBFS (bin 5, so that HD2 and HD3 fall inside 20 kHz), from `make
spectrum` on the circuit and decks of f39c220. It gates nothing. A record this short
counts nine noise bins, so its SNDR scatters by about ±1.5 dB; the model's 8 seeds on
the same length show the spread.

| figure | transistors | model, least / mean of 8 seeds (sd) | model without noise |
|---|---|---|---|
| SNDR | 74.6 dB | 83.7 / 85.9 dB (2.2 dB) | 83.1 dB |
| HD2 | −84.2 dBc | | |
| HD3 | −75.1 dBc | | |

The record ran at ngspice's default tolerance (reltol 1e-3), whose own error in int1's
charge, about 300 ppm of full scale a cycle, reads as harmonics near −80 dBc, so its HD3
and SNDR include that error; it has not been run at a tighter tolerance. At reltol 1e-5,
int1's own error on a 1 kHz, −6 dBFS tone at ss_cold (`make int1-tone`, every block
extracted, circuit of d1f66d6) reads HD3 −100.3 dBc and HD2 −116.0 dBc. The model takes
int1's distortion at its input (d1_x2 and d1_x3, measured at each corner at reltol 1e-4),
so the sndr row reads it.

![transistor spectrum at tt](plots/ds_spectrum_transistors.png)

## Decimator

`sahdsm_sinc3` (rtl/sahdsm_sinc3.sv) is a third-order CIC filter, R = 128:

- Word: DOUT = S - 2^20 in two's complement, where S is the sinc3 kernel's weighted sum of
  the last 382 bits (the bit counted as 0 or 1), so DOUT spans -2^20 (all zeros) to +2^20
  (all ones); a full-scale word needs 382 equal bits in a row.
- Strobe: BS is sampled on each rising edge of CLK; a window is 128 edges from the first
  edge after reset is released. On a window's last edge DOUT takes the word whose newest
  bit is the one sampled on that edge, and DVALID is high for the clock period that
  follows: a strobe every 128 clocks, 40 kS/s.
- Latency: none beyond the window (no pipeline registers); the kernel spans three windows,
  so the first two words after reset are partial.
- Reset: RST_N low on a rising edge clears every register (DOUT 0, DVALID 0).

@@DECIMATOR@@

## Plots

@@PLOTS@@

## Layout

@@LAYOUT@@

## Open items

@@PENDING@@
