# ============================================================================
#  Makefile    Build, test and sign off every TODAS cell
# ============================================================================

PYTHON ?= python3
CELLS  := $(basename $(notdir $(wildcard cells/*.py)))
VIEWS  := spice lef sym

.PHONY: all setup views check test signoff commit-views clean

all: setup views

# ----------------------------------------------------------------------------
#  Set-up and views
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

views:
	$(PYTHON) -m todas build $(addprefix cells/,$(addsuffix .py,$(CELLS)))

# own geometric checks on every cell
check: views
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m todas.checks all cells/$$cell.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# copy the built small views over the committed ones after a change
commit-views: views
	for view in $(VIEWS); do cp build/$$view/* views/$$view/; done

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

test: setup views
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/encoder.toml

clean:
	rm -rf build
