# sahdsm: second-order single-bit SC sigma-delta modulator on SKY130.
#
#   make            the main job: the whole modulator on transistors at tt on a
#                   DC input of +0.25 FS; prints density and power
#   make test       CI's check: the measurement tests, then `signoff run` on
#                   every configuration in signoff/ (only a last line of
#                   SIGNOFF PASS is signed off)
#   make times      each bench's wall time per corner from the last signoff run of
#                   every configuration in signoff/, its planted faults included,
#                   and the total in bench core-minutes
#   make plots      the README's plots (docs/plots/*.png) from the last signoff run
#   make review     the review's project benches kept outside CI (switch
#                   on-resistance, bias reference against supply, int1 noise)
#                   at the three corners; logs in build/signoff/review.sim.*

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all whole test unit signoff times plots review clean

all: whole

whole:
	signoff sim signoff/sahdsm.toml whole --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c; \
	done

test: unit signoff

times:
	$(PYTHON) tools/bench_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

plots:
	$(PYTHON) tools/plots.py build/signoff/sahdsm

REVIEW_BENCHES := switch_ron bias_vdd int1_noise
CORNERS        := tt ss_cold ff_hot
review:
	@set -e; for b in $(REVIEW_BENCHES); do for c in $(CORNERS); do \
	  echo "== $$b at $$c"; \
	  signoff sim benches/review.toml $$b --corner $$c; \
	done; done

clean:
	rm -rf build
