# ODLAY: build the library's views and sign them off
ODLAY   := target/release/odlay
CONFIG  := signoff/odlay.toml
PYTHON  ?= python3
VALUES  := build/signoff/odlay/spec/values.csv

.PHONY: all odlay cells lef extract lib block signoff test sense hand check study-rppd study-leakage study-mismatch clean

all: cells extract

odlay:
	cargo build --release --locked

cells: odlay
	$(ODLAY) build

# after a change to a cell: commit the views that signoff's rebuilt check compares
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

lib: extract
	@echo "make lib: odlay characterise is not built yet, see signoff/pending"; exit 1

block:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

signoff: cells
	signoff run $(CONFIG)

test:
	cargo test --release --locked
	$(PYTHON) tests/hand/run_tests.py

# each cell's CDL at tt over every input code against its function
sense: odlay
	$(ODLAY) sense

# bench figures of the last sign-off run against hand calculations and second simulations
hand:
	for check in swing delay toggle tail bias_line unit margin cout_delay offset; do $(PYTHON) tests/hand/$$check.py $(VALUES) || exit 1; done

check:
	@for stage in test sense cells extract signoff hand; do \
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
