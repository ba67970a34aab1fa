PYTHON ?= .venv/bin/python

.PHONY: all venv test ft drive table clean

all: venv

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

ft: venv
	$(PYTHON) scripts/ft_sweep.py --build build/ft --out doc

clean:
	rm -rf build
