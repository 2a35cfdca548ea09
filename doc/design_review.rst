Design review
=============

Every finding of the plan's reviews and of the work since, one row each. The runs and
figures behind a row are in the design notes (``doc/design-notes.md``, section "Review
records", under the row's ID). Severity: *high* where a locked row, a fault or the
sign-off would be judged wrongly or fail; *medium* where a figure, a budget or a check
is wrong or missing; *low* for documents and tooling. IDs: R, N from the first review
of the plan, S from the second, L, E and P from its later rounds (P1, P3, P5, P7 to P9
concern the third-order variant), D and B from the work itself (B with the drawn
blocks). "CI" is ``.ci/run``, whose run the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - Bias reference without headroom (NMOS pass device, PMOS-input OTA)
     - high
     - PMOS pass device into R, NMOS-input OTA with its tail resistor to VSS
     - ``bias_vdd`` (``make review``), ``bias_step`` and ``startup`` (CI)
     - mended
   * - R2
     - Mid-rail transmission gates off at ss_cold
     - high
     - summing node and top plates at VSUM = 0.4 V, low-threshold gates sized by an on-resistance sweep
     - ``switch_ron`` (``make review``), ``int1_step`` at ss_cold (CI)
     - mended
   * - R3
     - Flicker budget cannot close with Cb = 1 pF
     - high
     - Cb 2 pF (PMOS) and 2.5 pF (NMOS)
     - ``int1_noise`` (``make review``, an estimate from ``.noise``)
     - mended
   * - R4
     - Whole-circuit runs too long for CI
     - medium
     - stored state for ``whole``, trim code predicted from one run
     - ``make times`` after the CI run
     - mended then; the budget is open again (P6)
   * - R5
     - A 200-cycle window reads 0 to 1 % off at +0.25 FS
     - high
     - model started from the transistors' state, state-corrected density
     - ``tests/test_meas.py`` and ``whole`` (CI)
     - mended
   * - R6
     - SNDR measurement leaks a non-coherent tone
     - high
     - exactly 1 kHz over 66 560 samples, Hann window
     - ``tests/test_sndr.py`` (CI)
     - mended
   * - R7
     - Decimator output wraps and DOUT[0] sticks
     - high
     - bit enters as 0 or 1, DOUT = sum - 2^20
     - ``logic`` bench (CI)
     - mended
   * - N1
     - StrongARM regeneration slow at ss_cold
     - low
     - none: standard-threshold latch devices resolve 1 mV in under 2 ns
     - ``comp`` row of ``signoff/comp.toml`` (CI)
     - done
   * - N2
     - Summing node and output kick the wrong way at the start of phase 2
     - low
     - overshoot counted only once the response has crossed half its step
     - ``tests/test_meas.py``, ``int1_step`` (CI)
     - done
   * - S1
     - One gain figure hides int1's gain nonlinearity from the model
     - high
     - gain curve over +-0.7 V taken into the model
     - ``int1_gain`` and ``model`` (CI)
     - mended
   * - S2
     - Noise estimate leaves out sampled and folded noise
     - medium
     - ``.noise`` in both phases, white part applied per sample
     - ``int1_noise`` (``make review``), model parameters (CI)
     - estimate built; inverter thermal noise over budget (``int1_thermal_noise`` in ``signoff/pending``)
   * - D1
     - Blocks never run at the crossings of the specification's ranges
     - medium
     - crossing corners added to the benches
     - ``make crossings``
     - run, every block works
   * - D2
     - int1 benches started from levels keyed on the supply
     - medium
     - levels read at the bench's own corner
     - int1 benches (CI)
     - mended
   * - D3
     - int1 benches, ``int2_step`` and ``bias_step`` took 31 bench core-minutes
     - low
     - time-step caps chosen by before-and-after runs
     - ``make times``
     - done
   * - D4
     - Comparator, clock and select figures came from an uncommitted configuration
     - medium
     - ``benches/review.toml`` committed
     - ``make review``
     - mended
   * - D5
     - ``int1_noise`` probes devices by name, which extraction renumbers
     - low
     - runs on the schematic (``--schematic``)
     - ``make review``
     - done
   * - D6
     - Summing node dips below ground and an output nears VDD on a full-scale step
     - medium
     - none: inside the junctions' margin
     - ``int1_step``, ``make crossings``
     - judged, no change
   * - D7
     - The first integrator had no layout
     - high
     - ``layout/sahdsm_int1.tcl``
     - ``signoff/int1.toml`` (CI)
     - done
   * - D8
     - int1's rows judged on the schematic
     - high
     - int1 extracted in ``signoff/sahdsm.toml``
     - CI
     - done
   * - D9
     - Passive crossings run on the schematic only
     - medium
     - int1 extracted at both passive crossings
     - ``make crossings-extracted``
     - run; met at the held trim code
   * - D10
     - Supply power aliased by resampling onto a uniform grid
     - high
     - trapezoid on the simulator's own points
     - ``tests/test_meas.py`` (CI)
     - mended
   * - D11
     - Documentation in two folders
     - low
     - one folder, ``doc/``
     - none needed
     - done
   * - D12
     - ``startup``, ``trim`` and ``int1_cm`` took 110, 61 and 20 core-minutes on the extracted int1
     - medium
     - shorter start-up run, trim from stored states
     - ``make times``
     - done
   * - D13
     - Parallel unit devices and fingers simulated one by one
     - medium
     - each group one instance with m = mult
     - ``make times``
     - done
   * - D14
     - Rows ``sndr``, ``dr`` and ``model_agree`` had no part
     - high
     - the real-number model with parameters from short block runs
     - ``model`` and ``whole`` (CI)
     - built
   * - D15
     - No circuit fault moved a figure of the model
     - high
     - int2's DAC capacitor drawn with Cs2's unit
     - faults check (CI)
     - caught
   * - D16
     - The decimator had no flow run
     - high
     - stock OpenROAD flow by ``flow/run.sh``
     - ``flow`` (CI)
     - done
   * - D17
     - No datasheet with an error budget
     - medium
     - ``tools/datasheet.py``, ``tools/error_budget.py``
     - ``make datasheet``
     - built
   * - D18
     - int1's error on a -6 dBFS tone: HD3 -80 dBc at ss_cold, absent from the model
     - high
     - simulator error at reltol 1e-3 (-100 dBc at 1e-5); the model takes int1's measured distortion
     - ``model`` (CI), ``make int1-tone``
     - mended
   * - L1
     - Common-mode fault planted in the schematic only is no longer caught
     - high
     - fault in the layout script and the schematic together
     - faults check (CI)
     - mended
   * - L2
     - Benches probed int1's devices by name
     - high
     - ammeters on VDDP and VDDN
     - ``trim``, ``startup`` (CI)
     - mended
   * - L3
     - One shared n-well shorts VDDP, VDDN and VDD
     - high
     - a well for each supply
     - LVS of ``signoff/int1.toml`` (CI)
     - mended
   * - L4
     - NMOS Cb and Ch no multiple of a drawn unit
     - medium
     - 0.5 pF units
     - ``int1_noise`` gate divider (``make review``)
     - mended
   * - L5
     - No CI budget once int1 is drawn
     - medium
     - 90 and 130 bench core-minutes
     - ``make times``
     - 130 met then; open again (P6)
   * - E1
     - Extracted int1 at ss, 85 C settles beyond the row
     - high
     - int1 at 60 uA a half
     - ``int1_step`` at nine pairs (CI)
     - mended
   * - E2
     - ``startup`` fails at a corner that its level table lacks
     - high
     - final level from the run's own converged end
     - ``startup`` (CI)
     - mended
   * - E3
     - 200-cycle density cannot tell a model with int1's gain 20 dB low
     - medium
     - cycle-by-cycle check against the transistors
     - ``make model-check``
     - run, not met (``model_check`` in ``signoff/pending``)
   * - E4
     - One model seed's SNDR moves by +-0.6 dB
     - medium
     - least of 8 seeds
     - ``model`` (CI)
     - done
   * - E5
     - 40 uW of ``whole``'s power without an owner
     - low
     - power by block
     - ``make power-blocks``
     - done
   * - E6
     - Gain error and offset in no document
     - low
     - state-corrected DC transfer
     - ``make dc-gain``
     - done
   * - E7
     - ``make times`` does not state the machine's load
     - low
     - load sampled beside the runs
     - ``make times``
     - done
   * - P1
     - The CIFF adder cannot take int1's own sample of x (third-order variant)
     - medium
     - adder's x one cycle late in the model
     - model run of the variant
     - open: the variant is not built
   * - P2
     - A start-up judged against its own end cannot fail
     - high
     - the end must converge in three windows
     - ``tests/test_meas.py`` (CI)
     - done
   * - P3
     - The variant is unstable above -1 dBFS and nothing resets it
     - high
     - overload counter shorts Cint2 and Cint3
     - model run of the variant
     - open: the variant is not built
   * - P4
     - A 4 x 4096-clock tone record cannot resolve 1 dB
     - medium
     - cycle-by-cycle check and one transistor spectrum
     - ``make model-check``, ``make spectrum``
     - run at ngspice's default tolerance (D18); ``model_check`` and ``int1_distortion`` in ``signoff/pending``
   * - P5
     - The variant's noise budget does not follow from its sizes
     - high
     - Cs = DAC = 5 pF, A alpha^2 about 400 um2
     - ``.noise`` of the variant's int1
     - open: the variant is not built
   * - P6
     - Step runs, held codes and 8 seeds add about 25 core-minutes
     - medium
     - code predicted without a verifying run, one call for all seeds, start-up stopped once converged
     - ``make times`` after the CI run
     - not met (``ci_bench_minutes`` in ``signoff/pending``)
   * - P7
     - A two-input StrongARM cannot serve the variant's flash
     - high
     - comparator with a signal pair and a reference pair
     - flash bench of the variant
     - open: the variant is not built
   * - P8
     - An ideal bridge between flash and int1 hides delay and power
     - medium
     - DWA logic simulated as the kit's cells
     - whole-variant run
     - open: the variant is not built
   * - P9
     - A full-scale step moves the variant's u1 rail to rail
     - medium
     - step sized from the model's largest one-cycle step
     - variant's step bench
     - open: the variant is not built
   * - B1
     - int2 had no layout
     - high
     - ``layout/sahdsm_int2.tcl``: 0.125 pF units common-centroid in a ring of dummies, halves mirrored
     - ``signoff/int2.toml`` (CI)
     - done: DRC and LVS pass, settle at most 0.0077 % (ss_cold, 85 C; row 0.1 %), layout fault caught, 0.047 mm2
   * - B2
     - The comparator had no layout
     - high
     - ``layout/sahdsm_comp.tcl``: input pair A B B A between dummies, halves mirrored
     - ``signoff/comp.toml`` (CI)
     - done: DRC and LVS pass, +-1 mV resolved in at most 4.11 ns (ss_cold, -40 C; row 10 ns), layout fault caught
   * - B3
     - The DAC selects had no layout
     - high
     - ``layout/sahdsm_dacsel.tcl``: one row of gates, drivers beside their pins
     - ``signoff/dacsel.toml`` (CI)
     - done: DRC and LVS pass, selects settled at most 2.99 ns after D (row 10 ns)
   * - B4
     - The clock generator had no layout
     - high
     - ``layout/sahdsm_clkgen.tcl``: the two phases mirrored cells
     - ``signoff/clkgen.toml`` (CI)
     - done: DRC and LVS pass, gap at least 3.47 ns (ff_hot; row 2 ns)
   * - B5
     - The bias had no layout, and its copies missed their ratio by 2 %
     - high
     - ``layout/sahdsm_bias.tcl``: unit arrays common-centroid, resistors interdigitated; cascodes on the pass device, legs and units
     - ``signoff/bias.toml`` (CI)
     - done: DRC and LVS pass, ratio error at most 0.39 % (ff_hot; row 1 %), layout fault caught
   * - B6
     - ``bank`` dropped every odd strip's via, opening or shorting narrow devices
     - medium
     - via stagger judged on the strips' pitch
     - DRC and LVS of every block (CI)
     - mended
   * - B7
     - The model's planted fault, in int2's schematic alone, no longer reached the extracted int2
     - high
     - slip in int2's layout table and schematic together; int2's ratios read by nets
     - faults check (CI)
     - caught
   * - B8
     - ``startup`` and ``bias_step`` read the bias's resistor currents by device name
     - high
     - copies of the resistors in the benches
     - ``startup``, ``bias_step`` (CI)
     - mended
   * - B9
     - int2's gain parameter read a drifting summing node as gain (50 dB)
     - medium
     - offset and drift fitted beside the slope
     - ``tests/test_model_params.py`` (CI), ``model``
     - mended
   * - B10
     - The extracted int2's held output moves 12 to 20 mV in phase 1, read as settling error 0.135
     - medium
     - none yet: not traced to a device; the model's figure overstates the error and the SNDR row holds
     - ``model`` (CI)
     - open (design notes)
   * - B11
     - The five blocks beside int1 take 0.129 mm2 against about 0.1
     - low
     - none yet: a denser track pitch and the bias's decoupling are the levers
     - area of each block's ``signoff run`` (CI)
     - open (``blocks_area`` in ``signoff/pending``)
