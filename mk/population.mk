# Mismatch population at ss, outside CI (design review R25): thd and trim on 96 samples drawn with
# another seed than the CI's.  Each bench's lines and signoff's table of every sample are kept in
# build/population/.  A missed row is a figure to record, not a stop; a row that could not be
# measured fails.  About 2.3 core-hours; POP_JOBS simulations at a time.
#   make population
POP_SEED    ?= 96
POP_SAMPLES ?= 96
POP_JOBS    ?= 8
POP_DIR     := build/population

.PHONY: population
population: build
	@mkdir -p $(POP_DIR)
	@for bench in thd trim; do \
	  echo "== population: $$bench at ss, $(POP_SAMPLES) samples, seed $(POP_SEED)"; \
	  signoff sim signoff/buffer.toml $$bench --corner ss --samples $(POP_SAMPLES) --seed $(POP_SEED) \
	    -j $(POP_JOBS) --out $(POP_DIR)/$$bench > $(POP_DIR)/$$bench.txt 2>&1; \
	  echo "population: signoff sim $$bench exited $$?"; \
	  grep -q '^row ' $(POP_DIR)/$$bench.txt || { cat $(POP_DIR)/$$bench.txt; echo "population: $$bench printed no row"; exit 1; }; \
	  ! grep -q '^row .*not measured' $(POP_DIR)/$$bench.txt || { grep '^row ' $(POP_DIR)/$$bench.txt; echo "population: a $$bench row was not measured"; exit 1; }; \
	done
	@grep -h '^row ' $(POP_DIR)/thd.txt $(POP_DIR)/trim.txt
