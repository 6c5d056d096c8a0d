# ============================================================================
# Makefile : detox build, cells and checks
# ============================================================================

CARGO   ?= cargo
PYTHON  ?= $(or $(PYTHON_EXE),python3)
DETOX   := build/target/release/detox

.PHONY: all tool cells check test check-rails signoff template-doc

all: cells

# ---------------------------------------------------------------- build
tool:
	$(CARGO) build --release --locked

cells: tool
	$(DETOX) cells

template-doc: tool
	$(DETOX) template --rst > doc/template.rst

# ---------------------------------------------------------------- checks
test:
	$(CARGO) test --release --locked

check-rails: cells
	$(PYTHON) klayout/rail_clusters.py build/gds/*.gds

signoff: cells
	signoff run signoff/detox.toml

check: test check-rails signoff
