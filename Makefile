# wadtia build, tests and sign-off
PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/wadtia.toml
COSIM := build/rtl/wadtia_seq_cosim.so

.PHONY: all setup layout layout-plot test signoff burst crossings selftest-nominal curves flow noise-split clean

all: setup $(COSIM) layout

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the sequencer for d_cosim, by ngspice's vlnggen script; it names the library
# after a .v source, which we have none of, so it comes out as .so
$(COSIM): rtl/wadtia_seq.sv rtl/wadtia_seq_cosim.sv
	rm -rf build/rtl/verilator $@
	mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice vlnggen -- --top-module wadtia_seq_cosim \
		$(abspath rtl/wadtia_seq.sv) $(abspath rtl/wadtia_seq_cosim.sv) > ../verilator.log 2>&1 || (tail -20 ../verilator.log; false)
	test -s build/rtl/verilator/.so || (tail -20 build/rtl/verilator.log; false)
	mv build/rtl/verilator/.so $@

# the drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/wadtia_core.gds

build/layout/wadtia_core.gds: layout/wadtia_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wadtia_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	test -s $@

# picture of the drawn core for the documents
PYTHON_EXE ?= python3
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout-plot: layout
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
		view.load_layout('build/layout/wadtia_core.gds', True); view.load_layer_props('$(LYP)'); \
		view.max_hier(); view.zoom_fit(); view.save_image('doc/plots/wadtia_core_layout.png', 900, 1000)"

test: all
	$(PY) -m pytest -q tests

# every configuration in signoff/, one after another, then their logs for a transient operating point;
# CI runs them side by side
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do \
		signoff run -j $$(nproc) $$config || exit 1; \
	done
	$(PY) -m wadtia.oplog $(patsubst signoff/%.toml,build/signoff/%/spec,$(CONFIGS))

# main job: a 100-cell burst at the typical corner, and its plot
burst: all
	signoff sim $(CONFIG) burst --corner tt
	$(PY) -m wadtia.plot build/signoff/wadtia.sim.burst/spec/burst/tt/burst.raw doc/plots/burst_tt.png

# Cs-137 line through the model; this runs the model bench at tt (extracted core) and
# takes the parameters that it fitted from its own run folder
.PHONY: spectrum
spectrum: all
	signoff sim $(CONFIG) model --corner tt --out build/signoff/spectrum
	$(PY) -m wadtia.spectrum build/signoff/spectrum/spec/model/tt/model.json doc/plots/spectrum.png

# transistor and passive corners crossed the other way, outside the locked run
crossings: all
	signoff run signoff/crossings.toml

# the self-test with the trim held at its nominal code, to record the error that the search removes
selftest-nominal: all
	WADTIA_TRIM_HOLD=1000 signoff sim $(CONFIG) selftest --corner slow,fast -j 2 --out build/signoff/selftest_nominal

# datasheet curves at tt, slow and fast, each corner at its own temperature, and the offset histogram;
# runs go to build/curves, plots to doc/plots
curves: all
	$(PY) -m wadtia.curves -j 2

# output noise by block and by device at the fast corner (85 C), against the noise row of the same corner;
# the table goes to build/noise_split/table.md
NOISE_SPLIT := build/noise_split

noise-split: all
	signoff sim $(CONFIG) noise --corner fast --out $(NOISE_SPLIT)/row
	signoff sim signoff/targets.toml noise_split --corner fast --out $(NOISE_SPLIT)/split
	$(PY) -m wadtia.noisesplit $(NOISE_SPLIT)/split/spec/noise_split/fast $(NOISE_SPLIT)/row/spec/noise/fast_temp_85 \
		$(NOISE_SPLIT)/table.md

# the sequencer through the stock OpenROAD flow into build/flow, with its slack and violations
flow: setup
	$(PY) -m wadtia.flow build/flow

clean:
	rm -rf build
