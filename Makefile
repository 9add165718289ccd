# Umdril flow

PYTHON ?= python3
BUILD := build

.PHONY: all install layouts extract liberty block size views update signoff test clean

# One step at a time, since each step runs its own workers
.NOTPARALLEL:

# Build the library from the committed sizing
all: install layouts extract liberty views
	@echo "note: block is not built yet"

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
block size:
	@echo "$@: not built yet" >&2; exit 1

# Write Verilog views, with path delays from the typical Liberty
views:
	@echo "==> views"
	$(PYTHON) -m umdril views --out $(BUILD)

# Copy built views into the committed folders
update: extract liberty views
	@echo "==> update"
	$(PYTHON) -m umdril update --out $(BUILD)

# Sign off
signoff:
	@echo "==> signoff"
	signoff run signoff/umdril.toml

# Run pytest and sign-off even when the other fails
test: all
	@echo "==> pytest"
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "==> signoff"; \
	signoff run signoff/umdril.toml || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
