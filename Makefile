PYTHON ?= python3
CONFIG := signoff/ebenor.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise power mode_tran

.PHONY: model5-records all setup build layout ip-extracted layout-plot rules sim typical sizing sizing5 crossings crossings5 input-match input-match5 twotone touchstone budget receiver enable-crossings test-chip wake-up-tone lg-twotone signoff datasheet test pending check clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: layout ip-extracted
	mkdir -p build/veriloga
	openvaf veriloga/ebenor_lna.va -o build/veriloga/ebenor_lna.osdi
	$(PYTHON) -m compileall -q measure sizing model
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

layout:
	$(PYTHON) layout/ebenor_lna.py --out build/gds/ebenor_lna.gds --ip-out build/gds/ebenor_ip.gds --esd-out build/gds/rf_esd.gds
	$(PYTHON) layout/ebenor5_lna.py --out build/gds/ebenor5_lna.gds --ip-out build/gds/ebenor5_ip.gds

# the joined tops' extractions, from each core's Magic extraction, rf_esd's own netlist and the top cell's wires
ip-extracted: layout
	signoff extract signoff/ebenor_core.toml ebenor_lna
	$(PYTHON) layout/ip_extracted.py --core build/extracted/ebenor_lna.spice --esd spice/rf_esd_extracted.spice \
	  --gds build/gds/ebenor_ip.gds --out build/ip/ebenor_ip_extracted.spice
	signoff extract signoff/ebenor5_core.toml ebenor5_lna
	$(PYTHON) layout/ip_extracted.py --ip ebenor5_ip --core build/extracted/ebenor5_lna.spice --esd spice/rf_esd_extracted.spice \
	  --gds build/gds/ebenor5_ip.gds --out build/ip/ebenor5_ip_extracted.spice

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/ebenor_lna.gds doc/figures/layout.png
	$(PYTHON) layout/plot_layout.py build/gds/ebenor5_lna.gds doc/figures/ebenor5_layout.png

rules: layout
	$(PYTHON) layout/rules.py build/gds/ebenor_lna.gds

BENCH ?= sp
CORNER ?= tt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

typical: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

sizing:
	$(PYTHON) sizing/size_input.py --out build/sizing

sizing5:
	$(PYTHON) sizing/size_ebenor5.py --out build/sizing5

CROSSINGS := ff_hot_low ss_hot_fast_passives ff_cold_slow_passives ss_cold_high

# make -j4 crossings runs the four corners side by side
crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: build
	for bench in sp noise power mode_tran; do \
	  signoff sim benches/outside_ci.toml $$bench --corner $* --samples 0 --out build/signoff/crossing-$*-$$bench || exit 1; done

# make -k -j2 crossings5 runs two corners side by side and goes on past a corner that misses a row
crossings5: $(addprefix crossing5-,$(CROSSINGS))

# power_hg is a tt row that the fast cold crossing can miss, so every bench runs before the status is returned
crossing5-%: build
	status=0; for bench in sp noise power; do \
	  signoff sim benches/ebenor5/outside_ci.toml $$bench --corner $* --samples 0 --out build/signoff/crossing5-$*-$$bench || status=1; done; exit $$status

# make -j2 twotone runs both corners side by side
twotone: twotone-tt twotone-ff_cold

twotone-%: build
	signoff sim benches/outside_ci.toml twotone --corner $* --samples 0 --out build/signoff/twotone-$*

input-match: build
	signoff sim benches/outside_ci.toml input_c --corner tt --samples 0 --schematic --out build/signoff/input_c-schematic-tt
	for corner in tt ss_hot ss_cold ff_cold $(CROSSINGS); do \
	  signoff sim benches/outside_ci.toml input_c --corner $$corner --samples 0 --out build/signoff/input_c-$$corner || exit 1; \
	  signoff sim benches/outside_ci.toml peak --corner $$corner --samples 0 --out build/signoff/peak-$$corner || exit 1; done

input-match5: build
	signoff sim benches/ebenor5/outside_ci.toml input_c --corner tt --samples 0 --schematic --out build/signoff/input_c5-schematic-tt
	for corner in tt ss_hot ss_cold ff_cold $(CROSSINGS); do \
	  signoff sim benches/ebenor5/outside_ci.toml input_c --corner $$corner --samples 0 --out build/signoff/input_c5-$$corner || exit 1; done

TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold
# --schematic here writes the views from the schematic, which the files then say
TOUCHSTONE_FLAGS ?=

