# ============================================================================
#  Makefile    Build, test and sign off every TODAS cell
# ============================================================================

PYTHON ?= python3
CELLS  := $(basename $(notdir $(wildcard cells/*.py)))
BLOCKS := $(basename $(notdir $(shell grep -l '^BLOCK *=' cells/*.py)))
DRAWN  := $(filter-out $(BLOCKS),$(CELLS))
VIEWS  := spice lef sym

.PHONY: all setup views check test signoff commit-views acm datasheets clean

all: setup views

# ----------------------------------------------------------------------------
#  Set-up and views
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# the build tries every cell and fails at the end if it refused one
views:
	$(PYTHON) -m todas build $(addprefix cells/,$(addsuffix .py,$(CELLS)))

# own geometric checks on every drawn cell; blocks are not drawn yet. The old
# GDS files go first, so that a cell the build refuses fails its checks
# instead of passing on stale views.
check:
	@status=0; rm -f $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN))); \
	$(MAKE) --no-print-directory views || status=1; \
	for cell in $(DRAWN); do \
	  $(PYTHON) -m todas.checks all cells/$$cell.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# copy the built small views over the committed ones after a change
commit-views: views
	for view in $(VIEWS); do cp build/$$view/* views/$$view/; done

# ----------------------------------------------------------------------------
#  ACM fits
# ----------------------------------------------------------------------------

# full fit of both devices at tt, ss and ff; CI runs only a reduced refit
acm:
	$(PYTHON) -m todas.fit --out data/acm --work build/acm --command "make acm"
	$(PYTHON) -m todas.acmdoc --data data/acm --work build/acm --out doc/acm

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

test: setup views
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/encoder.toml

# ----------------------------------------------------------------------------
#  Datasheet tables, outside CI
# ----------------------------------------------------------------------------

TABLES   := $(PYTHON) doc/datasheet_tables.py
SIGNOFF  := build/signoff/encoder
COLD     := --corner ss --at temp=-40
HOT_LOW  := --corner ff --at temp=85 --at vdd=1.62

# a cell's DC table from the sign-off run and its shortest bench at the crossings
define datasheet
	$(TABLES) dc --cell $(1) --values $(SIGNOFF)/spec/values.csv --report $(SIGNOFF)/report.json \
	  --command "signoff run signoff/encoder.toml" --out doc/$(1)/dc.rst
	mkdir -p build/crossings
	signoff sim signoff/encoder.toml $(2) $(COLD) && cp $(SIGNOFF).sim.$(2)/spec/values.csv build/crossings/$(1)_cold.csv
	signoff sim signoff/encoder.toml $(2) $(HOT_LOW) && cp $(SIGNOFF).sim.$(2)/spec/values.csv build/crossings/$(1)_hot_low.csv
	$(TABLES) crossings --cell $(1) --out doc/$(1)/crossings.rst \
	  --command "signoff sim signoff/encoder.toml $(2) $(COLD); signoff sim signoff/encoder.toml $(2) $(HOT_LOW)" \
	  --values "ss, -40 C, 1.8 V::ss temp=-40.0::build/crossings/$(1)_cold.csv" \
	  --values "ff, 85 C, 1.62 V::ff temp=85.0 vdd=1.62::build/crossings/$(1)_hot_low.csv"
endef

# the comparator's trip-point sweep at the three crossings that the range
# must hold at, on the schematic of the block
RANGE := signoff sim signoff/encoder.toml comparator_range
define comparator_datasheet
	$(TABLES) dc --cell comparator --values $(SIGNOFF)/spec/values.csv --report $(SIGNOFF)/report.json \
	  --command "signoff run signoff/encoder.toml" --out doc/comparator/dc.rst
	$(RANGE) $(COLD) --out build/crossings/comparator_cold
	$(RANGE) --corner ss --at vdd=1.62 --out build/crossings/comparator_low
	$(RANGE) $(HOT_LOW) --out build/crossings/comparator_hot_low
	$(TABLES) crossings --cell comparator --out doc/comparator/crossings.rst \
	  --command "$(RANGE) $(COLD); $(RANGE) --corner ss --at vdd=1.62; $(RANGE) $(HOT_LOW)" \
	  --values "ss, -40 C, 1.8 V::ss temp=-40.0::build/crossings/comparator_cold/spec/values.csv" \
	  --values "ss, 27 C, 1.62 V::ss vdd=1.62::build/crossings/comparator_low/spec/values.csv" \
	  --values "ff, 85 C, 1.62 V::ff temp=85.0 vdd=1.62::build/crossings/comparator_hot_low/spec/values.csv"
endef

# the encoder's schematic column and the CPU time of each bench, from the
# sign-off run alone; its crossings are not run yet
define encoder_datasheet
	$(TABLES) dc --cell log_encoder --values $(SIGNOFF)/spec/values.csv --report $(SIGNOFF)/report.json \
	  --command "signoff run signoff/encoder.toml" --out doc/log_encoder/schematic.rst
	$(TABLES) costs --signoff $(SIGNOFF) --report $(SIGNOFF)/report.json \
	  --command "signoff run signoff/encoder.toml" --out doc/log_encoder/costs.rst
endef

datasheets: signoff
	$(call datasheet,bias_ref,bias_ref)
	$(call encoder_datasheet)
	$(call datasheet,mirror_n_1to1,mirror_dc)
	$(call datasheet,mirror_p_bias,mirror_p_dc)
	$(call datasheet,pair_p_input,pair_offset)
	$(call datasheet,rows_reset,reset_switch)
	$(call datasheet,timing_core,timing_tau)
	$(call comparator_datasheet)

clean:
	rm -rf build
