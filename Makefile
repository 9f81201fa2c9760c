PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bitwise_dac.toml

.PHONY: venv gds signoff test sizing clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: venv
	$(PY) -m bac gds

signoff: gds
	signoff run $(CONFIG)

test: venv
	$(PY) -m pytest -q

sizing: venv
	$(PY) benches/sizing/run.py

clean:
	rm -rf build
