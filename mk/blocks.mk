# BLOCK BENCHES
# The block benches of benches/blocks at tt, ss and ff, outside CI
BLOCK_BENCHES ?= cmp_tb dly_tb seq_tb
BLOCK_CORNERS ?= tt ss ff

.PHONY: blocks
blocks: netlists
	@status=0; for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do \
		echo "== $$bench $$corner"; bash benches/blocks/run_block.sh $$bench $$corner || status=1; \
	done; done; exit $$status
