PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all test pytest signoff function budget blocks pending clean

all: test

# the main job: the whole circuit at typical
function:
	signoff sim signoff/neesa.toml function --corner $(CORNER)

budget:
	$(PYTHON) budget/budget.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

# block benches, plain ngspice at 27 C and the typical models
blocks:
	mkdir -p build/blocks
	cd benches/blocks && for deck in *.sp; do \
		ngspice -b $$deck > ../../build/blocks/$${deck%.sp}.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ *= ' ../../build/blocks/$${deck%.sp}.log; \
	done

clean:
	rm -rf build
