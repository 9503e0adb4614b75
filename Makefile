SIGNOFF ?= signoff
CONFIG := signoff/jewsa.toml
CORNER ?= tt

.PHONY: build macro test signoff clean macro-mc

build: build/jw_seq.vvp

build/jw_seq.vvp: rtl/jw_seq.sv benches/cosim/jw_seq_vec.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

macro: build
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

test:
	python3 -m pytest -q

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

BLOCKS := th_block th_ped sf_block cmp_block bias_block clkgen_block clkgen_pd clkgen_ring

.PHONY: blocks
blocks:
	for bench in $(BLOCKS); do $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) --out build/blocks/$$bench || exit 1; done

MC_COMMAND := $(SIGNOFF) sim benches/mc/macro_mc.toml macro wake --corner tt,ss_cold --samples 8 --out build/mc

# a sample that misses is recorded too, so the sign-off's verdict does not stop the record
macro-mc: build
	-$(MC_COMMAND)
	python3 benches/mc/record.py build/mc --command "$(MC_COMMAND)" > runs/macro_mismatch.rst

WALK_COMMAND := $(SIGNOFF) sim benches/blocks/offset_walk.toml cmp_offset_walk --corner tt --samples 30 -j 3 --out build/offset_walk

# a sample whose search fails is recorded too
.PHONY: offset-walk
offset-walk:
	-$(WALK_COMMAND)
	python3 benches/blocks/offset_walk_record.py build/offset_walk --command "$(WALK_COMMAND)" > runs/offset_walk.rst
