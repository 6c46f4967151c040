# hursd2 make targets; signoff, ngspice and python3 with numpy and pytest must be on PATH

CONFIG  := signoff/hursd2.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?=
VDD     ?=
T       ?=
JOBS    ?= $(shell nproc)

corner_flags = $(if $(CORNER),--corner $(CORNER)) $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: typ corners test unit signoff clock clean

typ:
	signoff sim $(CONFIG) mod --corner tt -j $(JOBS) --out build/typ
	@cat build/typ/spec/table.md

corners:
	signoff sim $(CONFIG) mod $(if $(strip $(corner_flags)),$(corner_flags),--corner ss,ff,tt) -j $(JOBS) --out build/corners
	signoff sim $(CONFIG) offset1 --corner tt --samples 50 -j $(JOBS) --out build/corners-offset
	signoff sim $(CONFIG) mod --corner tt --at vin_fs=0 --samples 8 -j $(JOBS) --out build/corners-mismatch
	@cat build/corners/spec/table.md build/corners-offset/spec/table.md
	python3 scripts/mismatch_spread.py input_estimate build/corners-mismatch/spec/mod/tt_vin_fs_0.0_sample_*/post.log \
		--count 8 --scale 800 --unit mV

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

clock: tests/cases/clk_5m12_20ps.inc

tests/cases/clk_5m12_20ps.inc: scripts/clockgen.py
	python3 scripts/clockgen.py > $@

clean:
	rm -rf build
