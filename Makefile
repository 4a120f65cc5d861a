# ============================================================================
# Makefile : layouts, netlists, tests and sign-off
# ============================================================================
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
KIT      := $(PDK_ROOT)/ihp-sg13g2
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python
KLAYOUT  ?= klayout
XSCHEM   ?= xschem
SIGNOFF  ?= signoff

ROWS     := buffer_row_4 buffer_row_16 buffer_row_32
MIRRORS  := mirror_1x1 mirror_1x4 mirror_trim
RINGS    := ring_psub_4 ring_psub_8 ring_psub_16 ring_nwell_4 ring_nwell_8 ring_nwell_16
PAIRS    := diffpair_2 diffpair_4 diffpair_8
NPNS     := npn_pair_1 npn_pair_2 npn_pair_4
CELLS    := $(ROWS) $(MIRRORS) $(RINGS) $(PAIRS) $(NPNS)
BLOCK    := bias sampler flop residue encoder tdc
SIZING   := jiatap/tdc/sizing.py jiatap/tdc/measured.toml
CONFIGS  := primitives tdc
SOURCES  := $(wildcard jiatap/*.py jiatap/primitives/*.py) $(SIZING)
SIGNED   := build/signoff/primitives

export PDK_ROOT PDK

.PHONY: all gds netlists sizes test pytest ringcheck signoff secondcheck clean

all: gds netlists sizes

# ---------------------------------------------------------------- layouts

gds: $(CELLS:%=build/gds/%.gds)

# The kit's PCell loader writes its preprocessed modules into the temporary
# folder under fixed names, so every KLayout run gets a folder of its own.
build/gds/%.gds: $(SOURCES)
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r jiatap/build.py \
	  -rd root=$(CURDIR) -rd out=$(CURDIR)/build/gds -rd cells=$*

# ---------------------------------------------------------------- schematics

netlists: $(CELLS:%=build/xschem/%.spice) $(BLOCK:%=build/xschem/%.spice)

xschem/stage.sch: xschem/stage.py $(SIZING)
	python3 xschem/stage.py

# The row schematics and symbols are committed, so make must not take them
# for intermediate files and delete them after a netlist.
.SECONDARY: $(ROWS:%=xschem/%.sch) $(ROWS:%=xschem/%.sym)
xschem/buffer_row_%.sch xschem/buffer_row_%.sym: xschem/rows.py xschem/logic.py $(SIZING)
	python3 xschem/rows.py $*

xschem/mirror_%.sch: xschem/mirrors.py jiatap/primitives/mirror.py $(SIZING)
	python3 xschem/mirrors.py $*

xschem/bias.sch xschem/bias.sym &: xschem/bias.py xschem/mirrors.py xschem/logic.py $(SIZING)
	python3 xschem/bias.py

build/xschem/bias.spice: xschem/mirror_trim.sch

xschem/sampler.sch xschem/flop.sch xschem/sampler.sym xschem/flop.sym &: xschem/logic.py xschem/mirrors.py $(SIZING)
	python3 xschem/logic.py

xschem/residue.sch xschem/residue.sym &: xschem/residue.py xschem/logic.py xschem/rows.py $(SIZING)
	python3 xschem/residue.py

build/xschem/residue.spice: xschem/sampler.sch xschem/flop.sch

xschem/encoder.sch xschem/encoder.sym &: xschem/encoder.py xschem/logic.py $(SIZING)
	python3 xschem/encoder.py

TOPSYMBOLS := bias residue buffer_row_32 sampler encoder
xschem/tdc.sch xschem/tdc.sym &: xschem/tdc.py xschem/logic.py $(TOPSYMBOLS:%=xschem/%.sym)
	python3 xschem/tdc.py

build/xschem/tdc.spice: $(TOPSYMBOLS:%=xschem/%.sch) xschem/flop.sch xschem/mirror_trim.sch

xschem/ring_%.sch: xschem/rings.py xschem/mirrors.py jiatap/primitives/rings.py
	python3 xschem/rings.py $*

xschem/diffpair_%.sch: xschem/diffpairs.py xschem/mirrors.py jiatap/primitives/diffpair.py
	python3 xschem/diffpairs.py $*

xschem/npn_pair_%.sch: xschem/npn_pairs.py jiatap/primitives/npn_pair.py
	python3 xschem/npn_pairs.py $*

# xschem exits without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/stage.sch
	@mkdir -p build/xschem "$(or $(HOME),/tmp)/.xschem"
	cd xschem && $(XSCHEM) -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	  --tcl 'set top_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\*\*\.subckt $* ' $@

# ---------------------------------------------------------------- sizes

# the block's sizes as SPICE parameters for the benches and as a table for the layout
sizes: build/tdc/sizing.spice

build/tdc/sizing.spice: $(SIZING) $(wildcard jiatap/tdc/*.py)
	@mkdir -p build/tdc
	python3 -m jiatap.tdc.sizing --spice $@ --table build/tdc/sizes.csv > build/tdc/sizing.txt

# ---------------------------------------------------------------- checks

test: pytest ringcheck signoff secondcheck

$(VENV)/bin/python: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	@touch $@

pytest: all $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

# every ring of every built cell against the annulus its generator promised
ringcheck: gds $(VENV)/bin/python
	$(PYTHON) -m jiatap.checks.ringcheck build/gds $(CELLS)

# every configuration runs whole, then the area estimate is set beside its figures
signoff: all $(VENV)/bin/python
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run signoff/$$config.toml || status=1; done; \
	$(PYTHON) -m jiatap.checks.area --report build/signoff/primitives/report.json \
	  --pending signoff/pending $(CELLS) || status=1; \
	exit $$status

# The hand ratio, the trim unit counts and the summed capacitances against
# the figures of the sign-off run just made. Every script runs, and any one
# that disagrees or cannot read its input fails the target.
TRIMLOGS     := $(foreach corner,tt_27 ss_m40 ff_125,$(SIGNED)/spec/trim/$(corner)/run.log)
SECONDCHECKS := "mirror_hand.py check $(SIGNED)/spec/mirror/tt_27/run.log" \
                "trim_hand.py check $(TRIMLOGS)" \
                "pair_caps.py check $(SIGNED)/netlists/diffpair_8.spice $(SIGNED)/spec/pair/tt_27/run.log" \
                "npn_caps.py $(SIGNED)/netlists/npn_pair_4.spice $(SIGNED)/spec/npn/tt_27/run.log"

secondcheck: signoff
	@status=0; for check in $(SECONDCHECKS); do \
	  echo "$(PYTHON) benches/$$check"; $(PYTHON) benches/$$check || status=1; done; \
	exit $$status

clean:
	rm -rf build
