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

# The stand-in clock of cmp_offset, cmp_memory and th_hd3 against the whole clock generator (review
# R21): the benches and their whole-generator copies at tt, ss_cold and ff_hot with nominal devices,
# and clkgen's channel-0 timing, recorded in runs/standin_clock.rst. The copies of cmp_memory and
# th_hd3 are written again from the benches first, so a change to either bench reaches its copy.
STANDIN_CORNERS := tt,ss_cold,ff_hot
STANDIN_OUT := build/standin
STANDIN_COMMAND := $(SIGNOFF) sim $(CONFIG) clkgen cmp_offset cmp_memory th_hd3 --corner $(STANDIN_CORNERS) --samples 0 --out $(STANDIN_OUT)/standin
FULL_COMMAND := $(SIGNOFF) sim benches/blocks/blocks.toml cmp_offset_full cmp_memory_full th_hd3_full --corner $(STANDIN_CORNERS) --samples 0 --out $(STANDIN_OUT)/full

.PHONY: standin-check
# the two run side by side; a row that misses is recorded too, so the sign-off's verdict does not
# stop the record
standin-check: build
	python3 benches/blocks/full_copy.py benches/cmp_memory.sp benches/blocks/cmp_memory_full.sp
	python3 benches/blocks/full_copy.py benches/th_hd3.sp benches/blocks/th_hd3_full.sp
	-$(STANDIN_COMMAND) & $(FULL_COMMAND); wait
	python3 benches/blocks/standin_record.py $(STANDIN_OUT) --command "$(STANDIN_COMMAND)" --command "$(FULL_COMMAND)" > runs/standin_clock.rst
