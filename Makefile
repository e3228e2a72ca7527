# ul12 library build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ul12.toml
export PDK_ROOT ?= /opt/pdk

# Print how long a stage took
timed = start=$$(date +%s); $(1) && echo "stage $@: $$(( $$(date +%s) - start )) s"

.PHONY: all setup views extract char char-tt char-ss bench-char lib signoff test lef sizing gmin muxfa corners clean

all: signoff

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt)
	touch $@

# Generators alone: GDS, .mag and LEF
views: setup
	@$(call timed,$(PY) -m ulring.build --out build)

# Copy freshly built LEF over the committed views
lef: views
	cp build/lef/ul12.lef build/lef/ul12_site.lef lef/

extract: views
	@$(call timed,signoff extract $(CONFIG))

# Liberty at both corners from the extracted cells, one ngspice session each
char: extract
	@$(call timed,$(MAKE) --no-print-directory -j2 char-tt char-ss)

char-tt char-ss: char-%:
	$(PY) -m ulring.char $*

# Characterisation alone, one corner after the other on one core
bench-char: extract
	@$(call timed,$(PY) -m ulring.char tt ss --bench)

# Copy freshly built Liberty over the committed files
lib: char
	cp build/lib/ul12__*.lib lib/

signoff: char
	@$(call timed,signoff run $(CONFIG))

# Tests read the views, extracted netlists and Liberty, so they run after characterisation
test: char
	@$(call timed,$(PY) -m pytest -v -s tests)
	@$(call timed,signoff run $(CONFIG))

# Row-cell sizing benches at tt and ss
sizing: setup
	@$(call timed,$(PY) benches/sizing/run.py)

# Leakage of the extracted ul12_inv_1 against gmin at tt and ss
gmin: extract
	@$(call timed,$(PY) benches/gmin/sweep.py)

# ul12_muxfa_1 sizing rules at tt and ss on the chosen widths
muxfa: setup
	@$(call timed,$(PY) benches/muxfa/run.py --write)

# The same rules over five process sections and three temperatures, outside CI
corners: setup
	@$(call timed,$(PY) benches/muxfa/run.py --corners all --write)

clean:
	rm -rf build
