# sahdsm: second-order single-bit SC sigma-delta modulator on SKY130.
#
#   make            the main job: the whole modulator on transistors at tt on a
#                   DC input of +0.25 FS; prints density and power
#   make test       CI's check: the measurement tests, then `signoff run` on
#                   every configuration in signoff/ (only a last line of
#                   SIGNOFF PASS is signed off)
#   make times      each bench's wall time per corner from the last signoff run of
#                   every configuration in signoff/, its planted faults included,
#                   the total in bench core-minutes, and the machine's load during
#                   those runs (build/load/signoff.txt, sampled by `make signoff`)
#   make plots      the README's plots (doc/plots/*.png) from the last signoff run
#   make review     the review's project benches kept outside CI (switch
#                   on-resistance, bias reference against supply, clock generator,
#                   comparator, DAC selects, int1 noise on the schematic) at the
#                   three corners; logs in build/signoff/review.sim.*
#   make startup    the start-up bench at tt, ss_cold and ff_hot, and at ss_cold moved to
#                   85 C; logs in build/sim/startup and build/sim/startup_ss_cold_85c
#   make crossings  each block's shortest bench at the crossings of the
#                   specification's ranges (benches/crossings.toml), and trim at
#                   the two passive crossings; logs in build/signoff/crossings.sim.*
#   make crossings-extracted  int1_step at the held trim code and int1_cm on the
#                   extracted int1 at the two passive crossings (benches/crossings_extracted.toml)
#   make layout     every drawn block from its script layout/sahdsm_BLOCK.tcl (Magic in
#                   batch): build/layout/sahdsm_BLOCK.gds, which `signoff run` reads
#   make extracted  the netlists that signoff/sahdsm.toml simulates: each layout extracted
#                   by `signoff extract` with its own configuration (Magic, capacitance
#                   only), parallel fingers merged by tools/merge_fingers.py:
#                   build/extracted/sahdsm_BLOCK_merged.spice
#   make wiring     each drawn block's extracted wiring on the nets whose wire loads the
#                   schematics once estimated (layout/wire_estimates.csv), a Markdown table
#   make layout-plot  doc/plots/BLOCK_layout.png of every drawn block (KLayout in batch)
#   make logic      the sinc3 decimator's bench around the model and its reset test
#                   (Icarus); prints failures and unknown_outputs
#   make flow       the decimator through the kit's stock OpenROAD flow (sky130hd) into
#                   build/flow; prints slack at the slow and fast corners and the
#                   routing violations

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all whole test unit signoff times plots review crossings crossings-extracted clean layout extracted layout-plot

all: whole

whole: extracted
	signoff sim signoff/sahdsm.toml whole --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# The machine's load beside the runs: /proc/loadavg every 15 s into LOAD_RECORD while the
# configurations run, read by `make times`. The sampler is ended by its own id.
LOAD_RECORD := build/load/signoff.txt
signoff: extracted
	@mkdir -p $(dir $(LOAD_RECORD))
	@echo "# cores $$(nproc)" > $(LOAD_RECORD); \
	  sample() { echo "$$(date +%s) $$(cat /proc/loadavg)" >> $(LOAD_RECORD); }; \
	  sample; ( while sleep 15; do sample; done ) & sampler=$$!; \
	  trap 'kill $$sampler; sample' EXIT; \
	  set -e; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c; \
	  done

test: unit signoff

times:
	$(PYTHON) tools/bench_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) --load $(LOAD_RECORD)

plots:
	$(PYTHON) tools/plots.py build/signoff/sahdsm

REVIEW_BENCHES := switch_ron bias_vdd clkgen comp dacsel
CORNERS        := tt ss_cold ff_hot
# int1_noise probes int1's devices by name: it runs on the schematic (--schematic)
review:
	@set -e; for c in $(CORNERS); do \
	  for b in $(REVIEW_BENCHES); do \
	    echo "== $$b at $$c"; \
	    signoff sim benches/review.toml $$b --corner $$c; \
	  done; \
	  echo "== int1_noise at $$c (schematic)"; \
	  signoff sim benches/review.toml int1_noise --corner $$c --schematic; \
	done

