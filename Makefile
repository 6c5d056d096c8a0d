# ============================================================================
# Makefile : detox build, cells and checks
# ============================================================================

CARGO   ?= cargo
PYTHON  ?= $(or $(PYTHON_EXE),python3)
DETOX   := build/target/release/detox
TIMED   := .ci/timed
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all tool io cells extract char kit-comparison fo4 clock-energy pad-leakage ring-sample platform block block-comparison pictures bench views check test check-rails check-ring signoff

FLOW_HOME    ?= /opt/orfs/flow
PDK_ROOT     ?= /opt/pdk
PLATFORM_DIR := build/platform/detox
BLOCK_WORK   := build/block/work
BLOCK_FLOW   := $(BLOCK_WORK)/results/detox/block/base
BLOCK_LOGS   := $(BLOCK_WORK)/logs/detox/block/base
KIT_WORK     := build/block_kit
KIT_FLOW     := $(KIT_WORK)/results/ihp-sg13g2/block_core/base
KIT_LOGS     := $(KIT_WORK)/logs/ihp-sg13g2/block_core/base
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
NUM_CORES    ?= $(shell nproc)

# Pad-ring blocks stand on the kit's io site, so the row platform, the kit comparison
# and the rail-cluster check take the row cells alone
RING_BLOCKS  := clamp_rc rail_break
ROW_LEF       = $(filter-out build/lef/detox_site.lef $(RING_BLOCKS:%=build/lef/detox_%.lef),$(wildcard build/lef/detox_*.lef))
ROW_GDS       = $(filter-out $(RING_BLOCKS:%=build/gds/detox_%.gds),$(wildcard build/gds/detox_*.gds))

# The platform reads the committed LEF, which signoff's rebuilt check holds equal to build/lef
VIEW_LEF      = $(filter-out lef/detox_site.lef $(RING_BLOCKS:%=lef/detox_%.lef),$(wildcard lef/detox_*.lef))

all: cells char kit-comparison fo4 clock-energy pad-leakage block ring-sample

# ---------------------------------------------------------------- build
tool:
	$(TIMED) build $(CARGO) build --release --locked

cells: tool
	$(TIMED) cells $(DETOX) cells

# The netlists that signoff simulates again are the ones characterised
extract: cells
	$(TIMED) extract signoff extract signoff/detox.toml

char: extract
	$(TIMED) char $(DETOX) char --corner typ,slow

kit-comparison: cells char
	$(TIMED) kit $(PYTHON) scripts/kit_comparison.py --lib build/lib/typ_3p30V_25C/detox.lib --out build/reports/kit_comparison.csv $(ROW_LEF)

# FO4 of inv_1 from the typical Liberty beside an ngspice chain of the extracted cell
fo4: char
	$(CARGO) build --release --locked --example fo4_chain
	$(TIMED) fo4 build/target/release/examples/fo4_chain build/extracted/detox_inv_1.spice build/fo4
	$(PYTHON) scripts/fo4.py report --lib build/lib/typ_3p30V_25C/detox.lib --chain build/fo4/chain.csv --out build/reports/fo4.csv

# Clock energy of dfrbp_1 from the typical Liberty beside its own ngspice bench; fails when they differ
clock-energy: char
	$(CARGO) build --release --locked --example clock_energy
	$(TIMED) clock-energy build/target/release/examples/clock_energy build/extracted/detox_dfrbp_1.spice benches/clock_energy.sp build/clock_energy
	$(PYTHON) scripts/clock_energy.py --lib build/lib/typ_3p30V_25C/detox.lib --bench build/clock_energy/bench.csv --out build/reports/clock_energy.csv

# The kit's sg13g2_io as SPICE, read from its CDL, for the schematics that hold kit pads
io: tool
	PDK_ROOT=$(PDK_ROOT) $(TIMED) io $(DETOX) io-netlist

# DC current of the kit's pads at every corner of the die, from the converted CDL view
pad-leakage: io
	$(CARGO) build --release --locked --example pad_leakage
	$(TIMED) pad-leakage build/target/release/examples/pad_leakage build/io/sg13g2_io.spice benches/pad_leakage.sp \
	    signoff/die.limits.toml build/pad_leakage
	mkdir -p build/reports && cp build/pad_leakage/pad_leakage.csv build/reports/pad_leakage.csv

# sg13g2_IOPadVdd, clamp_rc, rail_break, clamp_rc and sg13g2_IOPadVss abutted, judged in signoff/die.toml
ring-sample: cells io
	$(TIMED) ring-sample $(PYTHON) klayout/ring_sample.py

