# macaw-qtank

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = qtank_input qtank_qenh qtank_varbank qtank_bias qtank_buffer
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(wildcard signoff/*.toml)
CORNER ?= tt

export PDK = ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: setup netlists trim response kit-defects test pytest signoff clean \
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
# Trim every corner, then the AC response at the committed typical codes.
# signoff sim also exits 1 when a row misses, as codes_differing does until the new table is written,
# so a corner counts as trimmed by the trim.json that its bench leaves only on success.
TRIM_CONFIG ?= signoff/qtank.toml
TRIM_RUNS ?= build/signoff/qtank.sim.trim/spec/trim
TRIM_CORNERS ?= tt slow fast
TRIM_TABLE ?= spice/trim.spice

trim: setup netlists
	rm -rf build/trim
	mkdir -p build/trim
	failed=""; for corner in $(TRIM_CORNERS); do \
		signoff sim $(TRIM_CONFIG) trim --corner $$corner; \
		cp $(TRIM_RUNS)/$$corner/command.log build/trim/$$corner.log; \
		cp $(TRIM_RUNS)/$$corner/trim.json build/trim/$$corner.json || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "trim: no codes at$$failed, see build/trim/*.log"; exit 1; fi
	$(PYTHON) -m qtank.trim $(TRIM_CORNERS:%=build/trim/%.json) --out $(TRIM_TABLE) \
		$(if $(filter-out $(TRIM_CORNERS),tt slow fast),--keep)

response: setup netlists
	signoff sim signoff/qtank.toml ac --corner tt --samples 0
	$(PYTHON) -m qtank.plot build/signoff/qtank.sim.ac/spec/ac/tt/ac.txt --out doc/ac_response.png

# KIT DEFECTS
# A lone sg13_hv_svaricap at tt, outside CI, through a configuration that adds one bench to the project's
KIT_DEFECTS = build/kit-defects/kit_defects.toml

kit-defects: setup netlists
	mkdir -p build/kit-defects
	printf '%s\n' 'include = "signoff/qtank.toml"' 'name = "qtank-kit-defects"' '[[bench]]' \
		'name = "kit_defects"' 'cell = []' 'command = "PYTHONPATH=. python3 benches/kit_defects.py"' > $(KIT_DEFECTS)
	signoff sim $(KIT_DEFECTS) kit_defects --corner tt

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
