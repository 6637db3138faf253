# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off pipnirsfront
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
PACKAGES    := numpy scipy matplotlib pytest gdstk
PYTHON_EXE  ?= /opt/eda/bin/python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid layout pictures pytest signoff test crossings records clean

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

# ---------------------------------------------------------------- layout
BLOCKS := core fda cmfb bias reference refamp ctrl ambdac

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/devices.gds: layout/devices.py layout/ambdac.py
	$(PYTHON_EXE) layout/devices.py $@

build/gds/%.gds: layout/%.py layout/draw.py build/gds/devices.gds $(VENV)/.ready
	$(PYTHON) layout/$*.py build/gds/devices.gds $@

# The layout pictures in doc/ are drawn from the built GDS by layout/plot.py.
pictures: layout
	for block in $(BLOCKS); do \
	  $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------- checks
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv gmid layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	for block in $(BLOCKS); do \
	  echo "LU.b of $$block"; \
	  $(PYTHON) -m pipnirsfront.latchup build/gds/$$block.gds || status=1; \
	done; \
	exit $$status

test: pytest
	$(MAKE) signoff

# ---------------------------------------------------------------- records
# Crossings of the ranges and overload recovery, outside CI. The run's own
# verdict is recorded in the table, so a failing row does not stop it.
crossings: venv gmid layout
	signoff run records/crossings.toml --only spec; \
	  echo "crossings: signoff run exited with $$?"
	$(PYTHON) records/table.py build/signoff/crossings doc/crossings_table.rst

# The model bench at every corner, at five temperatures and on the mismatch
# samples, outside CI: the model's records, the datasheet's curves and the
# error budget (build/records/budget.rst, copied into doc/datasheet.rst).
# The wake-up curve comes from the power-down bench of the same run.
records: venv gmid layout
	signoff sim records/model.toml model --out build/records
	signoff sim signoff/pipnirsfront.toml powerdown --samples 0 --out build/wakeup
	$(PYTHON) doc/wakeup.py --out doc/wakeup.png --run "make records" \
	  build/wakeup/spec/powerdown/tt build/wakeup/spec/powerdown/slow build/wakeup/spec/powerdown/fast
	$(PYTHON) records/model.py build/records doc/model_records.rst
	$(PYTHON) doc/plots.py --out doc --run "make records" build/records/spec/model/tt/model.json \
	  build/records/spec/model/slow/model.json build/records/spec/model/fast/model.json
	$(PYTHON) doc/budget.py build/records/spec/model > build/records/budget.rst

clean:
	rm -rf build
