# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off pipnirsfront
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
PACKAGES    := numpy scipy matplotlib pytest gdstk
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid pytest signoff test crossings clean

all: test

# ---------------------------------------------------------------- python
venv: $(VENV)/.ready

$(VENV)/.ready:
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ---------------------------------------------------------------- gm/ID tables
gmid: build/gmid/.ready

build/gmid/.ready: pipnirsfront/gmid.py $(VENV)/.ready
	$(PYTHON) -m pipnirsfront.gmid sweep --out build/gmid
	touch $@

# ---------------------------------------------------------------- checks
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv gmid
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest
	$(MAKE) signoff

clean:
	rm -rf build
