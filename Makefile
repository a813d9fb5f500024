# ------------------------------------------------------------------------------
# Makefile    build, test and sign off the leantank VCO
# ------------------------------------------------------------------------------
SPEC     ?= specs/ism_2g4.toml
BUILD    := build/leantank
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
LEANTANK := $(PYTHON) -m leantank.cli

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all install core spiral lvs-deck lvs-spiral report views test check-guard-ring signoff clean

all: core spiral lvs-spiral report

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
# The venv sees the system's klayout and numpy, so only pytest and the
# package itself are fetched.
$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

install: $(VENV)/installed

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
core: install
	$(LEANTANK) build $(SPEC)

spiral: install lvs-deck
	$(PYTHON) -m leantank.layout.spiral $(SPEC) $(BUILD)
	$(PYTHON) -m leantank.extract leantank_spiral $(BUILD)/leantank_spiral.gds \
	    $(BUILD)/leantank_spiral.spice $(BUILD)/leantank_spiral_extracted.spice --deck build/lvs_deck

# ------------------------------------------------------------------------------
# Own LVS of the spiral
# ------------------------------------------------------------------------------
# The kit's deck is copied at run time and the rule in rules/lvs/ added.
lvs-deck: install
	$(PYTHON) -m leantank.lvs deck build/lvs_deck

lvs-spiral: spiral
	$(PYTHON) -m leantank.lvs spiral $(BUILD)/leantank_spiral.gds $(BUILD)/leantank_spiral.spice \
	    build/lvs/leantank_spiral --deck build/lvs_deck

report: core
	$(LEANTANK) report $(SPEC)

views: core
	cp $(BUILD)/leantank_core.spice views/leantank_core.spice

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: install
	$(PYTHON) -m pytest -q

check-guard-ring: install
	$(PYTHON) rules/guard_ring.py $(BUILD)/leantank_core.gds

signoff: core spiral
	signoff run signoff/leantank.toml

clean:
	rm -rf build/leantank build/signoff build/cache build/lvs_deck build/lvs
