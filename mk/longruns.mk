# LONG RUNS
# Outside CI. Results go into doc/long-runs.md and the README, failures too.
CORNER ?= tt
XIN ?= 0.8

.PHONY: conversion back2back cost

# One 128-cycle conversion to its end, with no CI time limit
conversion: netlists cosim gates
	signoff sim signoff/longruns.toml conv_full --corner $(CORNER) --samples 0 --at xin=$(XIN)

# Two conversions back to back with different inputs
back2back: netlists cosim gates
	signoff sim signoff/longruns.toml conv_back2back --corner tt --samples 0 > $(BUILD)/back2back.log 2>&1; \
	status=$$?; cat $(BUILD)/back2back.log; exit $$status

# PSP devices and Newton iterations per cycle over the first 6 us of a conversion
cost: netlists cosim gates
	signoff sim signoff/longruns.toml conv_cost --corner $(CORNER) --samples 0
