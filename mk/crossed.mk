# CROSSED CORNERS
# Each block's shortest bench at the crossings that the specification's ranges
# allow beyond the three locked corners: slow and hot, fast and cold, fast and
# hot at low supply, typical devices with slow and fast passives. Outside CI;
# the results are recorded in doc/crossed-corners.md.
CROSSED_CORNERS := ss_hot,ff_cold,ff_low,tt_wcs,tt_bcs
CROSSED_BENCHES := int1_block switches bias_start wake conv_start
CROSSED_JOBS ?= 4

.PHONY: crossed
crossed: netlists cosim gates
	signoff sim signoff/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j $(CROSSED_JOBS) --out $(BUILD)/crossed > $(BUILD)/crossed.log 2>&1; \
	status=$$?; cat $(BUILD)/crossed.log; exit $$status
