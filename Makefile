# Receiver front end: build from source, test and sign off.
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

PATTERNS = benches/pam4_o3.inc benches/pam4_o4.inc
BUILT = build/model/rx_frontend.osdi build/coil/coil.spice build/coil/coil_tia.spice build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc
GDS = build/gds/tia_core.gds

.PHONY: all build layout picture views test pytest signoff pending budget budget-record clean records \
	crossings mismatch overload pd-range schematic-rows datasheet-runs plots model-cards model-records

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

OPENVAF ?= openvaf
build/model/rx_frontend.osdi: model/rx_frontend.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

build/patterns/pam4_o%.inc: pamtia/pam4.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m pamtia.pam4 --order $* --out $@

# drawn core, from the Magic script alone
layout: $(GDS)

$(GDS): layout/tia_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl < /dev/null

# the committed layout picture in doc/: the layout from KLayout, then its
# title, scale bar, legend and pin names, naming the commit it was built on
picture: $(GDS)
	$(KLAYOUT_PYTHON) doc/plot_layout.py render --gds $(GDS) --out build/picture
	$(PYTHON) doc/plot_layout.py draw --render build/picture --out doc/tia_core_layout.png \
	  --source "$(GDS) from layout/tia_core.tcl on commit $$(git rev-parse --short=7 HEAD)$$(git diff \
	  --quiet HEAD -- layout || echo ' with uncommitted changes')"

# refresh the committed copies after a change to a generator
views: build
	cp build/coil/coil.spice build/coil/coil_tia.spice spice/
	cp build/patterns/pam4_o3.inc build/patterns/pam4_o4.inc benches/

budget:
	$(PYTHON) -m pamtia.budget

# the benches' figures that make budget is set against, two simulations at once
budget-record: build
	$(PYTHON) benches/records/budget_record.py --out doc/records/budget_benches.toml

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

# Corner runs outside CI, tabulated into doc/records. Each signoff sim call
# keeps two simulations going at once.
RECORDS = benches/records/corner_runs.toml
TABULATE = $(PYTHON) benches/records/tabulate.py
RECORD_JOBS ?= 2
CROSSINGS = ss_cold_rclow ff_hot_rchigh ss_hot_rclow ff_hot_rclow
CROSSING_BENCHES = ac noise thd tia_loop headroom loop ota startup psrr cathode
BLOCK_BENCHES = blk_ota blk_bias blk_bias_restart blk_postamp_hd3
MISMATCH_CORNERS = tt ss_hot ff_cold
OVERLOAD_CORNERS = tt ss_hot ss_cold ff_cold
OVERLOAD_BURSTS = 1m 2m 3m 5m
comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma),$(strip $(1)))

# leading mismatch terms, each from a copy with one pair's mismatch removed
# The kit's device subcircuits divide their mismatch by sqrt(W*L*mult) and use
# mult nowhere else, so mult=1e12 removes it and leaves every other draw alone.
LEADING = tia_pair ota_pair ota_fold ota_mirror
tia_pair_file = spice/tia.spice
tia_pair_devices = XM1
ota_pair_file = spice/ota.spice
ota_pair_devices = XM1 XM2
ota_fold_file = spice/ota.spice
ota_fold_devices = XMP1 XMP2
ota_mirror_file = spice/ota.spice
ota_mirror_devices = XMN3 XMN4

# one signoff sim call into a log: the command, its output, exit status and wall time
logged = start=$$(date +%s); echo "\$$ $(2)" > $(1); $(2) >> $(1) 2>&1; status=$$?; \
	echo "exit status $$status after $$(( $$(date +%s) - start )) s" >> $(1); tail -n +2 $(1)

.NOTPARALLEL: records
records: crossings mismatch overload

