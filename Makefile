PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := signoff ngspice iverilog vvp openroad yosys

# the runs that the tables and plots are written from, and the names they are cited by
EXTRACTED ?= build/signoff/tia
EXTRACTED_NAME ?=
SCHEMATIC ?= build/schematic
SCHEMATIC_NAME ?=
SCHEMATIC_OFFSET = $(SCHEMATIC)/offset
COMPARATOR ?= build/comparator
POWER ?= build/crossings/power
POWER_NAME ?=
CROSSINGS_NAME ?= make crossings at commit $(shell git describe --always --dirty)
RUNS = --extracted $(EXTRACTED) --extracted-name "$(EXTRACTED_NAME)" \
	--schematic $(SCHEMATIC) --schematic-name "$(SCHEMATIC_NAME)"
TABLE_RUNS = $(RUNS) --schematic-offset $(SCHEMATIC_OFFSET) \
	--power $(POWER) --power-name "$(POWER_NAME)"

.PHONY: trim setup cosim layout plots logic pytest signoff test crossings schematic comparator tables clean

# whole channel trimming itself, the nominal search alone; the mismatch samples run in make test
trim: setup cosim layout
	signoff sim signoff/tia.toml trim --corner $(CORNER) --samples 0

# apt and pip packages; the EDA tools come with the machine and are only checked
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; done

cosim:
	sh rtl/build_cosim.sh

# the drawn core, rebuilt every time because the script takes under a second
layout:
	$(LAYOUT_PYTHON) layout/tia_core.py build/layout/tia_core.gds

plots: layout
	$(LAYOUT_PYTHON) layout/plot_core.py build/layout/tia_core.gds doc/plots/tia_core.png
	$(PYTHON) -m tia.plots $(RUNS) doc/plots

# the README's results and the datasheet's tables, rewritten between their markers
tables:
	$(PYTHON) -m tia.tables $(TABLE_RUNS)

# the offset row's 30 samples run as well, since the specification takes that row on the schematic
schematic: cosim
	signoff sim signoff/tia.toml trim glitch hold near drift ac loop loop2 noise power startup inl inl2 comp \
		range_change offset_step --schematic --samples 0 -j $(JOBS) --out $(SCHEMATIC)
	signoff sim signoff/tia.toml offset --schematic -j $(JOBS) --out $(SCHEMATIC_OFFSET)

# the comparator's threshold over 90 mismatch samples on the whole channel, a cross-check of the
# comp_short bench that CI runs, kept outside CI for its CPU time
comparator: cosim layout
	signoff sim bench/comparator.toml comp -j $(JOBS) --out $(COMPARATOR)

logic:
	sh tb/run_bench.sh

pytest: cosim
	$(PYTHON) -m pytest -q tests

# every configuration, then every row that signoff wrote, met or not, and the pending list
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; \
	for config in $(CONFIGS); do \
		echo; echo "$$config:"; cat build/signoff/$$(basename $$config .toml)/spec/table.md || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: setup pytest signoff

# the shortest bench of each block at the crossings outside CI, recorded in doc/crossings.rst;
# a missed row is recorded, not stopped on
CROSSINGS := ff_hot_low_supply,ff_cold_high_passives,ss_hot_low_passives,ss_cold_high_supply
crossings: cosim layout
	mkdir -p build/crossings
	-signoff sim bench/crossings.toml trim ac noise power startup comp inl inl2 range_change \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/benches > build/crossings/benches.log 2>&1
	-signoff sim bench/crossings.toml loop loop2 --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/loops > build/crossings/loops.log 2>&1
	-signoff sim bench/crossings.toml offset --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/offset > build/crossings/offset.log 2>&1
	-signoff sim signoff/tia.toml power --corner tt,ss_cold,ff_hot -j $(JOBS) \
		--out build/crossings/power > build/crossings/power.log 2>&1
	$(PYTHON) bench/crossings_report.py --name "$(CROSSINGS_NAME)" build/crossings/benches.log build/crossings/loops.log \
		build/crossings/offset.log build/crossings/power.log > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

clean:
	rm -rf build
