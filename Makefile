SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

# The code beside this Makefile, whichever folder the editable install in .venv names.
# signoff plants each fault in a copy of the project and runs make check there.
CABIX := PYTHONPATH=$(CURDIR) $(BIN)/python -m cabix.cli
CONFIGS := primitives rx_tile

.PHONY: all env gallery blocks lut test pytest check signoff $(addprefix signoff-,$(CONFIGS)) clean

all: gallery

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

blocks: env
	$(call timed,blocks,$(BIN)/python blocks/lut_devices/layout.py --out build/blocks/lut_devices >/dev/null)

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

pytest: gallery lut
	$(call timed,pytest,$(BIN)/python -m pytest -q)

check: env
	$(call timed,check,rm -rf build/check && $(CABIX) gallery --checked --out build/check >/dev/null && $(CABIX) check build/check/*.gds)

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: gallery
signoff-rx_tile: blocks lut

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	$(call timed,signoff-$*,signoff run signoff/$*.toml | tee build/signoff-$*.txt)

clean:
	rm -rf build
