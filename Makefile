# hursd2 make targets; signoff, ngspice, magic and netgen must be on PATH, and the Python environment is built here

CONFIG  := signoff/hursd2.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?=
VDD     ?=
T       ?=
JOBS    ?= $(shell nproc)

# Python environment of the measurement scripts and their tests
# The system interpreter is named, because a user's own python3 (pyenv, conda) may lack venv.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := build/venv
PYTHON_READY  := $(VENV)/ready
export PATH   := $(CURDIR)/$(VENV)/bin:$(PATH)

corner_flags = $(if $(CORNER),--corner $(CORNER)) $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: typ corners crossings core gds decim flow test unit signoff datasheet python clock clean model model-bench model-fresh technique sine picture

typ: gds model-bench
	signoff sim $(CONFIG) mod --corner tt -j $(JOBS) --out build/typ
	@cat build/typ/spec/table.md

corners: gds model-bench
	signoff sim $(CONFIG) mod $(if $(strip $(corner_flags)),$(corner_flags),--corner ss,ff,tt) -j $(JOBS) --out build/corners
	signoff sim $(CONFIG) offset1 --corner tt --samples 50 -j $(JOBS) --out build/corners-offset
	signoff sim $(CONFIG) mod --corner tt --at vin_fs=0 --samples 8 -j $(JOBS) --out build/corners-mismatch
	@cat build/corners/spec/table.md build/corners-offset/spec/table.md
	python3 scripts/mismatch_spread.py input_estimate build/corners-mismatch/spec/mod/tt_vin_fs_0.0_sample_*/command.log \
		--count 8 --scale 800 --unit mV

# Each block's short bench, and mod at +-0.5 of full scale, at the four crossings of the ranges
# Every bench runs even when one misses a row, and the target fails at the end if any did.
CROSSINGS       := ff_hot_lowvdd,ss_hot,ss_cold_fastrc,ff_cold_slowrc
CROSSING_BENCHES := bias_start pm1 pm2 dacdrv comp noise1

crossings: gds model-bench
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/$$bench \
	    > build/crossings-$$bench.log 2>&1 || status=1; \
	done; \
	signoff sim benches/crossings.toml mod --corner $(CROSSINGS) --at vin_fs=-0.5,0.5 -j $(JOBS) --out build/crossings/mod \
	  > build/crossings-mod.log 2>&1 || status=1; \
	for bench in $(CROSSING_BENCHES) mod; do echo "## $$bench"; cat build/crossings-$$bench.log build/crossings/$$bench/spec/table.md; done; \
	exit $$status

# LVS refuses ideal elements, so the levels above the leaf cells are compared without their wiring capacitors.
LVS_COPIES := build/lvs/mod2.spice build/lvs/integ1.spice build/lvs/integ2.spice

gds: $(PYTHON_READY) $(LVS_COPIES)
	python3 layout/core.py

build/lvs/%.spice: analog/%.spice
	@mkdir -p build/lvs
	sed '/^cw_/d' $< > $@

# doc/cells_layout.png, the drawn cells side by side
picture: gds
	python3 layout/plot.py

core: gds model-bench
	signoff run signoff/core.toml -j $(JOBS)
	signoff run signoff/top.toml -j $(JOBS)
	signoff sim $(CONFIG) pm1 --corner tt,ss,ff -j $(JOBS) --out build/core-pm1
	signoff sim $(CONFIG) pm2 --corner tt,ss,ff -j $(JOBS) --out build/core-pm2
	signoff sim $(CONFIG) mod --corner tt --at vin_fs=0.5 -j $(JOBS) --out build/core-mod
	@cat build/core-pm1/spec/table.md build/core-pm2/spec/table.md build/core-mod/spec/table.md

# Decimator: self-checking bench around the model, Icarus reset test, and the OpenROAD flow under flow/
# Every bench runs even when one misses a row, and the target fails at the end if any did.
DECIM_BENCHES := decim decim_reset decim_flow

