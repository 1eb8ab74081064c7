# ----------------------------------------------------------------------------
# Makefile   build, tests, benches and sign-off of maplock
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/maplock.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all setup rtl test loop bench signoff lock plots clean

all: rtl test

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: $(BUILD)/rtl/gear.vvp $(BUILD)/rtl/gear.json

$(BUILD)/rtl/gear.vvp: rtl/gear.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/rtl/gear.json: rtl/gear.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top gear; write_json $@" > $(BUILD)/rtl/gear.yosys.log

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------
# pytest exits 5 when it collects nothing, which must fail too.
test: rtl
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/loop-$(CORNER) -j 1

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/$(BENCH)-$(CORNER) -j 1

signoff: rtl
	signoff run $(CONFIG)

lock:
	signoff lock

plots:
	$(PYTHON) -m maplock.plots

clean:
	rm -rf $(BUILD)
