# kisquench build and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := cascode_mirror current_switch ring_island tiler_demo level_shifter pixel nvt_island res_string pnp_pair summing_unit \
  summing
SCHEMATICS := $(CELLS)
THICK_CELLS := cascode_mirror ring_island level_shifter pixel nvt_island summing
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LIBRARY := $(wildcard kisquench/*.py kisquench/primitives/__init__.py)

.PHONY: all netlists layouts check-rings signoff test pytest sizing study-rc clean
.DELETE_ON_ERROR:

all: signoff

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem needs its own home folder and an undo store in memory, because parallel calls can otherwise exit with no netlist
# and it finds the project's own symbols, such as level_shifter.sym, through its user library path
$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

build/netlist/%.spice: xschem/%.sch | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist/$*.tmp
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' -o build/netlist/$*.tmp $<
	@test -s build/netlist/$*.tmp/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" build/netlist/$*.tmp/$*.spice || { echo "xschem found no symbol for an instance of $*"; exit 1; }
	mv build/netlist/$*.tmp/$*.spice $@
	@rm -rf build/netlist/$*.tmp

build/netlist/pixel.spice: xschem/level_shifter.sym xschem/level_shifter.sch
build/netlist/summing.spice: xschem/summing_unit.sym xschem/summing_unit.sch xschem/summing_reference.sym \
  xschem/summing_reference.sch

build/gds/cascode_mirror.gds: build/netlist/cascode_mirror.spice kisquench/primitives/mirror.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.mirror $< $@

build/gds/current_switch.gds: build/netlist/current_switch.spice kisquench/primitives/current_switch.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.current_switch $< $@

build/gds/ring_island.gds: build/netlist/ring_island.spice kisquench/primitives/ring_island.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.ring_island $< $@

build/gds/tiler_demo.gds: build/netlist/tiler_demo.spice kisquench/primitives/tiler_demo.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.tiler_demo $< $@

build/gds/level_shifter.gds: build/netlist/level_shifter.spice kisquench/primitives/level_shifter.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.level_shifter $< $@

build/gds/pixel.gds: build/netlist/pixel.spice kisquench/blocks/pixel.py $(LIBRARY)
	$(PYTHON) -m kisquench.blocks.pixel $< $@

build/gds/nvt_island.gds: build/netlist/nvt_island.spice kisquench/primitives/nvt_island.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.nvt_island $< $@

build/gds/res_string.gds: build/netlist/res_string.spice kisquench/primitives/res_string.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.res_string $< $@

build/gds/pnp_pair.gds: build/netlist/pnp_pair.spice kisquench/primitives/pnp_pair.py $(LIBRARY)
	$(PYTHON) -m kisquench.primitives.pnp_pair $< $@

build/gds/summing_unit.gds: build/netlist/summing_unit.spice kisquench/blocks/summing_unit.py $(LIBRARY)
	$(PYTHON) -m kisquench.blocks.summing_unit $< $@

build/gds/summing.gds: build/netlist/summing.spice kisquench/blocks/summing.py $(LIBRARY)
	$(PYTHON) -m kisquench.blocks.summing $< $@

# run the closure check on every cell with thick devices, and fail if any fails
check-rings: $(THICK_CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(THICK_CELLS); do \
	  $(PYTHON) -m kisquench.rings build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

signoff: netlists layouts
	signoff run signoff/kisquench.toml

pytest: netlists
	$(PYTHON) -m pytest -v tests

test: pytest check-rings signoff

sizing: build/netlist/pixel.spice build/netlist/summing.spice
	$(PYTHON) -m kisquench.sizing

# run the pixel's rows on its R/C netlist at ss_cold and ss_hot, outside CI
study-rc: netlists layouts
	signoff sim signoff/kisquench.toml quench vq enable idle countloss powerup --corner ss_cold,ss_hot \
	  -D pixel_parasitics=rc --out build/study/pixel-rc

clean:
	rm -rf build
