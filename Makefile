# dhalayoutkit: each view is a target; `make` builds them all under build/.
#   make signoff   set up, build the views signoff reads, run `signoff run` on each design
#   make test      set up, run the tests
#   make search    set up, run the constrained sizing search (build/study/sizes.toml)
#   make study     the search, then the expressions and design tables; commits
#                  nothing but copies the sizes to study/sizes.toml and writes study/report.md
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
# the designs signoff judges: every configuration but the locked limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: all views setup gds netlists lef pex matched checks signoff test lut search study clean

all: views pex

# what signoff and the geometry checks read; signoff extracts by itself
views: gds netlists lef matched search

# A venv over the system's site-packages (klayout is there); pip adds what
# pyproject.toml names and the machine lacks.
$(STAMP): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
	  || { echo "make: $(PYTHON) is older than 3.11"; exit 1; }
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check \
	  $$($(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; x = p["optional-dependencies"]; print(*p["dependencies"], *x["test"], *x["study"])')
	touch $@

setup: $(STAMP)

gds: $(STAMP)
	$(PY) -m cells.primitives gds build/gds

netlists: $(STAMP)
	$(PY) -m cells.primitives spice build/spice
	$(PY) -m cells.bridge_pga spice build/spice

lef: $(STAMP)
	$(PY) -m cells.primitives lef build/lef

# the matched sets of every composite, which the geometry checks read
matched: $(STAMP)
	$(PY) -m cells.primitives matched build/checks

# the centroid and dummy checks on every composite, judged by their limits
checks: gds matched netlists
	$(PY) -m dhalayoutkit.checks build/checks/matched.json --judge
	$(PY) -m dhalayoutkit.checks.ideal build/spice/bridge_pga.spice
	$(PY) -m dhalayoutkit.checks.companions build/spice/bridge_pga.spice build/spice/bridge_pga_companions.sp

# Magic's RC netlists of every cell, as signoff's benches simulate them
pex: gds netlists
	signoff extract signoff/primitives.toml

signoff: views checks
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

test: $(STAMP) lut
	$(PY) -m pytest -q

# tables of the kit's devices, which the search's filter reads
build/lut/lut.npz: $(STAMP) study/lut.sp dhalayoutkit/sizing/lut.py
	$(PY) -m dhalayoutkit.sizing.lut build/lut

lut: build/lut/lut.npz

# study/sizes.toml and study/report.md are generated and committed; signoff
# holds the committed sizes equal to build/study/sizes.toml. Rebuild both with
# `make study` after any change to study/*.sp or dhalayoutkit/sizing/.
SEARCH_SOURCES := $(wildcard study/*.sp dhalayoutkit/sizing/*.py) signoff/bridge_pga.limits.toml

build/study/sizes.toml: build/lut/lut.npz $(SEARCH_SOURCES)
	$(PY) -m dhalayoutkit.sizing.search --sizes $@

search: build/study/sizes.toml

study: search
	cp build/study/sizes.toml study/sizes.toml
	$(PY) -m dhalayoutkit.sizing.study

clean:
	rm -rf build
