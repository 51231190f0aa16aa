# ------------------------------------------------------------------
# Makefile  builds, benches and checks of urbeam
# ------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/urbeam.toml
CORNER  ?= tt
SCRATCH := build/runs

export TMPDIR ?= /tmp

include flow/cells.mk

.PHONY: all rtl flow typ wake model sweeps seq-bench test unit signoff detector levels wake-steps crossed clean \
        layout layout-pictures plots

all: rtl

# ---------------------------------------------------------------- logic
rtl: rtl/urbeam_seq.vvp

rtl/urbeam_seq.vvp: rtl/urbeam_seq.sv
	iverilog -g2012 -o $@ $<

build/seq/urbeam_seq_tb.vvp: rtl/urbeam_seq.sv tb/urbeam_seq_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Prints failures and unknown_outputs for the sequencer rows.
seq-bench: build/seq/urbeam_seq_tb.vvp
	@vvp -n $< | tee build/seq/urbeam_seq_tb.log | grep -E '^(FAIL|UNKNOWN|failures|unknown_outputs)'
	@grep -q '^failures = ' build/seq/urbeam_seq_tb.log
	@grep -q '^unknown_outputs = ' build/seq/urbeam_seq_tb.log

# ---------------------------------------------------------------- layout
# Magic draws each block from its script into build/layout; the PNGs in
# doc/ are made from those GDS files by layout/picture.py.
DRAWN    := comparator amp fbamp
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/layout_%.png)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/draw.sh layout/passives.py layout/extblock.py
	bash layout/draw.sh $<

layout-pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# ---------------------------------------------------------------- benches
typ: rtl seq-cells
	signoff sim $(CONFIG) train --corner tt

wake: rtl seq-cells
	signoff sim $(CONFIG) wake --corner $(CORNER)

model: rtl
	signoff sim $(CONFIG) model --corner tt

# ---------------------------------------------------------------- sweeps
# The model is fitted at tt and its card feeds the code and rate sweeps,
# while the transistor trains run one at a time beside them, so that no
# more than three ngspice runs go at once. doc/sweep_rate.csv and
# doc/sweep_code.csv are written from these runs, failed ones included.
SWEEPS := build/sweeps

sweeps: rtl
	@rm -rf $(SWEEPS) && mkdir -p $(SWEEPS)
	status=0; \
	signoff sim $(CONFIG) train train20 --corner tt -j 1 --out $(SWEEPS)/transistors \
	    > $(SWEEPS)/transistors.log 2>&1 & transistors=$$!; \
	signoff sim $(CONFIG) model --corner tt --out $(SWEEPS)/model \
	&& URBEAM_PARAMETERS=$(CURDIR)/$(SWEEPS)/model/spec/model/tt/parameters.json URBEAM_JOBS=2 \
	   signoff sim $(CONFIG) sweep_code sweep_rate --corner tt -j 1 --out $(SWEEPS)/sweeps || status=1; \
	wait $$transistors || status=1; \
	cat $(SWEEPS)/transistors.log; \
	$(PYTHON) model/sweep.py record $(SWEEPS) || status=1; \
	exit $$status

# ---------------------------------------------------------------- datasheet
# The plots are drawn from the records committed in doc/, and need
# matplotlib, which CI does not install.
plots:
	$(PYTHON) doc/plots.py

# ---------------------------------------------------------------- design runs
# Runs of the design review that no locked row names.
detector:
	for corner in ff_cold ss_hot; do signoff sim $(CONFIG) detector --corner $$corner || exit 1; done

# The margins read each device by its schematic name, which extraction
# renumbers, so levels runs on the schematic of the drawn blocks too.
levels:
	for corner in ss_cold ff_hot; do signoff sim $(CONFIG) levels --corner $$corner --schematic || exit 1; done

flow:
	bash flow/run.sh

# One photon stepped from en's rise to past arm, at the two corners of the
# review. Each step must leave the wire recovered and count a later photon.
STEPS := 20n,120n,220n,320n,420n,520n,620n,720n,820n
wake-steps: rtl
	for corner in ss_hot ff_cold; do \
	    signoff sim $(CONFIG) wake_step --corner $$corner --at tphoton=$(STEPS) || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's
# ranges, which the locked corners leave out. The scratch configuration is
# the channel's own with six corners added, and lives in build/ only.
CROSSED         := build/crossed
CROSSED_CORNERS := ss_1v32_cold,ff_1v08_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSED_BENCHES := loop startup quench levels seqcells train

crossed: rtl seq-cells
	@mkdir -p $(CROSSED)
	{ cat $(CONFIG); \
	  printf '%s\n' \
	    '[[corner]]' 'name = "ss_1v32_cold"' 'process = "ss"' 'vdd = 1.32' 'temp = -40' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	    '[[corner]]' 'name = "ff_1v08_hot"'  'process = "ff"' 'vdd = 1.08' 'temp = 85'  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	    '[[corner]]' 'name = "ss_bcs_cold"'  'process = "ss"' 'vdd = 1.08' 'temp = -40' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	    '[[corner]]' 'name = "ss_bcs_hot"'   'process = "ss"' 'vdd = 1.08' 'temp = 85'  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	    '[[corner]]' 'name = "ff_wcs_cold"'  'process = "ff"' 'vdd = 1.32' 'temp = -40' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	    '[[corner]]' 'name = "ff_wcs_hot"'   'process = "ff"' 'vdd = 1.32' 'temp = 85'  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"'; \
	} > $(CROSSED)/crossed.toml
	status=0; \
	signoff sim $(CROSSED)/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	    --samples 0 --schematic -j 3 --out $(CROSSED)/runs || status=1; \
	signoff sim $(CROSSED)/crossed.toml bias --corner $(CROSSED_CORNERS) \
	    --samples 2 --schematic -j 3 --out $(CROSSED)/bias || status=1; \
	exit $$status

# ---------------------------------------------------------------- checks
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is judged: the channel's, the crossing that keeps
# the cases of make crossed that once stopped, and the drawn blocks'.
signoff: rtl seq-cells layout
	status=0; for config in $(CONFIG) signoff/crossed.toml $(DRAWN:%=signoff/%.toml); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: layout unit signoff

clean:
	rm -rf build rtl/*.vvp