crossings: build
	@rm -rf build/records/crossings && mkdir -p build/records/crossings
	@for corner in $(CROSSINGS); do \
	  $(call logged,build/records/crossings/$$corner.log,$(SIGNOFF) sim $(RECORDS) $(CROSSING_BENCHES) \
	    --corner $$corner --samples 0 -j $(RECORD_JOBS) --out build/records/crossings/$$corner); \
	done
	@$(call logged,build/records/crossings/blocks.log,$(SIGNOFF) sim $(RECORDS) $(BLOCK_BENCHES) \
	  --corner $(call listed,tt $(CROSSINGS)) -j $(RECORD_JOBS) --out build/records/crossings/blocks)
	@# the OTA again with the bias block's own iota current at that corner
	@for corner in $(CROSSINGS); do \
	  iota=$$(sed -n "s/^blk_bias $$corner: .*i_iota_ua=\([^,]*\).*/\1/p" build/records/crossings/blocks.log); \
	  $(call logged,build/records/crossings/blk_ota_$$corner.log,$(SIGNOFF) sim $(RECORDS) blk_ota \
	    --corner $$corner --at ibias=$${iota}u --out build/records/crossings/blk_ota_$$corner); \
	done
	$(TABULATE) crossings build/records/crossings --corners $(CROSSINGS) --out doc/records/crossings.rst

define without_mismatch
	@rm -rf build/records/mismatch/copy_$(1) && mkdir -p build/records/mismatch/copy_$(1)
	@tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/records/mismatch/copy_$(1)
	@for device in $($(1)_devices); do \
	  sed -i -E "s/^($$device .*)$$/\1 mult=1e12/I" build/records/mismatch/copy_$(1)/$($(1)_file); \
	done
	@test $$(grep -c -i -E "^($(subst $(space),|,$($(1)_devices))) .* mult=1e12$$" \
	  build/records/mismatch/copy_$(1)/$($(1)_file)) -eq $(words $($(1)_devices))
	@$(call logged,build/records/mismatch/leading/$(1).log,(cd build/records/mismatch/copy_$(1) && $(SIGNOFF) sim \
	  $(RECORDS) offset_signed --samples 300 --corner tt --schematic -j $(RECORD_JOBS) --out ../leading/$(1)))

endef

mismatch: build
	@rm -rf build/records/mismatch && mkdir -p build/records/mismatch/leading
	@for corner in $(MISMATCH_CORNERS); do \
	  $(call logged,build/records/mismatch/$$corner.log,$(SIGNOFF) sim $(RECORDS) offset offset_signed \
	    --samples 300 --corner $$corner -j $(RECORD_JOBS) --out build/records/mismatch/$$corner); \
	done
	@$(call logged,build/records/mismatch/leading/reference.log,$(SIGNOFF) sim $(RECORDS) offset_signed \
	  --samples 300 --corner tt --schematic -j $(RECORD_JOBS) --out build/records/mismatch/leading/reference)
	$(foreach variant,$(LEADING),$(call without_mismatch,$(variant)))
	$(TABULATE) mismatch build/records/mismatch --corners $(MISMATCH_CORNERS) --variants $(LEADING) \
	  --out doc/records/mismatch.rst

overload: build
	@rm -rf build/records/overload && mkdir -p build/records/overload
	@$(call logged,build/records/overload/overload.log,$(SIGNOFF) sim $(RECORDS) overload \
	  --corner $(call listed,$(OVERLOAD_CORNERS)) --at iburst=$(call listed,$(OVERLOAD_BURSTS)) \
	  -j $(RECORD_JOBS) --out build/records/overload/run)
	$(TABULATE) overload build/records/overload --corners $(OVERLOAD_CORNERS) --out doc/records/overload.rst

# Photodiode range at 0 uA: bandwidth, peaking and noise against the
# photodiode's capacitance and series resistance
PD_RANGE = benches/records/pd_range.toml
PD_RANGE_RUNS = build/records/pd_range
PD_RANGE_CORNERS = tt ss_hot
PD_RANGE_CPD = 100f 150f 250f 350f
PD_RANGE_RSER = 0 100

pd-range: build
	@rm -rf $(PD_RANGE_RUNS) && mkdir -p $(PD_RANGE_RUNS)
	@(git rev-parse --short=7 HEAD; git diff --quiet HEAD -- . ':!doc' || echo with uncommitted changes) \
	  | paste -s -d ' ' > $(PD_RANGE_RUNS)/commit
	@$(call logged,$(PD_RANGE_RUNS)/pd_range.log,$(SIGNOFF) sim $(PD_RANGE) pd_range \
	  --corner $(call listed,$(PD_RANGE_CORNERS)) --at cpd=$(call listed,$(PD_RANGE_CPD)) \
	  --at rser=$(call listed,$(PD_RANGE_RSER)) -j $(RECORD_JOBS) --out $(PD_RANGE_RUNS)/run)
	$(PYTHON) -m pamtia.pd_range $(PD_RANGE_RUNS)/pd_range.log --commit $(PD_RANGE_RUNS)/commit \
	  --corners $(PD_RANGE_CORNERS) --cpd $(PD_RANGE_CPD) --rser $(PD_RANGE_RSER) --out doc/records/pd_range.rst

