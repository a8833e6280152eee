# atalaya-npath flow

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
DESIGN := npath300
CELLS := ota bias branch branch_side driver path npath300
LAID := ota bias

export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VIEWS := designs/$(DESIGN)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(LAID:%=build/gds/%.gds)
DEVICES := nfet_01v8_lvt,pfet_01v8_lvt
CORNERS := tt,ss,ff,sf,fs
LUT_STAMP := build/lut/.stamp
OTA_REQUEST := --dc-gain 50 --pm 60 --load 1p
NPATH_REQUEST := --fclk 300e6 --gain 10 --bw 8e6

.PHONY: install lut size emit netlist layout build test signoff check bench-lut bench-size clean

# Python package and its test tools, once per change of pyproject.toml
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@mkdir -p build && touch $@

install: build/.installed

# gm/ID tables of both devices at every locked corner
$(LUT_STAMP): build/.installed atalaya/lut.py atalaya/kit.py atalaya/templates/lut.sp.j2 signoff/$(DESIGN).limits.toml
	$(PYTHON) -m atalaya.cli lut --device $(DEVICES) --corners $(CORNERS) --design $(DESIGN)
	@touch $@

lut: $(LUT_STAMP)

size: lut
	$(PYTHON) -m atalaya.cli size ota $(OTA_REQUEST) --design $(DESIGN)
	$(PYTHON) -m atalaya.cli size npath $(NPATH_REQUEST) --design $(DESIGN)

emit: size
	$(PYTHON) -m atalaya.cli emit --design $(DESIGN)

# xschem exits 1 without a netlist on some runs where HOME has no .xschem, so make it first.
# The design's own folder joins the symbol path, so that a cell finds its subcells' symbols.
build/netlist/%.spice: $(VIEWS)/xschem/%.sch $(VIEWS)/xschem/%.sym $(wildcard $(VIEWS)/xschem/*)
	@mkdir -p $(dir $@) "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(abspath $(VIEWS)/xschem)' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ || { echo "netlist: xschem wrote no $@" >&2; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "netlist: $@ misses a subcell" >&2; exit 1; }

netlist: $(NETLISTS)

# Magic writes the GDS through the emitted script, from the project root
build/gds/%.gds: $(VIEWS)/magic/%.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "layout: Magic wrote no $@" >&2; exit 1; }

layout: $(LAYOUTS)

build: emit
	$(MAKE) netlist layout

test: install
	$(PYTHON) -m pytest -v

signoff: build
	signoff run signoff/$(DESIGN).toml

# Tests and sign-off both run whatever the other gives, and either failing fails the target.
# The subshell's last times line is the CPU time of signoff alone, against the 75 core-minute budget.
check:
	@status=0; \
	$(MAKE) build || status=1; \
	$(MAKE) test || status=1; \
	( signoff run signoff/$(DESIGN).toml; code=$$?; times > build/signoff.times; exit $$code ) || status=1; \
	echo "signoff run, CPU time of signoff and its tools (user, system): $$(tail -n 1 build/signoff.times)"; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi; \
	exit $$status

# Benchmark, not a test: the tables of both devices at five corners from scratch, timed by
# the command's own last line
bench-lut: install
	rm -rf build/lut
	@echo "bench-lut: $$(nproc) cores"
	$(PYTHON) -m atalaya.cli lut --device $(DEVICES) --corners $(CORNERS) --design $(DESIGN)
	@touch $(LUT_STAMP)

# Benchmark, not a test: size npath once the tables exist, timed by the command's last line
bench-size: lut
	@echo "bench-size: $$(nproc) cores"
	$(PYTHON) -m atalaya.cli size npath $(NPATH_REQUEST) --design $(DESIGN)

clean:
	rm -rf build spec .pytest_cache
