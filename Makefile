PYTHON := .venv/bin/python
KIT ?= sky130A
ROWS ?= 16
COLS ?= 16
KITS := sky130A ihp-sg13g2
CONFIGS := signoff/sram8t_sky130.toml signoff/sram8t_sg13g2.toml
# the read port with a virtual cell ground, run after the release-1 configurations so that each
# run keeps the cores that its time-out was set for
VCG_CONFIGS := signoff/sram8t_vcg_sky130.toml signoff/sram8t_vcg_sg13g2.toml
# the periphery's logic cells beside the locked macro limits, run after the VCG configurations
MACRO_CONFIGS := signoff/sram8t_macro_sky130.toml signoff/sram8t_macro_sg13g2.toml
# The row decoder's timing bench takes 17 to 30 minutes of one core a corner, which CI's budget
# cannot hold beside the other configurations, so make rowdec runs it outside make test.
ROWDEC_CONFIGS := signoff/sram8t_rowdec_sky130.toml signoff/sram8t_rowdec_sg13g2.toml
# The models configurations judge the column's Liberty at tt_27, ss_m40 and ff_125, and
# signoff/*_lib_all.toml every cell at every corner. Neither fits CI's hour on two cores
# (doc/ci_budget.md), so they run by make models, outside make test.
MODELS := signoff/sram8t_sky130_lib.toml signoff/sram8t_sg13g2_lib.toml
TIED := sram8t_tile sram8t_tap sram8t_vcg_tile sram8t_vcg_tap sram8t_logic_rows
LIBERTY_CORNERS := tt_27,ss_m40,ff_125
LIBERTY_ARRAYS := sram8t_array_8x8,sram8t_array_12x8,sram8t_array_13x9,sram8t_array_16x16
JOBS ?= $(shell nproc)
ARRAYS := sram8t_col16 sram8t_array_8x8 sram8t_array_12x8 sram8t_array_13x9 sram8t_array_16x16 \
	sram8t_slice_8 sram8t_slice_12 sram8t_slice_13 sram8t_slice_16 sram8t_vcg_array_16x16
