PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := altank_pair altank_varactor altank_bank altank_bias altank_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_PARTS := build/xschem/altank_pair.spice build/xschem/altank_varactor.spice \
  build/xschem/altank_bank.spice spice/altank_core.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists model layout extracted rules png plots top crossings pushing flow check test signoff pending clean

all: netlists model layout extracted top flow

netlists: $(NETLISTS) build/core/altank_core.spice

# the core's schematic for LVS and the core bench: its leaves and its level
build/core/altank_core.spice: $(CORE_PARTS)
	@mkdir -p build/core
	cat $^ > $@

model: build/model/altank_vco.osdi

build/model/altank_vco.osdi: model/altank_vco.va
	@mkdir -p build/model
	openvaf $< -o $@

layout: build/layout/altank_core.gds

build/layout/altank_core.gds: layout/altank_core.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/altank_core.tcl < /dev/null
	@test -s $@

# Magic's netlist with its parallel fingers merged, which every bench simulates;
# one PSP instance a finger made the whole-circuit transients ten times slower
extracted: build/extracted/altank_core_merged.spice

build/extracted/altank_core_merged.spice: build/layout/altank_core.gds build/core/altank_core.spice \
  scripts/merge_fingers.py
	signoff extract layout/extract.toml altank_core
	python3 scripts/merge_fingers.py build/extracted/altank_core.spice $@

# the project's own LU.b and wide-metal spacing measurement on the GDS, which
# fails on any violation; signoff runs it too, as the rules bench
rules: layout
	python3 layout/rules.py build/layout/altank_core.gds > build/layout/rules.txt
	@cat build/layout/rules.txt
	@grep -qx 'violations = 0' build/layout/rules.txt

png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/altank_core.gds doc/altank_core.png

# the datasheet's curves from the folder of a whole sign-off run
RUN ?= build/signoff/altank
UNFILTERED ?=
plots:
	python3 scripts/plots.py $(RUN) doc $(if $(UNFILTERED),--unfiltered $(UNFILTERED))

# xschem exits 1 without a netlist when HOME has no .xschem, and drops runs
# that start in the same second unless undo is kept in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

top: netlists extracted
	signoff sim signoff/altank.toml top --corner tt

# each block's bench at the crossings beside the five corners, outside CI
CROSSINGS := ff_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_hot_lv,ss_bcs_cold_hv,ss_wcs_cold_hv,fast_hot_wcs
crossings: netlists extracted
	signoff sim benches/crossings.toml tune bank_q loopgain bias buffer stress \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# frequency pushing at tt for the datasheet, outside CI
pushing: netlists extracted
	signoff sim benches/pushing.toml pushing --corner tt --samples 0 --out build/signoff/pushing

# the band-select counter through the kit's stock flow; the bandsel_flow
# bench runs the same script again under signoff
flow:
	sh flow/run.sh

test:
	python3 -m pytest -q tests

# The configurations run one after the other, each into its own log, which is
# printed whole once both have ended; the target fails if either fails. Each
# gets one run a core. In the CI run of commit 1517ae0 both ran side by side
# at three times the cores, about 30 runs shared 8 cores, and the tune, pnoise
# and model benches passed signoff's 30-minute time-out; on that machine, with
# at most two other benches beside each, tune at slow_cold took about 7
# minutes, pnoise at tt 10 and model at tt 11. The cost: signoff gives each of
# the three planted faults a third of the cores, so the model bench under F2
# runs its six corners two at a time while most cores sit idle.
JOBS ?= $(shell nproc)
signoff: netlists model extracted
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  code=$$(cat build/logs/$$name.status 2>/dev/null || echo 1); \
	  [ "$$code" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending, every open row and every part not built yet:"
	@cat signoff/pending

# the pending list is printed whatever the sign-off run says
check: test netlists model extracted
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
