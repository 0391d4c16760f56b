# LONG RUNS
# Two conversions back to back with different inputs, outside CI. The result goes
# into doc/long-runs.md, failures too.
.PHONY: back2back
back2back: netlists cosim gates
	signoff sim signoff/longruns.toml conv_back2back --corner tt --samples 0 > $(BUILD)/back2back.log 2>&1; \
	status=$$?; cat $(BUILD)/back2back.log; exit $$status