.PHONY: startup
startup: extracted
	signoff sim signoff/sahdsm.toml startup --corner tt,ss_cold,ff_hot -j 2 --out build/sim/startup
	signoff sim signoff/sahdsm.toml startup --corner ss_cold --at temp=85 --out build/sim/startup_ss_cold_85c

CROSS_BENCHES := clkgen bias_step int1_step int1_cm int2_step comp dacsel
CROSS_CORNERS := ss_cold ff_hot_lowvdd ss_cold_rclow ff_hot_rchigh
TRIM_CORNERS  := ss_cold_rclow ff_hot_rchigh
crossings:
	@set -e; for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  echo "== $$b at $$c"; \
	  signoff sim benches/crossings.toml $$b --corner $$c; \
	done; done; \
	for c in $(TRIM_CORNERS); do \
	  echo "== trim at $$c (no mismatch samples)"; \
	  signoff sim benches/crossings.toml trim --corner $$c --samples 0; \
	done

# int1_step and int1_cm on the extracted int1 at the two passive crossings
crossings-extracted: extracted
	@set -e; for c in $(TRIM_CORNERS); do for b in int1_step_held int1_cm; do \
	  echo "== $$b at $$c (extracted int1)"; \
	  signoff sim benches/crossings_extracted.toml $$b --corner $$c; \
	done; done

# int1's extracted settling penalty split by net group (tools/settle_split.py, outside
# CI): int1_step at ss, 1.7 V, 85 C at trim code CODE on the schematic, then on the
# extracted devices with each group of wiring added in turn; a table on stdout
CODE ?= 13
.PHONY: settle-split
settle-split: extracted
	$(PYTHON) tools/settle_split.py --code $(CODE) --jobs 4

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/sahdsm_*.tcl))
layout:
	@mkdir -p build/layout
	@set -e; for c in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null > build/layout/$$c.log 2>&1 \
	    || { tail -20 build/layout/$$c.log; exit 1; }; \
	  grep -q "$$c: written" build/layout/$$c.log || { tail -20 build/layout/$$c.log; echo "layout: no GDS for $$c"; exit 1; }; \
	done

