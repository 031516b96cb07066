SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

# The code beside this Makefile, whichever folder the editable install in .venv names.
# signoff plants each fault in a copy of the project and runs make check there.
CABIX := PYTHONPATH=$(CURDIR) $(BIN)/python -m cabix.cli
CONFIGS := primitives rx_tile

BLOCKS := rcv1 rcv2 nand_buffer receiver
# Blocks with matched rows for cabix check; the NAND buffer has none
CHECKED := rcv1 rcv2 receiver
SAMPLES ?= 200

.PHONY: all env gallery blocks rx_tile lut test pytest check drc lvs pex mc signoff $(addprefix signoff-,$(CONFIGS)) clean

all: gallery rx_tile

# Each step's time goes to build/steps.txt, which CI prints
define timed
@mkdir -p build; start=$$SECONDS; status=0; $(2) || status=$$?; \
printf 'step %-20s %5d s  exit %d\n' $(1) $$((SECONDS - start)) $$status | tee -a build/steps.txt; exit $$status
endef

# ENVIRONMENT
env: $(BIN)/cabix

$(BIN)/cabix: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# LAYOUTS
gallery: env
	$(call timed,gallery,$(BIN)/cabix gallery --out build/gallery >/dev/null)

blocks: env rx_tile
	$(call timed,blocks,$(BIN)/python blocks/lut_devices/layout.py --out build/blocks/lut_devices >/dev/null)

# The receiver's blocks from their committed sizes; xschem's netlist of each committed schematic is the LVS reference
rx_tile: env
	$(call timed,rx_tile,for block in $(BLOCKS); do \
		$(BIN)/python blocks/$$block/layout.py --out build/blocks/$$block >/dev/null \
		&& $(BIN)/python -m cabix.xschem blocks/$$block/$$block.sch build/blocks/$$block/xschem >/dev/null || exit 1; \
	done)

# TABLES AND SIZES
# The specification's sweep, then the sizers' examples, which sweep every table they read
SWEEP := --dev pfet_01v8_lvt --l 0.35,0.5,1.0 --vdd 1.2
RCV1 := --areq 2.5 --voc 0.28
RCV2 := --areq 5 --cl 20f --l 0.57 --rcv1 build/size/rcv1/sizes.toml
PASS := --dev nfet_03v3_nvt --rreq 646

lut: env
	$(call timed,lut,$(CABIX) lut $(SWEEP) >/dev/null && $(CABIX) size rcv1 $(RCV1) >/dev/null \
		&& $(CABIX) size rcv2 $(RCV2) >/dev/null && $(CABIX) size pass $(PASS) >/dev/null)

# TESTS AND SIGN-OFF
test: pytest check signoff

pytest: gallery lut rx_tile
	$(call timed,pytest,$(BIN)/python -m pytest -q)

check: env rx_tile
	$(call timed,check,rm -rf build/check && $(CABIX) gallery --checked --out build/check >/dev/null \
		&& $(CABIX) check build/check/*.gds $(foreach block,$(CHECKED),build/blocks/$(block)/$(block).gds))

# PARTS OF THE SIGN-OFF
drc lvs pex: rx_tile
	signoff run signoff/rx_tile.toml --only $@

# More mismatch samples of the receiver than CI runs; signoff prints each figure's spread
mc: rx_tile
	signoff sim signoff/rx_tile.toml rcv_ac --samples $(SAMPLES)

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: gallery
signoff-rx_tile: blocks lut

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	$(call timed,signoff-$*,signoff run signoff/$*.toml | tee build/signoff-$*.txt)

clean:
	rm -rf build
