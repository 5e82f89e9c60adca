PYTHON ?= python3
CONFIG ?= signoff/gilrest.toml
BENCH ?= psr
CORNER ?= tt
JOBS ?= 2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables tables-all sim signoff test pending clean

all: tables signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# GM/ID TABLES
tables:
	$(PYTHON) tools/gmid.py -j $(JOBS)

tables-all:
	$(PYTHON) tools/gmid.py -j $(JOBS) --all-corners

# ONE BENCH AT ONE CORNER
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
# Every configuration runs whole. SIGNOFF OPEN passes while its misses are on the pending list.
signoff: tables
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
