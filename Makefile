# wadtia build, tests and sign-off
PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/wadtia.toml
VVP := build/rtl/wadtia_seq.vvp

.PHONY: all setup test signoff burst crossings selftest-nominal clean

all: setup $(VVP)

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(VVP): rtl/wadtia_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s wadtia_seq -o $@ $<

test: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# main job: a 100-cell burst at the typical corner, and its plot
burst: all
	signoff sim $(CONFIG) burst --corner tt
	$(PY) -m wadtia.plot build/signoff/wadtia.sim.burst/spec/burst/tt/burst.raw doc/plots/burst_tt.png

# transistor and passive corners crossed the other way, outside the locked run
crossings: all
	signoff run signoff/crossings.toml

# the self-test with the trim held at its nominal code, to record the miss that the search removes;
# slow misses the self-test row when untrimmed, so this target ends in an error
selftest-nominal: all
	WADTIA_TRIM_HOLD=1000 signoff sim $(CONFIG) selftest --corner slow,fast -j 2 --out build/signoff/selftest_nominal

clean:
	rm -rf build
