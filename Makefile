SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := primitives rx_tile

.PHONY: all env gallery test pytest signoff $(addprefix signoff-,$(CONFIGS)) clean

all: gallery

# ENVIRONMENT
env: $(BIN)/cabix

$(BIN)/cabix: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# LAYOUTS
gallery: env
	$(BIN)/cabix gallery --out build/gallery

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: gallery
	$(BIN)/python -m pytest -q

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: gallery

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	@mkdir -p build
	signoff run signoff/$*.toml | tee build/signoff-$*.txt

clean:
	rm -rf build
