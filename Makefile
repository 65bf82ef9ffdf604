PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all test pytest signoff layout lef function budget blocks crossings pending model datasheet characterise clean

all: test

# the main job: the whole circuit at typical, on the drawn cells
function: layout
	signoff sim signoff/neesa.toml function --corner $(CORNER)

budget:
	$(PYTHON) budget/budget.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout lef
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "== signoff run $$config took $$(($$(date +%s) - start)) s"; \
	done

# drawn cells, one klayout.db script a cell
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(filter-out layout/devices.py layout/balance.py,$(wildcard layout/*.py)))

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# the macro places the leaves' own GDS
build/gds/neesa.gds: $(filter-out build/gds/neesa.gds,$(LAYOUT_CELLS:%=build/gds/%.gds))

# the macro's abstract, through Magic
lef: build/lef/neesa.lef

build/lef/neesa.lef: build/gds/neesa.gds layout/lef.tcl
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef/magic.log 2>&1
	test -s $@

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold,slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives

crossings: layout
	signoff sim crossings/crossings.toml ota cmfb sampler_cap clkgen function --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim crossings/crossings.toml ota_headroom --schematic --corner slow_cold,fast_hot --out build/crossings/headroom
	signoff sim crossings/crossings.toml ota_fold --corner slow_cold,fast_hot --at vcm=0.87,0.9,0.93 --out build/crossings/fold

pending:
	@cat signoff/pending

# the real-number model and its own testbench, for a system simulation
model: build/model/tb_neesa.vvp

build/model/tb_neesa.vvp: model/neesa.sv model/tb_neesa.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ model/tb_neesa.sv model/neesa.sv

# records too long for CI, on the extracted core; a failed run is recorded, not fatal
CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot
JOBS ?= 8

characterise: layout
	mkdir -p build/characterise
	-signoff sim signoff/neesa.toml sfdr --corner $(CORNERS) -j $(JOBS) --out build/characterise/sfdr > build/characterise/sfdr.log 2>&1
	-signoff sim characterise/characterise.toml model_sweep --corner $(CORNERS) -j $(JOBS) --out build/characterise/model > build/characterise/model.log 2>&1
	-signoff sim signoff/neesa.toml offset --corner typical --samples 300 -j $(JOBS) --out build/characterise/offset > build/characterise/offset.log 2>&1
	$(PYTHON) characterise/record.py build/characterise doc/characterisation.rst

# tables and plots from a sign-off run; the run's own GDS is read, so layout is not rebuilt here
RUN ?= build/signoff/neesa

datasheet:
	$(PYTHON) doc/datasheet.py --run $(RUN)

# block benches, plain ngspice at 27 C and the typical models
blocks:
	mkdir -p build/blocks
	cd benches/blocks && for deck in *.sp; do \
		ngspice -b $$deck > ../../build/blocks/$${deck%.sp}.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ *= ' ../../build/blocks/$${deck%.sp}.log; \
	done

clean:
	rm -rf build
