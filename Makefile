VENV ?= .venv
PY = $(VENV)/bin/python
BLOCKS = pga_ota
SIGNOFF = signoff/pga.toml

.PHONY: all venv netlist gds check signoff test clean

all: netlist gds check
	signoff run $(SIGNOFF)

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -e '.[test]'
	touch $@

netlist: venv
	set -e; for block in $(BLOCKS); do $(PY) -m bladesizer netlist $$block; done

gds: venv
	set -e; for block in $(BLOCKS); do $(PY) -m bladesizer draw $$block; done

check: venv
	set -e; for block in $(BLOCKS); do $(PY) -m bladesizer check $$block; done

signoff:
	signoff run $(SIGNOFF)

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