# the predecoders and row decoders, which have no dummies, so make taps judges their distances alone
DECODERS := sram8t_predecode_2x4 sram8t_predecode_3x8 sram8t_rowdec_16 sram8t_rowdec_32
BLOCKS := sram8t_tile sram8t_vcg_tile sram8t_logic_rows $(ARRAYS) $(DECODERS)
# The build of both kits is stamped, so that the checks of one make test share it. It is made
# again when a source or a designs file changes, and for another array size.
BUILT := build/kits-$(ROWS)x$(COLS).stamp
SOURCES := $(shell find frieze_tile -type f -not -path '*/__pycache__/*') $(wildcard designs/*.toml)

.PHONY: all build build-kits views refresh-views test ties taps ihp-rules signoff models second datasheet \
	liberty-check liberty-arrays vcg-second rowdec

all: build-kits

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: .venv/done
	$(PYTHON) -m frieze_tile build --kit $(KIT) --rows $(ROWS) --cols $(COLS)

build-kits: $(BUILT)

$(BUILT): .venv/done $(SOURCES)
	for kit in $(KITS); do $(PYTHON) -m frieze_tile build --kit $$kit --rows $(ROWS) --cols $(COLS) || exit 1; done
	touch $@

# the Verilog model and the symbols, beside the LEF that the build writes
views: build-kits
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.views write --kit $$kit || exit 1; done

# The committed copies in views/<kit>/ come from a fresh build of both kits, so that no file of
# an older build or of another array size is copied.
refresh-views: .venv/done
	rm -rf $(KITS:%=build/%) build/kits-*.stamp
	$(MAKE) views ROWS=16 COLS=16
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.views copy --kit $$kit || exit 1; done

ties: build-kits
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.checks.ties --kit $$kit $(TIED:%=build/$$kit/gds/%.gds) || exit 1; done

# every diffusion within the latch-up distance of a tap of its well, and the dummy edge on all sides
taps: build-kits
	for kit in $(KITS); do \
		$(PYTHON) -m frieze_tile.checks.taps --kit $$kit $(ARRAYS:%=build/$$kit/gds/%.gds) || exit 1; \
		$(PYTHON) -m frieze_tile.checks.taps --kit $$kit --periphery $(DECODERS:%=build/$$kit/gds/%.gds) || exit 1; \
	done

# LU.b and the spaces beside wide lines of ihp-sg13g2, on every block with its wells tied
ihp-rules: build-kits
	$(PYTHON) -m frieze_tile.checks.ihp_rules --kit ihp-sg13g2 $(BLOCKS:%=build/ihp-sg13g2/gds/%.gds)

signoff: views
	tools/signoff-all $(CONFIGS)
	tools/signoff-all $(VCG_CONFIGS)
	tools/signoff-all $(MACRO_CONFIGS)

models: build-kits
	SIGNOFF_TIMEOUT=$${SIGNOFF_TIMEOUT:-20000} tools/signoff-all $(MODELS)

# figures of the last signoff runs against a second method
# one pytest for each kit, in parallel, and both must pass
second: .venv/done
	$(PYTHON) -m pytest -q -p no:cacheprovider --after-signoff tests/after_signoff --ignore=tests/after_signoff/test_rowdec_second.py -k sky130A & sky=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider --after-signoff tests/after_signoff --ignore=tests/after_signoff/test_rowdec_second.py -k "not sky130A"; ihp=$$?; \
	wait $$sky && exit $$ihp

# the decoder bench and its second simulation
rowdec: views
	tools/signoff-all $(ROWDEC_CONFIGS)
	$(PYTHON) -m pytest -q -p no:cacheprovider --after-signoff tests/after_signoff/test_rowdec_second.py

# The access time of a run of the VCG access study against C dV / I of RBL at ihp-sg13g2 tt_27,
# named by RUN. It stays out of make second, because signoff does not run the access bench of the
# VCG array yet, so CI has no figures for it to read.
vcg-second: .venv/done
	@test -n "$(RUN)" || { echo "name the VCG access study run, as in make vcg-second RUN=vcg-second-1"; exit 2; }
	$(PYTHON) -m frieze_tile.studies.vcg_access_second --kit ihp-sg13g2 --corner tt_27 --run $(RUN)

# doc/datasheet_<kit>.md of both kits from the last signoff run in build/signoff, named by RUN
# (RUN_FROM reads the run from another copy of the project)
datasheet: .venv/done
	@test -n "$(RUN)" || { echo "name the signoff run that made build/signoff, as in make datasheet RUN=so-12"; exit 2; }
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.views.datasheet --kit $$kit --run $(RUN) $(if $(RUN_FROM),--from $(RUN_FROM)) || exit 1; done

# The column's Liberty arcs and constraints that signoff's models group does not simulate, and its
# leakage, whose signoff item does not finish, against fresh ngspice runs at tt_27, ss_m40 and
# ff_125, and the smallest array's against the whole array at tt_27. It uses the build that
# signoff judged and does not build again, because a new GDS would no longer match the checksums
# of the signoff report.
liberty-check: .venv/done
	for kit in $(KITS); do \
		$(PYTHON) -m frieze_tile.liberty compare --unjudged --kit $$kit --corners $(LIBERTY_CORNERS) \
			--run liberty-check --jobs $(JOBS) || exit 1; \
		$(PYTHON) -m frieze_tile.liberty leakage --kit $$kit --corners $(LIBERTY_CORNERS) \
			--run liberty-check --jobs $(JOBS) || exit 1; \
		$(PYTHON) -m frieze_tile.liberty compare --sample --kit $$kit --cells sram8t_array_8x8 --corners tt_27 \
			--run liberty-check --jobs $(JOBS) || exit 1; \
	done

# one arc of each kind and the constraints of the arrays' Liberty, characterised on columns,
# against fresh ngspice runs on each whole array
liberty-arrays: .venv/done
	for kit in $(KITS); do $(PYTHON) -m frieze_tile.liberty compare --sample --kit $$kit \
		--cells $(LIBERTY_ARRAYS) --corners $(LIBERTY_CORNERS) --run liberty-arrays --jobs $(JOBS) || exit 1; done

test: .venv/done
	$(PYTHON) -m pytest -q
	$(MAKE) views
	$(MAKE) ties
	$(MAKE) taps
	$(MAKE) ihp-rules
	$(MAKE) signoff
	$(MAKE) second
	$(MAKE) liberty-check
	@echo "signoff/pending:"
	@cat signoff/pending
