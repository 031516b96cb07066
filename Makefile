SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

# The code beside this Makefile, whichever folder the editable install in .venv names.
# signoff plants each fault in a copy of the project and runs make check there.
CABIX := PYTHONPATH=$(CURDIR) $(BIN)/python -m cabix.cli
CONFIGS := primitives rx_tile

.PHONY: all env gallery test pytest check signoff $(addprefix signoff-,$(CONFIGS)) clean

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

# TESTS AND SIGN-OFF
test: pytest check signoff

pytest: gallery
	$(call timed,pytest,$(BIN)/python -m pytest -q)

check: env
	$(call timed,check,rm -rf build/check && $(CABIX) gallery --checked --out build/check >/dev/null && $(CABIX) check build/check/*.gds)

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: gallery

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	$(call timed,signoff-$*,signoff run signoff/$*.toml | tee build/signoff-$*.txt)

clean:
	rm -rf build