# make -j4 touchstone runs the corners of both products side by side
touchstone: $(addprefix touchstone-,$(TOUCHSTONE_CORNERS)) $(addprefix touchstone5-,$(TOUCHSTONE_CORNERS))

touchstone-%: build
	signoff sim signoff/ebenor.toml sp --corner $* --samples 0 --out build/signoff/touchstone-$* $(TOUCHSTONE_FLAGS)
	$(PYTHON) -m measure.touchstone build/signoff/touchstone-$*/spec/sp/$* --product ebenor --corner $* --out build/touchstone

touchstone5-%: build
	signoff sim signoff/ebenor5.toml sp --corner $* --samples 0 --out build/signoff/touchstone5-$* $(TOUCHSTONE_FLAGS)
	$(PYTHON) -m measure.touchstone build/signoff/touchstone5-$*/spec/sp/$* --product ebenor5 --corner $* --out build/touchstone

# Ebenor 5's model bench with the long compression record and with the bench's own, side by side with -j2
model5-records: model5-long-$(CORNER) model5-short-$(CORNER)

model5-long-%: build
	signoff sim benches/ebenor5/outside_ci.toml model_long --corner $* --samples 0 --out build/signoff/model5_long-$*

model5-short-%: build
	signoff sim signoff/ebenor5.toml model --corner $* --samples 0 --out build/signoff/model5_short-$*

# Ebenor 5's transistor two-tone in high gain, for the model's cubic
twotone5-%: build
	signoff sim benches/ebenor5/outside_ci.toml twotone --corner $* --samples 0 --out build/signoff/twotone5-$*

# power-down, supply and low-gain runs of the receiver additions; make -j4 receiver runs them side by side
receiver: enable-crossings test-chip wake-up-tone lg-twotone

# both corners run even where the first misses off_current, which they are expected to
enable-crossings: build
	status=0; for corner in ff_hot_low ff_hot_high; do \
	  signoff sim benches/outside_ci.toml enable --corner $$corner --samples 0 --out build/signoff/enable-$$corner || status=1; done; exit $$status

.PHONY: enable-crossings5
enable-crossings5: build
	status=0; for corner in ff_hot_low ff_hot_high; do \
	  signoff sim benches/ebenor5/outside_ci.toml enable --corner $$corner --samples 0 --out build/signoff/enable5-$$corner || status=1; done; exit $$status

# the output to a 50 ohm instrument on the board's ground, supplies through bond wires
test-chip: build
	for corner in tt ff_cold; do \
	  signoff sim benches/outside_ci.toml sp_testchip --corner $$corner --samples 0 --out build/signoff/test_chip-$$corner || exit 1; done

.PHONY: test-chip5

# make -j2 test-chip5 runs both corners side by side
test-chip5: $(addprefix test-chip5-,tt ff_cold)

test-chip5-%: build
	signoff sim benches/ebenor5/outside_ci.toml sp_test_chip --corner $* --samples 0 --out build/signoff/test_chip5-$*

wake-up-tone: build
	signoff sim benches/outside_ci.toml enable_tone --corner tt --samples 0 --out build/signoff/enable_tone-tt

lg-twotone: build
	signoff sim benches/outside_ci.toml twotone_lg --corner tt --samples 0 --out build/signoff/twotone_lg-tt

# device probes need the schematic, since the extraction renames and splits devices
budget: build
	for corner in tt ss_hot ss_cold ff_cold; do for bench in operating_point noise_budget; do \
	  signoff sim benches/outside_ci.toml $$bench --corner $$corner --samples 0 --schematic || exit 1; done; done

# the configurations are independent, so SIGNOFF_JOBS of them run side by side; each one's
# output is printed whole when it ends, and every one runs even where another fails
SIGNOFF_JOBS ?= 2
SIGNOFF_RUNS := $(addprefix signoff-run-,$(notdir $(basename $(CONFIGS))))
.PHONY: $(SIGNOFF_RUNS)

signoff: build
	$(MAKE) --no-print-directory -k -j$(SIGNOFF_JOBS) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-run-%:
	@start=$$(date +%s); status=0; signoff run signoff/$*.toml || status=1; \
	  echo "== signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

datasheet:
	$(PYTHON) doc/datasheet.py --product ebenor --run build/signoff/ebenor --core build/signoff/ebenor_core/report.json --out doc
	$(PYTHON) doc/datasheet.py --product ebenor5 --run build/signoff/ebenor5 --core build/signoff/ebenor5_core/report.json --out doc

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check:
	status=0; $(MAKE) signoff || status=1; $(MAKE) test || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
