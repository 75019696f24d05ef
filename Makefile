# macaw-qtank

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = qtank_input qtank_qenh qtank_varbank qtank_bias qtank_buffer
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(wildcard signoff/*.toml)
CORNER ?= tt

export PDK = ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: setup netlists trim response test pytest signoff clean \
	ac noise admittance kick power function reach varbank

# SET-UP
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build "$${HOME:-/tmp}/.xschem"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# MAIN JOB
# Trim at typical, then the AC response at the trimmed codes
trim: setup netlists
	$(PYTHON) -m qtank.trim --out spice/trim.spice

response: trim
	$(PYTHON) -m qtank.plot --out doc/ac_response.png

# TESTS
# The Python tests, then signoff on every configuration
test: setup netlists pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists
	set -e; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config; \
	done

# BENCHES
# One bench at one corner while designing, for example: make kick CORNER=slow
ac noise admittance kick power function reach varbank: setup netlists
	signoff sim signoff/qtank.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