# Main rows on the schematic of tia_core with its wire-load estimates put back
# inside the subcircuit, one simulation at a time. spice/tia_core.spice stays
# the drawn core's LVS source, which cannot hold ideal capacitors.
SCHEMATIC_ROWS = benches/records/schematic_rows.toml
SCHEMATIC_RUNS = build/records/schematic_rows
SCHEMATIC_CORNERS = tt ss_hot ss_cold ff_cold
SCHEMATIC_JOBS ?= 1

build/schematic/tia_core.spice: spice/tia_core.spice spice/tia_core_wires.inc
	@mkdir -p $(dir $@)
	awk -v wires=spice/tia_core_wires.inc '/^\.include / { $$2 = "../../spice/" $$2 } \
	  /^\.ends tia_core/ { while ((getline line < wires) > 0) print line } { print }' $< > $@
	@test $$(grep -c "^Cw_" $@) -eq $$(grep -c "^Cw_" spice/tia_core_wires.inc)

schematic-rows: build build/schematic/tia_core.spice
	@rm -rf $(SCHEMATIC_RUNS) && mkdir -p $(SCHEMATIC_RUNS)
	@(git rev-parse --short=7 HEAD; test -z "$$(git status --porcelain -- . ':!doc')" || echo with uncommitted changes) \
	  | paste -s -d ' ' > $(SCHEMATIC_RUNS)/commit
	@$(call logged,$(SCHEMATIC_RUNS)/rows.log,$(SIGNOFF) sim $(SCHEMATIC_ROWS) ac noise thd --schematic \
	  --corner $(call listed,$(SCHEMATIC_CORNERS)) -j $(SCHEMATIC_JOBS) --out $(SCHEMATIC_RUNS)/run)
	$(TABULATE) schematic $(SCHEMATIC_RUNS) --corners $(SCHEMATIC_CORNERS) \
	  --rows transimpedance bandwidth peaking noise thd --commit $(SCHEMATIC_RUNS)/commit \
	  --out doc/records/schematic_rows.rst

# Runs behind the datasheet's plots and pin levels, two simulations at a time,
# and the plots from them (doc/plots, made by doc/plot_datasheet.py)
DATASHEET = benches/records/datasheet.toml
DATASHEET_RUNS = build/datasheet
CORNERS = tt,ss_hot,ss_cold,ff_cold
# swing at 200 uA pp against the average; the thd run gives 250 uA
SWING_IAVG = 100u 175u 325u 400u 500u
datasheet_sim = $(call logged,$(DATASHEET_RUNS)/$(1).log,$(SIGNOFF) sim $(DATASHEET) $(2) -j 2 \
	--out $(DATASHEET_RUNS)/$(1))

