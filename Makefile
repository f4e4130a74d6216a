# ============================================================================
# Makefile  Views, tests and sign-off of Welt
# ============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CELLS  := ldo_pass ldo
OPEN   := build/netlist/ldo_open.spice
DRAWN  := ldo_pass
CONFIG := signoff/ldo.toml

TABLES    := build/tables/built
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
LAYOUTS   := $(DRAWN:%=build/gds/%.gds)
SHEETS    := $(wildcard design/ldo/*.sch design/ldo/*.sym)
PACKAGE  := $(wildcard welt/*.py welt/layout/*.py)
KIT_MOS  := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOS*.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_mos*.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi)
KIT_RC   := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib \
                       $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi)

SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
KIT_FILES := $(SPICEINIT) \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi \
             $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi

.PHONY: all test pytest-first pytest-second install kit tables views signoff pending yardstick clean

# A recipe that fails must not leave a target behind that a later make takes as built.
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: signoff

signoff: views
	signoff run $(CONFIG) -v
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending: items not met yet ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# The kit files drop out of the wildcards above when PDK_ROOT is wrong, so the
# targets that run ngspice take this check as an order-only prerequisite.
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; the kit must be under \$$PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
	@for file in $(KIT_FILES); do \
	    test -f "$$file" || { echo "make: PDK_ROOT is $(PDK_ROOT), which lacks $${file#$(PDK_ROOT)/}" >&2; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES): welt/tables.py welt/passives.py welt/ngspice.py welt/spec.py signoff/ldo.limits.toml \
           $(KIT_MOS) $(KIT_RC) $(VENV)/installed | kit
	$(BIN)/welt tables
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views: $(NETLISTS) $(OPEN) $(LAYOUTS)

build/netlist/%.spice: $(SHEETS) design/ldo/netlist.sh
	design/ldo/netlist.sh $* build/netlist

# The regulator with the gate of Mo and MS brought out apart from the
# amplifier output, for the bench that opens the loop there
$(OPEN): build/netlist/ldo.spice
	sed -e 's/^\.subckt ldo VIN VOUT SENSE VREF VSS$$/.subckt ldo_open VIN VOUT SENSE VREF VSS GATE PASS/' \
	    -e 's/^xpass VIN GATE /xpass VIN PASS /' $< > $@
	grep -q '^xpass VIN PASS ' $@ && grep -q '^\.subckt ldo_open ' $@

build/gds/%.gds: design/ldo/%.py $(PACKAGE) $(VENV)/installed
	$(BIN)/welt layout $* --out build/gds

# ----------------------------------------------------------------------------
# Yardstick
# ----------------------------------------------------------------------------

# Ideal pull-down laws on the gate of Mo against the load step, at tt_nom only
# and apart from the sign-off. Each entry of LAWS holds the case name, the fixed
# current, the rest current of the exponential and the gain ahead of it.
YARDSTICK := build/yardstick
LAWS      := none:0:0:1 fixed_35u:35u:0:1 fixed_100u:100u:0:1 \
             exp_2u:0:2u:1 exp_6u6:0:6.6u:1 gain3_2u:0:2u:3
CLOADS    := 0p 100p

# The runs go to a partial folder that replaces the earlier results only once
# every run has passed. ngspice exits with 0 after an error in its control
# section, so its log is searched as well.
yardstick: build/netlist/ldo.spice $(VENV)/installed | kit
	rm -rf $(YARDSTICK).partial
	mkdir -p $(YARDSTICK).partial
	printf '# Written by make yardstick: benches/ldo/yardstick.sp at tt_nom on build/netlist/ldo.spice\n' \
	    > $(YARDSTICK).partial/table.txt
	printf '%-12s %-6s %14s %10s %13s\n' case cload undershoot_mv settle_ns overshoot_mv \
	    >> $(YARDSTICK).partial/table.txt
	set -e; export PDK=ihp-sg13g2; \
	for law in $(LAWS); do \
	    set -- $$(echo $$law | tr : ' '); \
	    for cload in $(CLOADS); do \
	        run=$(YARDSTICK).partial/$${1}_$$cload; \
	        mkdir $$run; \
	        cp $(SPICEINIT) build/netlist/ldo.spice $$run; \
	        echo "ngspice $$run"; \
	        (cd $$run && ngspice -b -D cload=$$cload -D ifixed=$$2 -D irest=$$3 -D gain=$$4 \
	            $(CURDIR)/benches/ldo/yardstick.sp > run.log 2>&1); \
	        if grep -q '^Error' $$run/run.log; then \
	            grep '^Error' $$run/run.log >&2; exit 1; \
	        fi; \
	        SIGNOFF_DIR=$$run $(BIN)/python -m welt.waveform step > $$run/post.log; \
	        awk -v law=$$1 -v cload=$$cload '{ figure[$$1] = $$3 } \
	            END { printf "%-12s %-6s %14s %10s %13s\n", law, cload, \
	                  figure["undershoot_mv"], figure["settle_ns"], figure["overshoot_mv"] }' \
	            $$run/post.log >> $(YARDSTICK).partial/table.txt; \
	    done; \
	done
	rm -rf $(YARDSTICK)
	mv $(YARDSTICK).partial $(YARDSTICK)
	cat $(YARDSTICK)/table.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# The suite runs as two halves side by side, one a core, each of about half
# of the time; the first half is the studies, the load ramp and two shorter files.
FIRST_HALF  := tests/test_study.py tests/test_transient.py tests/test_bode.py tests/test_soa.py
SECOND_HALF := $(filter-out $(FIRST_HALF),$(sort $(wildcard tests/test_*.py)))

# Views are removed first so that sign-off judges what the sources make now.
# The schematic comparison reads the sign-off run, so it follows it.
test: install tables
	$(MAKE) --no-print-directory -j2 -Otarget pytest-first pytest-second
	$(BIN)/welt tables --check
	$(BIN)/welt predict
	$(BIN)/welt apply --check
	rm -rf build/netlist build/gds
	$(MAKE) --no-print-directory views
	signoff run $(CONFIG) -v
	$(BIN)/welt compare --schematic
	@$(MAKE) --no-print-directory pending

pytest-first: install tables
	$(BIN)/python -m pytest -p no:cacheprovider $(FIRST_HALF)

pytest-second: install tables
	$(BIN)/python -m pytest -p no:cacheprovider $(SECOND_HALF)

clean:
	rm -rf build
