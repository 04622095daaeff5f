# Mismatch population at ss, outside CI (design review R25): thd and trim on 96 samples drawn with
# another seed than the CI's.  Each bench's lines and signoff's table of every sample are kept in
# build/population/.  About 3 core-hours; POP_JOBS simulations at a time.
#   make population
POP_SEED    ?= 96
POP_SAMPLES ?= 96
POP_JOBS    ?= 8
POP_DIR     := build/population

.PHONY: population
population: build
	@mkdir -p $(POP_DIR)
	@set -o pipefail; for bench in thd trim; do \
	  echo "== population: $$bench at ss, $(POP_SAMPLES) samples, seed $(POP_SEED)"; \
	  signoff sim signoff/buffer.toml $$bench --corner ss --samples $(POP_SAMPLES) --seed $(POP_SEED) \
	    -j $(POP_JOBS) --out $(POP_DIR)/$$bench | tee $(POP_DIR)/$$bench.txt || exit 1; \
	done
	@grep -h '^row ' $(POP_DIR)/thd.txt $(POP_DIR)/trim.txt
