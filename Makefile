# ul12 library build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ul12.toml
export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)

# Print how long a stage took
timed = start=$$(date +%s); $(1) && echo "stage $@: $$(( $$(date +%s) - start )) s"

.PHONY: all setup views extract kit char bench-char proof bench-proof lib block synth-bench signoff test compare lef sizing gmin muxfa corners clean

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

# The kit's fa_1 and its drivers, extracted, and as the kit's netlist, for the comparison bench
kit: setup
	@$(call timed,$(PY) benches/compare/compare.py kit)

# Liberty at both corners from the extracted cells, one ngspice session a slew
char: extract
	@$(call timed,$(PY) -m ulring.char tt ss --jobs $(JOBS))

# Characterisation alone on one core, one session after the other
bench-char: extract
	@$(call timed,$(PY) -m ulring.char tt ss --jobs 1 --bench)

# Sampled arcs alone at the characteriser's step and at half of it
proof: char
	@$(call timed,$(PY) -m ulring.proof tt ss --jobs $(JOBS))

# Copy freshly built Liberty over the committed files
lib: char
	cp build/lib/ul12__*.lib lib/

# Place and route ul12_demo on ul12site, write its GDS and its netlists after routing
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
block: views
	@$(call timed,$(PY) -m ulring.block settings \
	  && { BLOCK_THREADS=$(JOBS) openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 \
	       || { tail -n 5 build/block/flow.log; false; }; } \
	  && tail -n 1 build/block/flow.log \
	  && $(PY) block/merge_gds.py \
	  && { magic -dnull -noconsole -rcfile $(MAGICRC) block/extract.tcl > build/block/extract.log 2>&1 \
	       || { tail -n 5 build/block/extract.log; false; }; } \
	  && $(PY) -m ulring.block netlist \
	  && $(PY) benches/block/add4.py --ports)

# add_const through synth/ul12_synth.ys, as the SPICE netlist of the synth_add benches
synth-bench: setup
	@$(call timed,$(PY) benches/synth/add_const.py --netlist)

# Sign-off benches at their time step and at half of it, from benches/proof.toml
bench-proof: extract block kit synth-bench
	@$(call timed,$(PY) -m ulring.bench_proof --jobs $(JOBS))

signoff: char block kit synth-bench
	@$(call timed,signoff run $(CONFIG))

# Tests read the views, extracted netlists, Liberty and the routed block, so they run after these
test: proof block kit synth-bench bench-proof
	@$(call timed,$(PY) -m pytest -v -s tests)
	@$(call timed,signoff run $(CONFIG))

# Every adder beside sky130_fd_sc_hd__fa_1 at tt and ss, writing benches/compare/results.txt
compare: extract
	@$(call timed,$(PY) benches/compare/compare.py run --jobs $(JOBS))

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