# each drawn block extracted by `signoff extract` with its own configuration
# (signoff/BLOCK.toml) and matched against its schematic, then each group of parallel
# fingers written as one instance
extracted: layout
	@mkdir -p build/extracted
	@set -e; for c in $(DRAWN); do \
	  signoff extract signoff/$${c#sahdsm_}.toml $$c > build/extracted/$$c.log 2>&1 \
	    || { tail -20 build/extracted/$$c.log; exit 1; }; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$c.spice build/extracted/$${c}_merged.spice; \
	done

# the extracted wiring of each drawn block's nets against the schematics' estimates
.PHONY: wiring
wiring: extracted
	$(PYTHON) tools/wiring.py layout/wire_estimates.csv build/extracted

layout-plot: layout
	@set -e; for c in $(DRAWN); do \
	  klayout -zz -r layout/plot.py -rd gds=build/layout/$$c.gds -rd png=doc/plots/$${c#sahdsm_}_layout.png; \
	done

clean:
	rm -rf build

.PHONY: logic flow
logic:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run.sh

# The real-number model's long records, outside CI (tools/model_run.py):
#   make model-records [PARAMS=FILE] [SEED=N]  SNDR against level, -100 to 0 dBFS in
#                   5 dB steps, for tests/cases/model_ideal.params and PARAMS if given:
#                   build/model_records/NAME.level.csv, and the -6 dBFS bitstream
#                   build/model_records/NAME.bits.txt
#   make model-plots  the SNDR-against-level plot and each file's spectrum at -6 dBFS
#                   (tools/plot_model.py), PNG under build/model_records/
.PHONY: model-records model-plots
SEED          ?= 1
MODEL_PARAMS  := tests/cases/model_ideal.params $(PARAMS)
MODEL_RECORDS := build/model_records
model-records:
	@mkdir -p $(MODEL_RECORDS)
	@set -e; for p in $(MODEL_PARAMS); do n=$$(basename $$p .params); \
	  echo "== SNDR against level, model, $$p, seed $(SEED)"; \
	  $(PYTHON) tools/model_run.py sweep --params $$p --seed $(SEED) --levels=-100:0:5 \
	    --csv $(MODEL_RECORDS)/$$n.level.csv --build build/model_run; \
	  $(PYTHON) tools/model_run.py sndr --params $$p --seed $(SEED) --level -6 \
	    --keep-bits $(MODEL_RECORDS)/$$n.bits.txt --build build/model_run; \
	done

model-plots: model-records
	$(PYTHON) tools/plot_model.py level $(foreach p,$(MODEL_PARAMS),$(MODEL_RECORDS)/$(basename $(notdir $(p))).level.csv) --png $(MODEL_RECORDS)/sndr_level.png
	@set -e; for p in $(MODEL_PARAMS); do n=$$(basename $$p .params); \
	  $(PYTHON) tools/plot_model.py spectrum $(MODEL_RECORDS)/$$n.bits.txt --label $$n \
	    --png $(MODEL_RECORDS)/$$n.spectrum.png; \
	done

# Review runs of the whole modulator at tt outside CI (benches/review_extracted.toml), each
# in its own folder under build/review/:
#   make power-blocks  power by block with every block extracted, and the same run on the
#                   schematics (--schematic; it stops on the stored state's nodes of the
#                   drawn blocks, design notes "Datasheet runs"): the circuit, stored state
#                   and window of `whole` with an ammeter in each block's supply and
#                   reference pin (benches/power_blocks.py), about 10 minutes of one core
#   make dc-gain    gain error and offset from `whole` at -0.5, 0 and +0.5 FS, every block
#                   extracted, with the model's beside (benches/dc_gain.py), about
#                   35 minutes of one core
.PHONY: power-blocks dc-gain
REVIEW_OUT := build/review
power-blocks: extracted
	signoff sim benches/review_extracted.toml power_blocks --corner tt --out $(REVIEW_OUT)/power_blocks
	signoff sim benches/review_extracted.toml power_blocks --corner tt --schematic --out $(REVIEW_OUT)/power_blocks_schematic

dc-gain: extracted
	signoff sim benches/review_extracted.toml dc_gain --corner tt --out $(REVIEW_OUT)/dc_gain

# The datasheet, doc/datasheet.md, generated from the last sign-off run (build/signoff/
# sahdsm and build/signoff/int1) and the hand-written doc/datasheet.in.md by
# tools/datasheet.py; RUN names the run, e.g. RUN="CI run of <commit>, <date>".
#   make error-budget [PARAMS=FILE] [RESIDUALS=1.25]  the error budget by model runs
#                   (tools/error_budget.py) from a model parameter file, by default the
#                   tt one that the last run's model bench kept: build/error_budget/budget.md
#   make datasheet-plots RUN=...  the datasheet's plots (doc/plots/ds_*.png) and their
#                   captions: the model at the corner of the least sndr with that corner's
#                   parameter file, int1_step's records (needs matplotlib)
#   make datasheet RUN=...  doc/datasheet.md; takes the error budget and the
#                   power-blocks and dc-gain runs where they exist, else prints "not in
#                   this run"
.PHONY: error-budget datasheet-plots datasheet
DS_OUT       := build/signoff
BUDGET       := build/error_budget/budget.md
POWER_DIR    := $(REVIEW_OUT)/power_blocks
DC_DIR       := $(REVIEW_OUT)/dc_gain
RESIDUALS    ?= 1.25
PENDING      ?= signoff/pending
TT_PARAMS    := $(firstword $(wildcard $(DS_OUT)/sahdsm/spec/model/tt/*.params $(DS_OUT)/sahdsm/spec/model/tt/*/*.params))
error-budget:
	@p="$(or $(PARAMS),$(TT_PARAMS))"; test -n "$$p" || { echo "error-budget: no model parameter file: give PARAMS=FILE"; exit 1; }; \
	  echo "== error budget of $$p"; \
	  $(PYTHON) tools/error_budget.py "$$p" --residual-pct $(RESIDUALS) --build build/error_budget/runs --out $(BUDGET)

datasheet-plots:
	@test -n "$(RUN)" || { echo 'datasheet-plots: give RUN="CI run of <commit>, <date>"'; exit 1; }
	$(PYTHON) tools/datasheet.py plots --run "$(RUN)" --out-dir $(DS_OUT)

datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: give RUN="CI run of <commit>, <date>"'; exit 1; }
	$(PYTHON) tools/datasheet.py md --run "$(RUN)" --out-dir $(DS_OUT) --pending $(PENDING) \
	  $(if $(wildcard $(BUDGET)),--budget $(BUDGET)) \
	  $(if $(wildcard $(POWER_DIR)/spec/power_blocks/tt/command.log),--power-blocks $(POWER_DIR)) \
	  $(if $(wildcard $(POWER_DIR)_schematic/spec/power_blocks/tt/command.log),--power-blocks-schematic $(POWER_DIR)_schematic) \
	  $(if $(wildcard $(DC_DIR)/spec/dc_gain/tt/command.log),--dc-gain $(DC_DIR))

# The model against the transistors, outside CI (benches/model_check.toml: int1 extracted,
# at CORNER, tt unless given; figures in the --out folder, spec/BENCH/CORNER/command.log):
#   make model-check    the model stepped from the transistors' state at each of 1024
#                       cycles of a -6 dBFS tone (benches/whole_tone.py check); fails
#                       unless check_pass = 1 (42 minutes of one core at tt at ngspice's
#                       default tolerance; whole_tone.sp now sets reltol 1e-5, not timed)
#   make model-check-short  the same on 512 cycles
#   make spectrum RUN=...  one record of 4096 cycles, tone in bin 5, beside the model's
#                       SNDR on records of that length over 8 seeds, and its plot
#                       doc/plots/ds_spectrum_transistors.png (2.6 hours of one core at
#                       the default tolerance)
#   make spectrum-plot RUN=...  the plot again from the last `make spectrum`
#   make int1-tone      int1's own error on the 1 kHz, -6 dBFS tone at CORNER, its second
#                       and third harmonics, at reltol 1e-5 and at ngspice's default
#                       (benches/int1_tone.py: 8 segments side by side, 8 cores; 63
#                       and 16 minutes at ss_cold)
.PHONY: model-check model-check-short spectrum spectrum-plot int1-tone
CORNER       ?= tt
CHECK_OUT    := build/sim/model_check
SPECTRUM_OUT := build/sim/spectrum
SPECTRUM_PNG := doc/plots/ds_spectrum_transistors.png
TONE_OUT     := build/sim/int1_tone
int1-tone: extracted
	signoff sim benches/model_check.toml int1_tone --corner $(CORNER) -j 1 --out $(TONE_OUT)_$(CORNER)
	signoff sim benches/model_check.toml int1_tone_default --corner $(CORNER) -j 1 --out $(TONE_OUT)_default_$(CORNER)
model-check: extracted
	signoff sim benches/model_check.toml model_check --corner $(CORNER) -j 1 --out $(CHECK_OUT)
	@grep -q "^check_pass = 1$$" $(CHECK_OUT)/spec/model_check/$(CORNER)/command.log || \
	  { echo "model-check: the model does not pass (figures in $(CHECK_OUT)/spec/model_check/$(CORNER)/command.log)"; exit 1; }

model-check-short: extracted
	signoff sim benches/model_check.toml model_check_short --corner $(CORNER) -j 1 --out $(CHECK_OUT)_short
	@grep -q "^check_pass = 1$$" $(CHECK_OUT)_short/spec/model_check_short/$(CORNER)/command.log || \
	  { echo "model-check-short: the model does not pass"; exit 1; }

spectrum: extracted
	@test -n "$(RUN)" || { echo 'spectrum: give RUN="make spectrum of <commit>, <date>"'; exit 1; }
	signoff sim benches/model_check.toml spectrum --corner $(CORNER) -j 1 --out $(SPECTRUM_OUT)
	$(MAKE) spectrum-plot RUN="$(RUN)"

spectrum-plot:
	@test -n "$(RUN)" || { echo 'spectrum-plot: give RUN="make spectrum of <commit>, <date>"'; exit 1; }
	$(PYTHON) tools/plot_model.py tone $(SPECTRUM_OUT)/spec/spectrum/$(CORNER) --run "$(RUN)" --png $(SPECTRUM_PNG)
