# Umdril flow

PYTHON ?= python3
BUILD := build
NUM_CORES ?= $(shell nproc)

.PHONY: all install layouts pin-access extract liberty block block-mux2 size study views update signoff test clean

# One step at a time, since each step runs its own workers
.NOTPARALLEL:

# Build the library from the committed sizing
all: install layouts pin-access extract liberty views block

# Install the Python packages that the flow and tests import
# The flow runs from this folder as python3 -m umdril, so the package itself is not installed.
install:
	@echo "==> install"
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"])' \
		| xargs $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

# Draw cells
layouts:
	@echo "==> layouts"
	$(PYTHON) -m umdril layouts --out $(BUILD)

# Place each row cell alone at every offset of the site against the router's tracks, in every
# orientation, and run OpenROAD's pin access on it
pin-access: layouts
	@echo "==> pin access"
	$(PYTHON) -m umdril.pin_access $(patsubst cells/%.py,$(BUILD)/lef/%.lef,$(wildcard cells/*.py)) --out $(BUILD)/pin_access

# Extract final and start sizing
extract: layouts
	@echo "==> extract"
	signoff extract signoff/umdril.toml
	signoff extract signoff/start.toml

# Characterise the extracted cells at every corner of the specification
liberty:
	@echo "==> liberty"
	$(PYTHON) -m umdril liberty --out $(BUILD)

# Steps not built yet
size:
	@echo "$@: not built yet" >&2; exit 1

# Run the register rail study (doc/mtdreg.md) on the extracted registers and their Liberty
study:
	@echo "==> study"
	$(PYTHON) -m umdril.rail_study --out $(BUILD)/study

# Write Verilog views, with path delays from the typical Liberty
views:
	@echo "==> views"
	$(PYTHON) -m umdril views --out $(BUILD)

# Run the flow in folder $(1) on netlist $(2), after command $(3) has written it
# The folder starts empty and the results are checked under temporary names,
# so a failed run leaves no 6_final.odb or 6_final.gds behind.
define route_block
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "block: set FLOW_HOME to the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(1)
	mkdir -p $(1)
	$(3)
	cd $(1) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile finish \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk UMDRIL_BUILD=$(abspath $(BUILD)) BLOCK_NETLIST=$(abspath $(2)) \
		WORK_HOME=$(abspath $(1)) NUM_CORES=$(NUM_CORES) > flow.log 2>&1 \
		|| { tail -n 40 flow.log; echo "block: the flow failed, see $(1)/flow.log" >&2; exit 1; }
	cp $(1)/results/ihp-sg13g2/umdril_block/base/6_final.odb $(1)/6_final.odb.tmp
	cp $(1)/results/ihp-sg13g2/umdril_block/base/6_final.gds $(1)/6_final.gds.tmp
	openroad -no_splash -no_init -exit -python block/figures.py $(1)/6_final.odb.tmp --netlist $(2) > $(1)/figures.txt
	mv $(1)/6_final.odb.tmp $(1)/6_final.odb
	mv $(1)/6_final.gds.tmp $(1)/6_final.gds
	cat $(1)/figures.txt
endef

# Place and route the block from build/'s views, with OpenROAD-flow-scripts
block:
	@echo "==> block"
	$(call route_block,$(BUILD)/block,block/umdril_block.v)

# Route the same tree with sg13g2_mux2_1 in place of th22_x1, for comparison
block-mux2:
	@echo "==> block-mux2"
	$(call route_block,$(BUILD)/block_mux2,$(BUILD)/block_mux2/umdril_block.v,$(PYTHON) block/mux2.py block/umdril_block.v $(BUILD)/block_mux2/umdril_block.v)

# Copy built views into the committed folders
update: extract liberty views
	@echo "==> update"
	$(PYTHON) -m umdril update --out $(BUILD)

# Sign off
signoff:
	@echo "==> signoff"
	signoff run signoff/umdril.toml

# Run pytest and sign-off even when the other fails; the tests that read signoff's report run after it
test: all
	@echo "==> pytest"
	@status=0; \
	$(PYTHON) -m pytest -q -m "not after_signoff" tests || status=1; \
	echo "==> signoff"; \
	signoff run signoff/umdril.toml || status=1; \
	echo "==> pytest after signoff"; \
	$(PYTHON) -m pytest -q -m after_signoff tests || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
