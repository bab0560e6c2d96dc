# Receiver front end: build from source, test and sign off.
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

PATTERNS = benches/pam4_o3.inc benches/pam4_o4.inc
BUILT = build/coil/coil.spice build/coil/coil_tia.spice build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc
GDS = build/gds/tia_core.gds

.PHONY: all build layout picture views test pytest signoff pending budget clean

all: build signoff

# generated views, rebuilt into build/ and compared by signoff's rebuilt check
build: $(BUILT) $(GDS)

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

# drawn core, from the Magic script alone
layout: $(GDS)

$(GDS): layout/tia_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl < /dev/null

# the committed layout picture in doc/
picture: $(GDS)
	$(KLAYOUT_PYTHON) doc/plot_layout.py

# refresh the committed copies after a change to a generator
views: build
	cp build/coil/coil.spice build/coil/coil_tia.spice spice/
	cp build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc benches/

budget:
	$(PYTHON) -m pamtia.budget

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: build
	$(SIGNOFF) run signoff/core.toml; core=$$?; $(SIGNOFF) run signoff/tia.toml && exit $$core

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
