# leanlock build and test targets

SHELL := /bin/bash
CORNER ?= tt
CORNERS := tt ss ff
N ?= 32
RANGE ?= 0.05
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice),)
$(error the sky130A kit is missing under PDK_ROOT=$(PDK_ROOT))
endif

.PHONY: all venv rtl afc-table loop model crossings sim check test pending clean corner-check

all: venv rtl

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/leanlock.vvp

build/rtl/leanlock.vvp: rtl/afc_table_pkg.sv rtl/leanlock_ctrl.sv rtl/leanlock_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s leanlock_cosim $^

# The skew budget is held to +-26 ps: at +-30 ps with +-12 ps of tap error the i = +4
# patterns can lose every high code and read as true lock.
SKEW_PS ?= 26

afc-table: venv
	mkdir -p build/afc
	$(PY) -m model.afc_table --ratio $(N) --range $(RANGE) --skew-ps $(SKEW_PS) --out build/afc/afc_table_pkg.sv

corner-check:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# the whole transistor deck in lock, then the settling run with the fitted oscillator
loop: corner-check venv
	signoff sim signoff/leanlock.toml loop --corner $(CORNER)
	signoff sim signoff/leanlock.toml settle --corner $(CORNER)

# the phase-domain model fitted to one corner's block runs, with its phase-noise plot
MODEL_RUN = build/signoff/model/$(CORNER)/spec/model/$(CORNER)
model: corner-check venv rtl
	@status=0; signoff sim signoff/leanlock.toml model --corner $(CORNER) -j 1 --out build/signoff/model/$(CORNER) || status=$$?; \
	if [ -f $(MODEL_RUN)/phase_noise.png ]; then mkdir -p doc/img; cp $(MODEL_RUN)/phase_noise.png doc/img/phase_noise_$(CORNER).png; fi; \
	echo "== model figures at $(CORNER)"; \
	grep -E '^(bandwidth_mhz|phase_margin_deg|jitter_ps|acquisition_us|uncorrected_starts) = ' $(MODEL_RUN)/command.log || status=1; \
	exit $$status

# each block's shortest bench at the corner crossings that CI does not run
CROSSINGS := slow_cold fast_hot_low slow_low_passives fast_high_passives
CROSSING_BENCHES ?= vco divider dll detector refbuf
crossings: venv rtl
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench/$$corner || status=1; \
	done; done; exit $$status

# the logic around the per-cycle plant, and the reset test
.PHONY: logic
logic: venv
	signoff sim signoff/leanlock.toml logic -j 1 --out build/signoff/logic

# one bench at one corner
sim: corner-check venv rtl
	signoff sim signoff/leanlock.toml $(BENCH) --corner $(CORNER)

test: venv
	$(PY) -m pytest -q tests

# One job a core and one more. Every bench's wall time then stays under half its time-out, and
# signoff shares the jobs among the three planted faults, so on eight cores the filter fault
# reruns the model bench's three corners at once. A fourth fault needs this looked at again.
# Every run keeps its own single thread.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

check: venv rtl
	$(PY) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=$$?; \
	done; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build/signoff build/rtl build/afc build/work
