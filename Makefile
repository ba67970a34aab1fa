PYTHON ?= .venv/bin/python
RUN ?= build/signoff/vetal
CORE_RUN ?= build/signoff/vetal_core
RANGE_RUN ?= build/signoff/vetal_range
# the kit's PCells write a shared file under /tmp while they build, so KLayout runs of other
# clones (the README check of CI, signoff's fault copies) wait for each other
KLAYOUT = KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout flock /tmp/vetal-klayout.lock klayout -zz

.PHONY: all venv test lowgain-whatif typical model ft drive drive-page drive-check substitutions crossings returns retune retune-page datasheet records records-transistors p1db-samples gds layout-plot clean

all: venv

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the benches run side by side, each into its own folder; the model bench sets the time
TYPICAL_BENCHES = sparam noise function model

typical: venv gds model
	@rm -rf build/typical; mkdir -p build/typical; \
	for bench in $(TYPICAL_BENCHES); do \
	  ( signoff sim signoff/vetal.toml $$bench --corner tt --out build/typical/$$bench \
	    > build/typical/$$bench.log 2>&1; echo $$? > build/typical/$$bench.code ) & \
	done; \
	wait; failed=0; \
	for bench in $(TYPICAL_BENCHES); do \
	  table=build/typical/$$bench/spec/table.md; \
	  if [ "$$(cat build/typical/$$bench.code)" != 0 ] || [ ! -f $$table ] \
	     || grep -v stretch $$table | grep -q 'not met\|not measured\|FAIL'; then \
	    echo "typical: bench $$bench failed at tt, from build/typical/$$bench.log:" >&2; \
	    tail -n 30 build/typical/$$bench.log >&2; failed=1; \
	  fi; \
	done; \
	[ $$failed -eq 0 ] || exit 1; \
	head -n 2 build/typical/sparam/spec/table.md; \
	for bench in $(TYPICAL_BENCHES); do tail -n +3 build/typical/$$bench/spec/table.md; done | sort -u
	$(PYTHON) scripts/plot_sparam.py --run build/typical/sparam/spec/sparam/tt --out doc/plots/sparam.png

model: build/model/vetal.osdi

build/model/vetal.osdi: model/vetal.va
	@mkdir -p build/model
	openvaf $< -o $@

ft: venv
	$(PYTHON) scripts/ft_sweep.py --build build/ft --out doc

drive: venv
	$(PYTHON) scripts/drive_sweep.py --build build/drive --out doc

CROSSINGS_PROCESSES ?= 2

crossings: venv gds model
	$(PYTHON) scripts/crossings.py --build build/crossings --out doc/crossings.rst \
	  --processes $(CROSSINGS_PROCESSES)

# the coil search on the extracted core, about 30 s an evaluation on two processes; it writes the
# coil values into cells/vetal_lna.spice and its record into doc/ (RETUNE_CROSSINGS narrows the
# crossings searched to a list with commas between them)
RETUNE_EVALUATIONS ?= 400
RETUNE_PROCESSES ?= 2
RETUNE_CROSSINGS ?=

retune: venv gds model
	$(PYTHON) scripts/retune.py --build build/retune --evaluations $(RETUNE_EVALUATIONS) \
	  --processes $(RETUNE_PROCESSES) $(if $(RETUNE_CROSSINGS),--crossings $(RETUNE_CROSSINGS)) \
	  --record doc/retune.json --page doc/retune.rst

retune-page: venv
	$(PYTHON) scripts/retune.py --page-only --record doc/retune.json --page doc/retune.rst

# the search that sized the two low-gain shunts, on a copy of the extracted core of eb62595 edited
# to the split-step structure (WHATIF_RUN: the sparam folder of a signoff sim at tt of that commit)
WHATIF_RUN ?= build/sim-sparam-tt/spec/sparam/tt

lowgain-whatif: venv
	$(PYTHON) scripts/lowgain_whatif.py --run $(WHATIF_RUN) --out doc/lowgain_whatif.json \
	  --c23-scale 1.2 --sink-fingers 12

# a folder of drive records, one folder per corner (make drive-page RECORDS=...)
RECORDS ?= build/signoff/vetal/spec/model

drive-page: venv
	$(PYTHON) scripts/drive_sweep.py --records $(RECORDS) --build build/drive --out doc

# the drive sweep at ff_cold with the switch as a linear resistor and with Q2's current halved,
# on the extracted core of the model testbench's run in $(RUN)
substitutions: venv
	$(PYTHON) scripts/substitutions.py --run $(RUN) --build build/substitutions --out doc/substitutions.json

drive-check: venv
	$(PYTHON) scripts/drive_sweep.py --check --jobs 3 --build build/drive-check --out doc

datasheet: venv
	$(PYTHON) scripts/datasheet.py --run $(RUN) --core $(CORE_RUN) --range $(RANGE_RUN) --out doc

# records reads the committed transistor two-tone; records-transistors reruns it, which takes
# about four minutes of processor time for each of its powers (the mirror fingers joined)
records: venv model
	$(PYTHON) scripts/records.py --skip-transistors --run $(RUN) --build build/records --out doc

records-transistors: venv
	$(PYTHON) scripts/records.py --transistors-only --build build/records --out doc

# low-gain P1dB of the transistors over mismatch samples at tt, outside CI. The mirror fingers
# stay apart under mismatch, so a sample takes about 8 processor-minutes and ten take about
# 40 minutes on two processes.
P1DB_SAMPLES ?= 10
P1DB_JOBS ?= 2

p1db-samples: venv gds
	$(PYTHON) scripts/p1db_samples.py --samples $(P1DB_SAMPLES) --jobs $(P1DB_JOBS) \
	  --build build/p1db-samples --out doc/p1db_samples.json

gds:
	$(KLAYOUT) -r scripts/layout_core.py

# the lumped ground returns of vetal_lna, from the bars that make gds records beside the GDS
returns: venv gds
	$(PYTHON) scripts/ground.py --write cells/vetal_lna.spice

layout-plot: gds
	$(KLAYOUT) -rd gds=build/gds/vetal_core.gds -rd png=doc/plots/layout.png -r scripts/plot_layout.py

clean:
	rm -rf build
