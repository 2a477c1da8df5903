PYTHON := .venv/bin/python
KIT ?= sky130A
ROWS ?= 16
COLS ?= 16
KITS := sky130A ihp-sg13g2
# the models configurations judge the column's Liberty at the corners that CI's budget allows;
# signoff/*_lib_all.toml judges every cell and corner outside CI
CONFIGS := signoff/sram8t_sky130.toml signoff/sram8t_sg13g2.toml signoff/sram8t_sky130_lib.toml \
	signoff/sram8t_sg13g2_lib.toml
TIED := sram8t_tile sram8t_tap
ARRAYS := sram8t_col16 sram8t_array_8x8 sram8t_array_12x8 sram8t_array_13x9 sram8t_array_16x16

.PHONY: all build build-kits test ties taps signoff second liberty-check

all: build-kits

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: .venv/done
	$(PYTHON) -m frieze_tile build --kit $(KIT) --rows $(ROWS) --cols $(COLS)

build-kits: .venv/done
	for kit in $(KITS); do $(PYTHON) -m frieze_tile build --kit $$kit --rows $(ROWS) --cols $(COLS) || exit 1; done

ties: build-kits
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.checks.ties --kit $$kit $(TIED:%=build/$$kit/gds/%.gds) || exit 1; done

# every diffusion within the latch-up distance of a tap of its well, and the dummy edge on all sides
taps: build-kits
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.checks.taps --kit $$kit $(ARRAYS:%=build/$$kit/gds/%.gds) || exit 1; done

signoff: build-kits
	tools/signoff-all $(CONFIGS)

# figures of the last signoff runs against a second method
second: .venv/done
	$(PYTHON) -m pytest -q --after-signoff tests/after_signoff

# the Liberty arcs and constraints that signoff's models group does not simulate, against fresh
# ngspice runs at the corners that CI judges
liberty-check: build-kits
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.liberty compare --unjudged --kit $$kit \
		--corners tt_27,ss_m40,ff_125 --run liberty-check --jobs 2 || exit 1; done

test: .venv/done
	$(PYTHON) -m pytest -q
	$(MAKE) ties
	$(MAKE) taps
	$(MAKE) signoff
	$(MAKE) second
	$(MAKE) liberty-check
	@echo "signoff/pending:"
	@cat signoff/pending
