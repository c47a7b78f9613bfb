PYTHON ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: trim cosim logic pytest signoff test crossings clean

# whole channel trimming itself
trim: cosim
	signoff sim signoff/tia.toml trim --corner $(CORNER)

cosim:
	sh flow/build_cosim.sh

logic:
	sh tb/run_bench.sh

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
