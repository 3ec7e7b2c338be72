# nowlan_quad build and test

CELLS := bias zconv gmx gm core levels out
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlist layout extracted sim test unit signoff gmid parameters clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell in batch mode
build/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }
	@! grep -n -E '\bnet[0-9]+\b' $@ || { echo "netlist of $* has unnamed nets"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn cells, each placed and wired by its own layout/CELL.tcl
DRAWN := core gmx gm out

layout: $(DRAWN:%=build/layout/%.gds)

# the two transconductors share their placement
build/layout/gmx.gds build/layout/gm.gds: layout/transconductor.tcl

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log

# Magic's extraction of each drawn cell, with its parallel fingers merged into one device each, so
# that the whole multiplier's benches evaluate 91 transistors instead of 558 (measure/fingers.py)
EXTRACTED := $(DRAWN:%=build/extracted/%.merged.spice)

extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml measure/fingers.py
	@mkdir -p build/logs
	signoff extract signoff/$*.toml $* > build/logs/extract_$*.log 2>&1 || { cat build/logs/extract_$*.log; exit 1; }
	$(PYTHON) -m measure.fingers build/extracted/$*.spice $@

# main job: the product transient at the typical corner
sim: netlist layout extracted
	signoff sim signoff/nowlan_quad.toml tran --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, so that one run's extraction and faults
# overlap another's benches. The drawn cells' runs are mostly one-thread DRC and extraction, so two
# jobs serve each of them; the divider's run gets four, one a corner, and the multiplier's the rest.
SIGNOFF_CORES ?= 8

signoff: netlist layout extracted
	@mkdir -p build/logs; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in nowlan_quad) cores=$(SIGNOFF_CORES);; divider) cores=4;; *) cores=2;; esac; \
	  echo "signoff run $$config -j $$cores"; \
	  signoff run $$config -j $$cores > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$${entry#*:}.toml:"; cat build/logs/$${entry#*:}.log; \
	done; \
	exit $$status

test: netlist layout extracted unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# block testbenches at the typical corner
BLOCKS := bias zconv gm core

blocks: netlist
	@for block in $(BLOCKS); do \
	  mkdir -p build/blocks/$$block; \
	  printf '.lib %s tt\n.temp 27\n.param vdd=5\n' "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" > build/blocks/$$block/corner.spice; \
	  echo "block bench $$block"; \
	  $(PYTHON) -m measure.drive --header build/blocks/$$block/corner.spice --netlist "" --out build/blocks/$$block || exit 1; \
	  (cd build/blocks/$$block && ngspice -b ../../../benches/blocks/$${block}_tb.sp > $${block}_tb.log 2>&1) || exit 1; \
	  $(PYTHON) -m measure.data build/blocks/$$block/$${block}_tb.log || { echo "block bench $$block: ngspice error"; exit 1; }; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$block/$${block}_tb.log || { echo "block bench $$block printed no figures"; exit 1; }; \
	done

# datasheet curves from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py --run build/signoff/nowlan_quad/spec --mismatch build/mismatch --out doc/plots

# 200-sample mismatch runs at tt and ss_cold, recorded in doc/mismatch.md
# A missed row makes signoff exit 1, and the run must still be recorded, so each run is judged by
# its printed feedthrough row instead.
MISMATCH_CORNERS := tt ss_cold

.PHONY: mc200 mcz linecycle crossings poles

mc200: netlist layout extracted
	@mkdir -p build/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  echo "mc200: 200 samples at $$corner"; \
	  signoff sim signoff/nowlan_quad.toml mc --corner $$corner --samples 200 --out build/mismatch/$$corner \
	    > build/mismatch/$$corner.txt 2>&1; \
	  grep -q "^row feedthrough, .* at $$corner, 3sigma of 200 samples" build/mismatch/$$corner.txt || \
	    { cat build/mismatch/$$corner.txt; echo "mc200: no feedthrough row over 200 samples at $$corner"; exit 1; }; \
	done
	@sed -n '/^## Divider feedthrough/,$$p' doc/mismatch.md > build/mismatch/divider_section.md
	@{ echo "# Mismatch runs"; echo; \
	   echo "Written by \`make mc200\` on $$(date -u +%Y-%m-%d), with gmx, gm, core and out extracted. The sign-off holds the"; \
	   echo "feedthrough to 3 sigma of 30 samples at tt. These runs repeat the mc testbench with 200 fixed-seed"; \
	   echo "samples at tt and at ss_cold, where the weak-inversion offsets of the core weigh most."; \
	   for corner in $(MISMATCH_CORNERS); do \
	     echo; echo "## $$corner"; echo; \
	     echo "\`signoff sim signoff/nowlan_quad.toml mc --corner $$corner --samples 200\` printed:"; echo; \
	     grep -E "^(mc $$corner mismatch:|row feedthrough,)" build/mismatch/$$corner.txt | sed 's/^/    /'; \
	   done; \
	   if [ -s build/mismatch/divider_section.md ]; then echo; cat build/mismatch/divider_section.md; fi; } > doc/mismatch.md
	@cat doc/mismatch.md

# divider feedthrough at Z = 0.4 V over 30 samples at tt, added to doc/mismatch.md
# No row asks for the mcz testbench, so CI never runs it. Set MCZ_JOBS on a shared machine to cap
# the ngspice runs that signoff starts side by side.
MCZ_SAMPLES := 30
MCZ_JOBS ?=
MCZ_SIM = signoff sim signoff/divider.toml mcz --corner tt --samples $(MCZ_SAMPLES) --out build/mismatch/z04$(if $(MCZ_JOBS), -j $(MCZ_JOBS))

mcz: netlist layout extracted
	@mkdir -p build/mismatch
	@echo "mcz: $(MCZ_SAMPLES) samples at tt, Z = 0.4 V"
	@$(MCZ_SIM) > build/mismatch/z04.txt 2>&1 || \
	  { cat build/mismatch/z04.txt; echo "mcz: signoff sim failed"; exit 1; }
	@cat build/mismatch/z04.txt
	$(PYTHON) scripts/mismatch.py build/mismatch/z04 --bench mcz --corner tt --samples $(MCZ_SAMPLES) \
	  --printed build/mismatch/z04.txt --command "$(MCZ_SIM)" --section build/mismatch/z04.md --doc doc/mismatch.md

# line-current THD of one rectified cycle at tt and ss_cold beside the model's, in doc/datasheet.md
# No row asks for the linecycle testbench, so CI never runs it.
LINECYCLE_CORNERS := tt ss_cold

linecycle: netlist layout extracted
	@mkdir -p build/linecycle
	@for corner in $(LINECYCLE_CORNERS); do \
	  echo "linecycle: one rectified cycle at $$corner"; \
	  start=$$(date +%s); \
	  signoff sim signoff/nowlan_quad.toml linecycle --corner $$corner --out build/linecycle/$$corner \
	    > build/linecycle/$$corner.txt 2>&1 || \
	    { cat build/linecycle/$$corner.txt; echo "linecycle: signoff sim failed at $$corner"; exit 1; }; \
	  cat build/linecycle/$$corner.txt; \
	  echo "linecycle: $$corner took $$(( $$(date +%s) - start )) s"; \
	  post=build/linecycle/$$corner/spec/linecycle/$$corner/post.log; \
	  test -s $$post || { echo "linecycle: no figures from the post at $$corner"; exit 1; }; \
	  cp $$post build/linecycle/$$corner.figures; \
	  cat build/linecycle/$$corner.figures; \
	done
	$(PYTHON) scripts/linecycle.py build/linecycle --corners $(LINECYCLE_CORNERS) --parameters model/corners --doc doc/datasheet.md

# block and dc benches at the corner crossings, recorded in doc/crossings.md
CROSSINGS_OUT ?= build/crossings

crossings: netlist
	$(PYTHON) scripts/crossings.py --out $(CROSSINGS_OUT) doc/crossings.md

# pole budget of the weak nodes at X = Y = +FS, ss_hot, on the extracted cells (doc/design.md, Allocation)
poles: netlist layout extracted
	$(PYTHON) scripts/poles.py --out build/poles

# gm/ID of one core pair at each corner
gmid:
	$(PYTHON) scripts/gmid.py doc/gmid.md

# model parameters of every corner from the last sign-off run, into model/corners
parameters:
	@run=build/signoff/nowlan_quad/spec/model; files=""; \
	for corner in tt ss_hot ss_cold ff_cold; do \
	  for name in parameters parameters_z04; do \
	    test -s $$run/$$corner/$$name.toml || { echo "parameters: $$run/$$corner/$$name.toml is missing"; exit 1; }; \
	    files="$$files $$run/$$corner/$$name.toml"; \
	  done; \
	done; \
	$(PYTHON) -m model $$files || exit 1; \
	mkdir -p model/corners; \
	for corner in tt ss_hot ss_cold ff_cold; do \
	  for suffix in "" _z04; do \
	    source=$$run/$$corner/parameters$$suffix.toml; \
	    { echo "# Copied by \`make parameters\` from $$source."; cat $$source; } > model/corners/$$corner$$suffix.toml; \
	    echo "parameters: model/corners/$$corner$$suffix.toml"; \
	  done; \
	done

clean:
	rm -rf build
