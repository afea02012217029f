# Wave active filter macro: netlists from the drawn sheets, and sequencer builds.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SHEETS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(SHEETS:%=build/xschem/%.spice)

.PHONY: all netlists test clean

all: netlists

# xschem needs a .xschem folder under HOME, and memory undo for parallel runs
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

clean:
	rm -rf build

# Logic builds (sequencer) and other block-specific rules
-include mk/*.mk

# The test command: the project's own tests, then signoff on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all layout-rules
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
all: seq
