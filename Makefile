PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bitwise_dac.toml
# layouts whose guard ring and n-well taps bac rules checks
RULED := build/gds/release_array.gds build/gds/bitwise_dac.gds

.PHONY: venv gds rules signoff test sizing model picture clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: venv
	$(PY) -m bac gds

rules: gds
	$(PY) -m bac rules $(RULED)

signoff: rules
	signoff run $(CONFIG)

test: venv
	$(PY) -m pytest -q

picture: gds
	$(PY) doc/picture.py build/gds/centroid_array.gds doc/centroid_array.png
	$(PY) doc/picture.py build/gds/release_array.gds doc/release_array.png
	$(PY) doc/picture.py build/gds/bitwise_dac.gds doc/bitwise_dac.png

sizing: venv
	$(PY) benches/sizing/run.py

model: venv
	$(PY) -m bac model swing

clean:
	rm -rf build
