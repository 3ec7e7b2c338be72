# nowlan_quad build and test

CELLS := bias gm core levels out
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all schematics netlist sim test unit signoff gmid clean

all: netlist

# type out the leaf schematics from xschem/generate.py
schematics:
	$(PYTHON) xschem/generate.py

netlist: $(NETLISTS)

# netlist one leaf cell in batch mode
build/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }
	@! grep -n -E '\bnet[0-9]+\b' $@ || { echo "netlist of $* has unnamed nets"; rm -f $@; exit 1; }

# main job: the product transient at the typical corner
sim: netlist
	signoff sim signoff/nowlan_quad.toml tran --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# block testbenches at the typical corner
BLOCKS := bias gm core

blocks: netlist
	@for block in $(BLOCKS); do \
	  mkdir -p build/blocks/$$block; \
	  printf '.lib %s tt\n.temp 27\n' "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" > build/blocks/$$block/corner.spice; \
	  echo "block bench $$block"; \
	  (cd build/blocks/$$block && ngspice -b ../../../benches/blocks/$${block}_tb.sp > $${block}_tb.log 2>&1) || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$block/$${block}_tb.log || true; \
	done

# datasheet curves from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/nowlan_quad/spec doc/plots

# 200-sample mismatch run at tt, recorded in doc/mismatch.md
mc200: netlist
	signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200 --out build/signoff/mc200 > build/mc200.txt
	@{ echo "# Mismatch run of 200 samples"; echo; \
	   echo "Written by \`make mc200\` from \`signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200\`"; \
	   echo "on the schematic, $$(date -u +%Y-%m-%d). The command printed:"; echo; \
	   sed -n '1,2p' build/mc200.txt | sed 's/^/    /'; } > doc/mismatch.md
	@cat doc/mismatch.md

# gm/ID of one core pair at each corner
gmid:
	$(PYTHON) scripts/gmid.py doc/gmid.md

clean:
	rm -rf build