datasheet-runs: build
	@rm -rf $(DATASHEET_RUNS) && mkdir -p $(DATASHEET_RUNS)
	@(git rev-parse --short=7 HEAD; git diff --quiet HEAD -- . ':!doc' || echo with uncommitted changes) \
	  | paste -s -d ' ' > $(DATASHEET_RUNS)/commit
	@$(call datasheet_sim,ac,ac --corner $(CORNERS))
	@$(call datasheet_sim,noise,noise_spectrum --corner tt$(comma)ss_hot)
	@$(call datasheet_sim,eye_tt,eye_tt --corner tt)
	@$(call datasheet_sim,thd,thd --corner $(CORNERS))
	@$(call datasheet_sim,coil,coil --corner tt --at temp=27$(comma)100)
	@$(call datasheet_sim,levels,levels --corner $(CORNERS) --at iavg=0$(comma)250u$(comma)500u)
	@$(call datasheet_sim,power,power --corner $(CORNERS))
	@$(call datasheet_sim,psrr,psrr --corner $(CORNERS) --at iavg=0$(comma)500u --samples 0)
	@$(call datasheet_sim,cathode,cathode --corner $(CORNERS) --at iavg=0$(comma)500u --samples 0)
	@$(call datasheet_sim,group_delay,group_delay --corner $(CORNERS) --at iavg=0$(comma)500u)
	@$(call datasheet_sim,zout,zout --corner $(CORNERS) --at iavg=0$(comma)500u)
	@$(call datasheet_sim,low_cutoff,low_cutoff --corner $(CORNERS) --at iavg=0$(comma)500u)
	@$(call datasheet_sim,step,step --corner $(CORNERS))
	@$(call datasheet_sim,swing,thd --corner $(CORNERS) --at iavg=$(call listed,$(SWING_IAVG)))
	@# the model's cards, AC and step at each corner, and its PRBS13Q eye on those cards
	@$(call datasheet_sim,model,model --corner $(CORNERS))
	@$(call logged,$(DATASHEET_RUNS)/model_eye.log,$(MODEL_RECORDS) eye \
	  --cards $(DATASHEET_RUNS)/model/spec/model --corners $(subst $(comma),$(space),$(CORNERS)) \
	  --out $(DATASHEET_RUNS)/model_eye)

# The model's curves come from the datasheet runs. MODEL_RUNS (a spec/model
# folder of the model bench) and MODEL_EYE (build/records/model_eye of make
# model-records) replace them; SOURCE names the run that made MODEL_RUNS.
plots:
	$(PYTHON) doc/plot_datasheet.py --runs $(DATASHEET_RUNS) --out doc/plots \
	  $(if $(MODEL_RUNS),--model-runs $(MODEL_RUNS)) $(if $(SOURCE),--model-source "$(SOURCE)") \
	  $(if $(MODEL_EYE),--model-eye $(MODEL_EYE))

# the model's cards at each corner from the last `signoff run signoff/tia.toml`,
# into model/cards for users and into the datasheet's table; SOURCE names that run
model-cards:
	@test -n "$(SOURCE)" || { echo "model-cards: give SOURCE, the run that made build/signoff/tia" >&2; exit 2; }
	$(PYTHON) benches/records/model_cards.py build/signoff/tia/spec/model --source "$(SOURCE)" \
	  --out doc/records/model_cards.rst --cards model/cards

# Long records on the behavioural model: a card per corner from the model
# bench, then the PRBS13Q eye and the linearity sweep on each card, one ngspice
# run at a time, and three transistor points of the sweep beside them.
MODEL_CORNERS = tt ss_hot ss_cold ff_cold
MODEL_RECORDS = $(PYTHON) benches/records/model_records.py
MODEL_CARDS = build/records/model/cards/spec/model

.NOTPARALLEL: model-records
model-records: build
	@rm -rf build/records/model build/records/model_eye build/records/model_linearity
	@mkdir -p build/records/model
	@$(call logged,build/records/model/cards.log,$(SIGNOFF) sim signoff/tia.toml model \
	  --corner $(call listed,$(MODEL_CORNERS)) -j $(RECORD_JOBS) --out build/records/model/cards)
	@$(call logged,build/records/model/thd.log,$(SIGNOFF) sim signoff/tia.toml thd \
	  --corner $(call listed,$(MODEL_CORNERS)) -j $(RECORD_JOBS) --out build/records/model/thd)
	@$(call logged,build/records/model/thd_points.log,$(SIGNOFF) sim benches/records/model_records.toml \
	  thd_points --corner $(call listed,$(MODEL_CORNERS)) --at iavg=500u --at ipp=500u$(comma)1000u \
	  -j $(RECORD_JOBS) --out build/records/model/thd_points)
	@$(call logged,build/records/model/eye.log,$(MODEL_RECORDS) eye --cards $(MODEL_CARDS) \
	  --corners $(MODEL_CORNERS) --out build/records/model_eye)
	@$(call logged,build/records/model/linearity.log,$(MODEL_RECORDS) linearity --cards $(MODEL_CARDS) \
	  --corners $(MODEL_CORNERS) --out build/records/model_linearity)
	$(MODEL_RECORDS) tabulate --records build/records --corners $(MODEL_CORNERS) --out doc/records