# ---------------------------------------------------------------- block
# The flow's platform, assembled from the committed views and the cells' GDS. The project's files
# are copied, so that the folder stands on its own, and the kit's and the flow's are linked or
# named by path.
platform: cells
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/gds $(PLATFORM_DIR)/verilog
	cp flow/platform/config.mk flow/platform/platform.mk flow/platform/*.tcl $(PLATFORM_DIR)/
	cp -r lib $(PLATFORM_DIR)/
	cp verilog/detox.v $(PLATFORM_DIR)/verilog/
	cp $(ROW_GDS) $(PLATFORM_DIR)/gds/
	{ sed '/^END LIBRARY/d' lef/detox_site.lef; \
	  for lef in $(VIEW_LEF); do sed -n '/^MACRO/,/^END detox_/p' $$lef; echo; done; \
	  echo 'END LIBRARY'; } > $(PLATFORM_DIR)/lef/detox.lef
	ln -s $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(PLATFORM_DIR)/lef/
	ln -s $(KIT_PLATFORM)/setRC.tcl $(PLATFORM_DIR)/
	sed 's#<map-file>sg13g2.map</map-file>#<map-file>$(KIT_PLATFORM)/sg13g2.map</map-file>#' \
	    $(KIT_PLATFORM)/sg13g2.lyt > $(PLATFORM_DIR)/detox.lyt

# OpenROAD-flow-scripts from synthesis to GDS, then the check that every row cell is placed
# and the block's figures, each held to a second computation
block: platform
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	$(TIMED) block $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) finish > $(BLOCK_WORK)/flow.log 2>&1 \
	    || { tail -n 40 $(BLOCK_WORK)/flow.log; exit 1; }
	tail -n 1 $(BLOCK_WORK)/flow.log
	cp $(BLOCK_FLOW)/6_final.odb build/block/final.odb
	cp $(BLOCK_FLOW)/6_final.gds build/block/final.gds
	$(PYTHON) scripts/block.py check --def $(BLOCK_FLOW)/6_final.def --lef $(PLATFORM_DIR)/lef/detox.lef
	$(PYTHON) scripts/block.py report --results $(BLOCK_FLOW) --logs $(BLOCK_LOGS) --lef $(PLATFORM_DIR)/lef/detox.lef --design block \
	    --corner typ_3p30V_25C=$(PLATFORM_DIR)/lib/typ_3p30V_25C/detox.lib \
	    --corner slow_3p00V_125C=$(PLATFORM_DIR)/lib/slow_3p00V_125C/detox.lib --out build/reports/block.csv

# The block's core on the kit's own platform and 1.2 V cells, beside the block that
# `make block` left; outside CI, commit reports/block_comparison.csv after a change
block-comparison:
	rm -rf $(KIT_WORK)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/kit/config.mk \
	    WORK_HOME=$(CURDIR)/$(KIT_WORK) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) finish
	$(PYTHON) scripts/block.py compare --results $(BLOCK_FLOW) --logs $(BLOCK_LOGS) --lef $(PLATFORM_DIR)/lef/detox.lef --design block \
	    --corner-name typ_3p30V_25C --lib $(PLATFORM_DIR)/lib/typ_3p30V_25C/detox.lib \
	    --kit-results $(KIT_FLOW) --kit-logs $(KIT_LOGS) --kit-lef $(KIT_PLATFORM)/lef/sg13g2_stdcell.lef --kit-design block_core \
	    --kit-corner-name typ_1p20V_25C --kit-lib $(KIT_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	    --out build/reports/block_comparison.csv
	cp build/reports/block_comparison.csv reports/block_comparison.csv

# Generator cost per cell, outside CI; commit reports/generator_bench.csv after a change that moves it
bench: tool
	scripts/generator_bench.sh $(DETOX) reports/generator_bench.csv

# Pictures for the designer, not committed and not part of CI. A refused cell is still
# printed, but its error is ignored here so that the cells that were built are drawn
pictures: tool
	-$(DETOX) cells
	rm -rf build/pictures
	$(PYTHON) klayout/render_cells.py build/gds build/pictures

# Committed views and reports, copied from a fresh build; signoff's rebuilt check holds them equal,
# all but block.csv, which names the date of its run. The block runs after the copy, because
# its platform is assembled from the committed views.
views: cells char kit-comparison fo4 clock-energy pad-leakage
	cp build/lef/*.lef lef/
	for corner in build/lib/*/; do mkdir -p lib/$$(basename $$corner) && cp $$corner/detox.lib lib/$$(basename $$corner)/; done
	mkdir -p verilog && cp build/verilog/detox.v verilog/
	cp build/doc/template.rst doc/template.rst
	cp build/reports/cells.csv reports/cells.csv
	cp build/reports/kit_comparison.csv reports/kit_comparison.csv
	cp build/reports/fo4.csv reports/fo4.csv
	cp build/reports/clock_energy.csv reports/clock_energy.csv
	cp build/reports/pad_leakage.csv reports/pad_leakage.csv
	$(MAKE) --no-print-directory block
	cp build/reports/block.csv reports/block.csv

# ---------------------------------------------------------------- checks
test:
	$(TIMED) test $(CARGO) test --release --locked

check-rails: cells
	$(TIMED) rails $(PYTHON) klayout/rail_clusters.py --cdl build/cdl/detox.cdl $(ROW_GDS)

# The ring nets of the ring sample and of rail_break, the cut's two vdd ends each on its own side.
# It stands in for the lvs of rail_break, which holds no device (signoff/pending), and
# checks the rails of the ring sample, whose own lvs signoff makes.
check-ring: ring-sample
	$(TIMED) ring $(PYTHON) klayout/ring_rails.py build/ring/detox_ring_sample.gds --cell detox_ring_sample \
	    --ports vss,iovdd,iovss --ends vdd_left=left,vdd_right=right
	$(PYTHON) klayout/ring_rails.py build/gds/detox_rail_break.gds --cell detox_rail_break \
	    --ports vss,iovdd,iovss --ends vdd_left=left,vdd_right=right

# Both configurations run whole, and the target fails when either fails
signoff: cells char kit-comparison fo4 clock-energy pad-leakage block io ring-sample
	status=0; \
	$(TIMED) signoff signoff run signoff/detox.toml | tee build/signoff.txt || status=1; \
	$(TIMED) signoff-die signoff run signoff/die.toml | tee build/signoff_die.txt || status=1; \
	exit $$status

check: test check-rails check-ring signoff