decim:
	@status=0; \
	for bench in $(DECIM_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --out build/decim-sim/$$bench || status=1; \
	done; \
	for bench in $(DECIM_BENCHES); do echo "## $$bench"; cat build/decim-sim/$$bench/spec/table.md; done; \
	exit $$status

# Real-number model: the technique check first, then the model bench at one corner and its plots
# Verilator's C++ is built at -O2 in its own folder, without -march=native, and its default warnings
# are fatal. -Mdir makes only the last folder of its path, so make creates the ones above it.
VERILATOR := verilator --binary --timing -MAKEFLAGS "OPT_FAST=-O2"
MODEL_BUILD ?= build/model
MODEL_CORNER = $(if $(CORNER),$(CORNER),tt)

$(MODEL_BUILD)/bench/mod2_bench: model/mod2_model.sv model/mod2_bench.sv
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --top mod2_bench -Mdir $(MODEL_BUILD)/bench -o mod2_bench model/mod2_model.sv model/mod2_bench.sv > $(MODEL_BUILD)/bench-build.log 2>&1 || { tail -20 $(MODEL_BUILD)/bench-build.log; exit 1; }

$(MODEL_BUILD)/technique/technique: model/mod2_model.sv model/technique_tb.sv
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --top technique_tb -Mdir $(MODEL_BUILD)/technique -o technique model/mod2_model.sv model/technique_tb.sv > $(MODEL_BUILD)/technique-build.log 2>&1 || { tail -20 $(MODEL_BUILD)/technique-build.log; exit 1; }

model-bench: $(MODEL_BUILD)/bench/mod2_bench

technique: $(MODEL_BUILD)/technique/technique
	$(MODEL_BUILD)/technique/technique +model_params=model/ideal.params | tee $(MODEL_BUILD)/technique.log | grep -v '^-'
	@grep -q '^technique_failures = 0$$' $(MODEL_BUILD)/technique.log

# The model bench built into an empty folder, as on a fresh clone, where nothing else made its parents
model-fresh:
	rm -rf build/fresh
	$(MAKE) --no-print-directory model-bench MODEL_BUILD=build/fresh/model

model: technique model-bench gds
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) -j $(JOBS) --out build/model-run
	python3 scripts/model_plots.py build/model-run/spec/model/$(MODEL_CORNER) build/model
	@cat build/model-run/spec/table.md

# The transistor modulator with a -6 dBFS sine over 8192 clocks at tt, beside the model's record of the same
# length with its noise off. The transistor run takes over an hour of CPU.
sine: model-bench gds build/sine/clk_8300.inc
	/usr/bin/time -f '%U s user, %S s system' -o build/sine/cpu.txt \
	  signoff sim benches/sine.toml sine --corner tt --out build/sine/run
	signoff sim $(CONFIG) model --corner tt --out build/sine/model
	python3 scripts/sine_compare.py build/sine/run/spec/sine/tt build/sine/model/spec/model/tt build/sine/cpu.txt

build/sine/clk_8300.inc: scripts/clockgen.py
	@mkdir -p build/sine
	python3 scripts/clockgen.py --periods 8300 > $@

# Decimator through the stock OpenROAD flow into build/flow, with slack, violations and area
flow:
	python3 flow/run.py

test: unit model-fresh technique signoff

unit: $(PYTHON_READY)
	python3 -m pytest -q tests

# The run record names the commit, date and command that every figure in the datasheet comes from.
signoff: gds model-bench
	@set -e; mkdir -p build/signoff; commit=$$(git describe --always --dirty); \
	printf 'commit %s\ndate %s\ncommand %s\n' "$$commit" "$$(date -u '+%Y-%m-%d %H:%M UTC')" \
	  "for config in $(CONFIGS); do signoff run \$$config -j $(JOBS); done" > build/signoff/run.txt
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

# doc/datasheet.md and its plots, from the last make signoff
datasheet: $(PYTHON_READY)
	python3 scripts/datasheet.py

python: $(PYTHON_READY)

# python3-venv is installed with apt where the system interpreter can't make a venv (a fresh Debian)
$(PYTHON_READY): requirements.txt
	@$(SYSTEM_PYTHON) -c 'import ensurepip' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3 python3-venv >/dev/null; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

clock: tests/cases/clk_5m12_20ps.inc

tests/cases/clk_5m12_20ps.inc: scripts/clockgen.py
	python3 scripts/clockgen.py > $@

clean:
	rm -rf build
