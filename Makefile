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

.PHONY: all venv rtl afc-table loop model crossings sim check test pending clean corner-check \
	layout layout-draw layout-tools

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
CROSSING_BENCHES ?= vco vco_start divider dll detector refbuf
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

# drawn detector
# Magic draws sspd from layout/sspd.tcl. Both DRC decks, the extraction and netgen then run
# on the GDS that Magic wrote, since that is the file the configuration names. netgen reads
# the schematic's trailing $ comments as parameters, so it gets a copy without them.
LAYOUT_DIR := build/layout
LAYOUT_SCRIPT := $(CURDIR)/layout/sspd.tcl
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
KLAYOUT_COLOURS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGIC_RC)
LAYOUT_THREADS ?= 2
LAYOUT_SHOWN ?= 8

layout-tools:
	@for tool in magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "layout: $$tool is not on PATH" >&2; exit 1; }; \
	done; \
	for file in $(MAGIC_RC) $(KLAYOUT_DECK) $(NETGEN_SETUP) $(KLAYOUT_COLOURS); do \
	  [ -f $$file ] || { echo "layout: the kit has no $$file" >&2; exit 1; }; \
	done; \
	$(LAYOUT_PYTHON) -c 'import klayout.lay' 2>/dev/null || { echo "layout: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }

layout-draw: layout-tools
	@rm -rf $(LAYOUT_DIR); mkdir -p $(LAYOUT_DIR)/drc $(LAYOUT_DIR)/extract
	@echo "== layout: drawing sspd in Magic"
	@printf '%s\n' 'if {[catch {source $(LAYOUT_SCRIPT)} message]} {puts stderr "layout/sspd.tcl: $$message"; exit 1}' \
	  'writeall force' 'gds write sspd.gds' 'quit -noprompt' > $(LAYOUT_DIR)/draw.tcl
	@cd $(LAYOUT_DIR) && $(MAGIC_BATCH) draw.tcl </dev/null >draw.log 2>&1 \
	  || { grep -iE 'error|layout/sspd.tcl' draw.log | head -$(LAYOUT_SHOWN) >&2; echo "layout: Magic failed to draw sspd (log: $(LAYOUT_DIR)/draw.log)" >&2; exit 1; }
	@for file in sspd.mag sspd.gds; do \
	  [ -s $(LAYOUT_DIR)/$$file ] || { echo "layout: Magic wrote no $(LAYOUT_DIR)/$$file (log: $(LAYOUT_DIR)/draw.log)" >&2; exit 1; }; \
	done

# Magic's full DRC and the area. The extraction runs in a session of its own, since after a
# full-rules check of the flat copy Magic extracted no high-resistance poly resistor.
define LAYOUT_MAGIC_DRC
gds read ../sspd.gds
load sspd
select top cell
set bounds [box values]
set figures [open area.txt w]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
puts $figures [format "%.3f %.3f %.1f" $width $height [expr {$width * $height}]]
close $figures

# The flat copy is checked so that every error is listed in top-cell coordinates.
flatten sspd_drc
load sspd_drc
select top cell
drc style drc(full)
drc check
drc catchup
set report [open drc_magic.txt w]
foreach {rule boxes} [drc listall why] {
    foreach place $boxes {
        puts $report [format "%s\t(%.3f, %.3f) to (%.3f, %.3f) um" $rule {*}[lmap value $place {expr {$value * 0.005}}]]
    }
}
close $report
endef

# flat netlists, without capacitance for netgen and with it for simulation
define LAYOUT_MAGIC_EXTRACT
gds read ../sspd.gds
load sspd
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o sspd_lvs.spice
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o ../sspd.spice
endef

# counts and the first items of the KLayout report, by rule
define LAYOUT_KLAYOUT_REPORT
import sys
import xml.etree.ElementTree as tree

items = tree.parse(sys.argv[1]).getroot().findall("./items/item")
shown = int(sys.argv[2])
print(len(items))
for item in items[:shown]:
    rule = item.findtext("category", "").strip("'")
    place = item.findtext("values/value", "")
    print(f"{rule}\t{place[:120]}")
endef

layout: layout-draw
	$(file >$(LAYOUT_DIR)/drc/steps.tcl,$(value LAYOUT_MAGIC_DRC))
	$(file >$(LAYOUT_DIR)/extract/steps.tcl,$(value LAYOUT_MAGIC_EXTRACT))
	$(file >$(LAYOUT_DIR)/drc/klayout_report.py,$(value LAYOUT_KLAYOUT_REPORT))
	@status=0; cd $(LAYOUT_DIR); \
	for step in drc extract; do \
	  printf '%s\n' 'if {[catch {source steps.tcl} message]} {puts stderr "$$message"; exit 1}' 'quit -noprompt' > $$step/run.tcl; \
	done; \
	echo "== layout: Magic DRC (full rules) and area"; \
	(cd drc && $(MAGIC_BATCH) run.tcl </dev/null >magic.log 2>&1) || { echo "layout: Magic DRC failed (log: $(LAYOUT_DIR)/drc/magic.log)" >&2; status=1; }; \
	if [ -f drc/drc_magic.txt ]; then \
	  count=$$(wc -l < drc/drc_magic.txt); echo "magic drc errors = $$count"; \
	  if [ $$count -gt 0 ]; then head -$(LAYOUT_SHOWN) drc/drc_magic.txt; status=1; fi; \
	else echo "layout: Magic wrote no DRC list" >&2; status=1; fi; \
	echo "== layout: Magic extraction, capacitance only"; \
	(cd extract && $(MAGIC_BATCH) run.tcl </dev/null >magic.log 2>&1) || { echo "layout: Magic extraction failed (log: $(LAYOUT_DIR)/extract/magic.log)" >&2; status=1; }; \
	echo "== layout: KLayout DRC (sky130A_mr.drc, front end, back end and grid)"; \
	klayout -b -r $(KLAYOUT_DECK) -rd input=sspd.gds -rd top_cell=sspd -rd report=drc_klayout.lyrdb \
	  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=$(LAYOUT_THREADS) >drc_klayout.log 2>&1 \
	  || { echo "layout: KLayout failed (log: $(LAYOUT_DIR)/drc_klayout.log)" >&2; status=1; }; \
	if [ -f drc_klayout.lyrdb ] && $(LAYOUT_PYTHON) drc/klayout_report.py drc_klayout.lyrdb $(LAYOUT_SHOWN) > drc_klayout.txt; then \
	  count=$$(head -1 drc_klayout.txt); echo "klayout drc errors = $$count"; \
	  if [ "$$count" != 0 ]; then tail -n +2 drc_klayout.txt; status=1; fi; \
	else echo "layout: no readable KLayout report" >&2; status=1; fi; \
	echo "== layout: netgen LVS against blocks/sspd.spice"; \
	sed 's/ [$$] .*//' $(CURDIR)/blocks/sspd.spice > extract/sspd_schematic.spice; \
	if [ -f extract/sspd_lvs.spice ] && [ -f sspd.spice ]; then \
	  netgen -batch lvs "extract/sspd_lvs.spice sspd" "extract/sspd_schematic.spice sspd" $(NETGEN_SETUP) lvs.out >lvs.log 2>&1 \
	    || { echo "layout: netgen failed (log: $(LAYOUT_DIR)/lvs.log)" >&2; status=1; }; \
	  if grep -q 'Circuits match uniquely' lvs.out && ! grep -qE 'Property errors|failed pin matching|do not match' lvs.out; then \
	    echo "lvs = match"; \
	  else \
	    echo "lvs = mismatch (report: $(LAYOUT_DIR)/lvs.out)"; status=1; \
	    grep -E 'Final result|Property errors|Mismatch|^Net: |^Instance: |no matching' lvs.out | head -$(LAYOUT_SHOWN); \
	  fi; \
	else echo "layout: Magic wrote no extracted netlist" >&2; status=1; fi; \
	echo "== layout: drawing the PNG"; \
	$(LAYOUT_PYTHON) $(CURDIR)/layout/sspd_png.py sspd.gds $(CURDIR)/doc/img/sspd_layout.png $(KLAYOUT_COLOURS) >png.log 2>&1 \
	  || { echo "layout: the PNG was not drawn (log: $(LAYOUT_DIR)/png.log)" >&2; status=1; }; \
	if [ -f drc/area.txt ]; then \
	  read width height area < drc/area.txt; \
	  echo "sspd bounding box = $$width x $$height um, area = $$area um2"; \
	else echo "layout: no bounding box was read" >&2; status=1; fi; \
	exit $$status

test: venv
	$(PY) -m pytest -q tests

# One job a core and one more. Every bench's wall time then stays under half its time-out, and
# signoff shares the jobs among the three planted faults, so on eight cores the filter fault
# reruns the model bench's three corners at once. A fourth fault needs this looked at again.
# Every run keeps its own single thread.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

check: venv rtl layout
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
	rm -rf build/signoff build/rtl build/afc build/work build/layout
