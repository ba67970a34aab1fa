PYTHON ?= .venv/bin/python
KLAYOUT = KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all venv test typical ft drive drive-page drive-check crossings gds layout-plot clean

all: venv

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

typical: venv
	@mkdir -p build; rm -f build/typical.rows; \
	for bench in sparam noise function; do \
	  signoff sim signoff/vetal.toml $$bench --corner tt >/dev/null || exit 1; \
	  tail -n +3 build/signoff/vetal.sim.$$bench/spec/table.md | grep -v 'not measured' >> build/typical.rows; \
	done; \
	head -n 2 build/signoff/vetal.sim.sparam/spec/table.md; sort -u build/typical.rows; rm -f build/typical.rows
	$(PYTHON) scripts/plot_sparam.py --run build/signoff/vetal.sim.sparam/spec/sparam/tt --out doc/plots/sparam.png

ft: venv
	$(PYTHON) scripts/ft_sweep.py --build build/ft --out doc

drive: venv
	$(PYTHON) scripts/drive_sweep.py --build build/drive --out doc

crossings: venv
	$(PYTHON) scripts/crossings.py --build build/crossings --out doc/crossings.rst

# a folder of drive records, one folder per corner (make drive-page RECORDS=...)
RECORDS ?= build/signoff/vetal/spec/drive

drive-page: venv
	$(PYTHON) scripts/drive_sweep.py --records $(RECORDS) --build build/drive --out doc

drive-check: venv
	$(PYTHON) scripts/drive_sweep.py --check --jobs 3 --build build/drive-check --out doc

gds:
	$(KLAYOUT) -r scripts/layout_core.py

layout-plot: gds
	$(KLAYOUT) -rd gds=build/gds/vetal_core.gds -rd png=doc/plots/layout.png -r scripts/plot_layout.py

clean:
	rm -rf build
