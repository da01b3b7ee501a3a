# ODLAY: build the library's views and sign them off
ODLAY   := target/release/odlay
CONFIG  := signoff/odlay.toml
PYTHON  ?= python3
VALUES  := build/signoff/odlay/spec/values.csv
BLOCK   := build/block
OPENROAD := openroad -no_init -no_splash -threads 2 -exit

JOBS    ?= $(shell nproc)

.PHONY: all odlay cells lef kit-cdl kit-lvs extract lib lib-copy spot power datasheet block access signoff test sense hand check study-rppd study-leakage study-mismatch clean

all: cells extract lib

odlay:
	cargo build --release --locked

cells: odlay
	$(ODLAY) build
	$(ODLAY) kit-cdl

# after a change to a cell: commit the views that signoff's rebuilt check compares
lef: cells
	cp build/lef/*.lef lef/

# after a change to a cell or its schematic: commit the kit-form schematics, which rebuilt compares too
kit-cdl: cells
	cp build/cdl/*.kit.cdl cells/

# the kit's own LVS deck on each cell alone and on the routed block, a study of the views beside signoff
kit-lvs: block
	$(PYTHON) tests/kitlvs/block_cdl.py block/central.v cells build/kitlvs/central.kit.cdl
	$(PYTHON) tests/kitlvs/kit_lvs.py

extract: cells
	signoff extract $(CONFIG)

# Liberty at tt and ss and the Verilog models, one ngspice run a worker
lib: extract
	$(ODLAY) characterise --jobs $(JOBS)

# after a change to a cell: commit the Liberty and the Verilog models that signoff reads
lib-copy: lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

# one grid point a table of the committed Liberty, measured again by a deck of its own
spot: extract
	$(PYTHON) tests/spot/liberty_spot.py --jobs $(JOBS)

# OpenSTA's power report of the block's netlist with each committed Liberty file
power:
	$(PYTHON) block/power.py lib/odlay_tt_1p20V_25C.lib lib/odlay_ss_1p08V_125C.lib

# the datasheet from the last sign-off run and the committed Liberty
datasheet:
	$(PYTHON) benches/datasheet.py $(VALUES)

# the routed block of the row cells, one OpenROAD stage a database, then its GDS; it fails on
# any routing violation or pin without access
block: cells
	@$(MAKE) --no-print-directory $(BLOCK)/central.gds
	@$(PYTHON) block/route_check.py $(BLOCK)/3_route.log

# each row cell alone in a small block, routed as the block is
ACCESS_CELLS := BIASREF DLY1 CM42_COUT CM2CMOS
access: cells
	@mkdir -p build/access
	@for cell in $(ACCESS_CELLS); do \
	  CELL=$$cell $(OPENROAD) block/access.tcl > build/access/$$cell.log 2>&1 || { tail -20 build/access/$$cell.log; exit 1; }; \
	done
	@$(PYTHON) block/route_check.py $(foreach cell,$(ACCESS_CELLS),build/access/$(cell).log)

block/central.v: block/central.py
	$(PYTHON) block/central.py > $@

$(BLOCK)/1_floorplan.odb: block/floorplan.tcl block/central.v $(wildcard lef/*.lef)
$(BLOCK)/2_place.odb: block/place.tcl $(BLOCK)/1_floorplan.odb
$(BLOCK)/3_route.odb: block/route.tcl $(BLOCK)/2_place.odb

$(BLOCK)/%.odb:
	@mkdir -p $(BLOCK)
	@start=$$(date +%s.%N); \
	$(OPENROAD) $< > $(BLOCK)/$*.log 2>&1 || { tail -20 $(BLOCK)/$*.log; exit 1; }; \
	echo "$*: $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }") s"

$(BLOCK)/central.gds: block/gds.py $(BLOCK)/3_route.odb $(wildcard build/gds/*.gds)
	@start=$$(date +%s.%N); \
	klayout -b -r block/gds.py > $(BLOCK)/gds.log 2>&1 || { tail -20 $(BLOCK)/gds.log; exit 1; }; \
	echo "gds: $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }") s"

signoff: block
	signoff run $(CONFIG)

test:
	cargo test --release --locked
	$(PYTHON) tests/hand/run_tests.py
	$(PYTHON) -m unittest discover -s tests/spot -p "test_*.py"
	$(PYTHON) -m unittest discover -s tests/datasheet -p "test_*.py"
	$(PYTHON) -m unittest discover -s tests/block -p "test_*.py"
	$(PYTHON) -m unittest discover -s tests/kitlvs -p "test_*.py"
	$(PYTHON) -m unittest discover -s tests/legs -p "test_*.py"

# each cell's CDL at tt over every input code against its function
sense: odlay
	$(ODLAY) sense

# bench figures of the last sign-off run against hand calculations and second simulations
hand:
	for check in swing delay toggle tail bias_line unit margin cout_delay offset cm2cmos bias_pin; do $(PYTHON) tests/hand/$$check.py $(VALUES) || exit 1; done

check:
	@for stage in test sense cells extract lib spot power access block signoff hand; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

study-rppd:
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/study_rppd_split.sp build/study/
	cd build/study && PDK=ihp-sg13g2 ngspice -b study_rppd_split.sp | grep sigma_pct

study-leakage:
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/study_well_leakage.sp build/study/
	cd build/study && PDK=ihp-sg13g2 ngspice -b study_well_leakage.sp | grep _na

study-mismatch:
	$(PYTHON) benches/study_cout_mismatch.py 200

clean:
	rm -rf build
