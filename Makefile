# Receiver front end: build from source, test and sign off.
PYTHON ?= python3
SIGNOFF ?= signoff

PATTERNS = benches/pam4_o3.inc benches/pam4_o4.inc
BUILT = build/coil/coil.spice build/coil/coil_tia.spice build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc

.PHONY: all build views test pytest signoff pending budget clean

all: build signoff

# generated views, rebuilt into build/ and compared by signoff's rebuilt check
build: $(BUILT)

build/coil/coil.spice: pamtia/coil.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m pamtia.coil --out $@

# TIA loads: 1 nH, so its self-resonance stays far above the response
build/coil/coil_tia.spice: pamtia/coil.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m pamtia.coil --name coil_tia --turns 1.75 --outer 338 --width 48 --out $@

build/patterns/pam4_o%.inc: pamtia/pam4.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m pamtia.pam4 --order $* --out $@

# refresh the committed copies after a change to a generator
views: build
	cp build/coil/coil.spice build/coil/coil_tia.spice spice/
	cp build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc benches/

budget:
	$(PYTHON) -m pamtia.budget

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/tia.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
