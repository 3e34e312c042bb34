VENV ?= .venv
PY = $(VENV)/bin/python
# the whole pga last, because routing it takes about three minutes
BLOCKS = pga_ota pga_swres pga_switch pga_ri pga_caparray pga_decoder pga
NETLISTS = $(BLOCKS)
# the cells with own checks
CHECKED = pga_ota pga_caparray pga
SIGNOFF = signoff/pga.toml

.PHONY: all venv gmid size netlist gds views check characterise bench-sizing signoff test clean

all: gmid size netlist gds views check characterise
	signoff run $(SIGNOFF)

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -e '.[test]'
	touch $@

netlist: venv
	set -e; for block in $(NETLISTS); do $(PY) -m bladesizer netlist $$block; done

gds: venv
	set -e; for block in $(BLOCKS); do $(PY) -m bladesizer draw $$block; done

# the hand-over views as built from this tree; signoff's rebuilt check holds
# the committed ones under blocks/pga to them
views: venv
	$(PY) -m bladesizer views pga --out build/views

check: venv
	set -e; for block in $(CHECKED); do $(PY) -m bladesizer check $$block; done

characterise: venv
	$(PY) -m bladesizer characterise pga_ota
	$(PY) -m bladesizer characterise pga_swres

gmid: venv
	$(PY) -m bladesizer gmid

size: venv
	$(PY) -m bladesizer size pga

bench-sizing: venv
	$(PY) -m bladesizer.sizing.bench $(BENCH_ARGS)

signoff:
	signoff run $(SIGNOFF)

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
