Second review of the plan
=========================

Cases found by reading the plan and the specification; nothing was simulated
for them at the time. Each case that held for the plan is entered here in the
project's own words, with what was done about it. The first review's findings
(R1 to R7, N1, N2) are in ``docs/review.md``.

Case 1: one gain figure hides int1's gain nonlinearity from the model
---------------------------------------------------------------------

Held for the plan. The plan hands the model a single gain, the least over
+-0.3 V, while u1 swings to +-0.61 V at -6 dBFS. A gain that falls with swing
(incremental 50 dB at the centre, 38 dB at +-0.3 V) passes the gain row yet
leaves a cubic error term whose third harmonic sits near -73 dB; a model with a
constant gain reports about 82 dB and cannot see it.

Rule for the parts: ``int1_gain`` records the summing-node voltage against the
output at the end of every hold phase over at least +-0.7 V differential at
every corner, and prints the least gain over +-0.3 V (the row) and over
+-0.65 V beside it; the model's int1 update must use that curve, not one
figure. Status: see the table in ``docs/review.md`` (case S1).

Case 2: the noise estimate leaves out sampled and folded noise
--------------------------------------------------------------

Held for the plan. A ``.noise`` run in phase 2 alone, integrated over the
audio band, misses the noise sampled in phase 1 on Cs and Cdac, the kT/C of the
bias capacitors frozen at each refresh, and the wideband noise of phase 2 that
folds into the band when it is sampled (a noise bandwidth of about 25 MHz
against fs/2 = 2.56 MHz). Together these are most of the budgeted 8.6 uV; an
SNDR figure built on the band integral alone reads optimistic.

Rule for the parts: ``int1_noise`` runs ``.noise`` in the phase-1 and phase-2
states, integrates the white part over its full bandwidth (to be applied as
per-sample noise on each capacitor) and the band part separately, and labels
every figure an estimate; the model takes both. Status: see the table in
``docs/review.md`` (case S2).
