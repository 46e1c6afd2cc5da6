# MEESA make targets

CORNER ?= tt
TEMP ?= 27
LEVEL ?= 0
TRIM ?= 16
QUIET ?= 0
SETTINGS = --at level=$(LEVEL) --at quiet=$(QUIET) --at trim=$(TRIM)
CONFIG := signoff/meesa.toml
CORE_CONFIG := signoff/core.toml
LAYOUT := build/layout/meesa_core.gds
CROSSINGS := signoff/crossings/meesa-crossings.toml
BLOCK_BENCHES := switch opamp loop startup pnp top
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ := build/rtl/meesa_seq.sp

.PHONY: all seq caps core drc lvs pex layout-plot sim tc line mc trim level quiet mode load hold loop startup ramp dip bor pulse supply ripple-sweep ripple-phases trim-sweep droop noise opamp pnp switch flow sequencer crossings check test unit pending model sweep quiet-plot budget plots clean

all: seq

# sequencer to hd cells, then to a SPICE subcircuit
seq: $(SEQ)

$(SEQ): rtl/meesa_seq.sv rtl/synth.tcl rtl/json2spice.py
	@mkdir -p build/rtl
	HD_LIB=$(HD_LIB) OUT_DIR=build/rtl TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl
	python3 rtl/json2spice.py build/rtl/meesa_seq.json $(HD_SPICE) $@

# sequencer's testbench around the model and its reset test, in Icarus
sequencer: seq
	signoff sim $(CONFIG) sequencer --out build/run/sequencer

# capacitor array and source units, regenerated from the counts in spice/meesa_units.py
caps:
	python3 spice/meesa_caps.py > spice/meesa_caps.sp
	python3 spice/meesa_sources.py > spice/meesa_sources.sp

# drawn core, from the script and the unit counts; redrawn every time, because a planted
# fault's patch may touch any of its sources
core:
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/meesa_core.py $(LAYOUT)

drc: core
	signoff run $(CORE_CONFIG) --only drc

lvs: core
	signoff run $(CORE_CONFIG) --only lvs

# whole reference on the extracted core at one corner
pex: core seq
	signoff extract $(CORE_CONFIG) meesa_core
	python3 layout/couplings.py build/extracted/meesa_core.spice
	signoff sim $(CONFIG) top --corner $(CORNER) --out build/run/pex

# layout picture for the datasheet
layout-plot: core
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/core-layout.png

# Every bench below simulates the extracted core, so each needs the drawn core.

# whole reference from enable at one corner, temperature, level and trim code
sim: seq core
	signoff sim $(CONFIG) top --corner $(CORNER) --at temp=$(TEMP) $(SETTINGS)

tc: seq core
	signoff sim $(CONFIG) tc --corner tt,ss,ff $(SETTINGS)

line: seq core
	signoff sim $(CONFIG) line $(SETTINGS)

# mismatch samples at code 16, each then trimmed at 27 C and run at -40 and 85 C
mc: seq core
	signoff sim $(CONFIG) mc

# trim step (codes 15 and 17) and range (codes 0 and 31) at 27 C
trim: seq core
	signoff sim $(CONFIG) trim --corner tt,ss,ff --at temp=27 --at part=1,2

# every trim code at tt, 27 C, for the datasheet's curve
TRIM_RUNS := build/run/trim-sweep

# A group run prints no trim_step or range, which its rows read, so signoff sim exits
# non-zero; the collector then fails on any code that a run did not print.
trim-sweep: seq core
	-signoff sim $(CONFIG) trim --corner tt --at temp=27 --at group=1,2,3,4,5,6,7,8 -j $(JOBS) --out $(TRIM_RUNS)
	python3 benches/trim_sweep.py $(TRIM_RUNS) "make trim-sweep (signoff sim $(CONFIG) trim --corner tt --at temp=27 --at group=1,2,3,4,5,6,7,8)" doc/trim-sweep.csv --view "extracted core"

# LEVEL changed with EN high, from level 0 and from level 1
level: seq core
	signoff sim $(CONFIG) level --corner ss,ff --at level=0,1

# quiet mode from the running reference: a, VREF against Cs's sample after 30 averaging
# updates, and VREF against the direct mode's
quiet: seq core
	signoff sim $(CONFIG) quiet --corner tt,ss,ff --at quiet=1

# QUIET changed with EN high, from the direct mode and from the quiet mode
mode: seq core
	signoff sim $(CONFIG) mode --corner ss,ff --at quiet=0,1

# ADC-like load on VREF: the quiet mode at the stated charge, and the direct mode at that
# charge and a larger one
load: seq core
	signoff sim $(CONFIG) load --corner tt --at quiet=1 --out build/run/load-quiet
	signoff sim $(CONFIG) load --corner tt --at quiet=0 --at load_ff=0.2,6 --out build/run/load-direct

# hold block alone in averaging mode, then with the load at three sizes
hold:
	signoff sim $(CONFIG) hold --corner tt,ss,ff --out build/run/hold
	signoff sim $(CONFIG) hold --corner tt,ss,ff --at load=1 --at load_ff=0,0.2,1 --out build/run/hold-load

loop: core
	signoff sim $(CONFIG) loop --corner tt,ss,ff

startup: core
	signoff sim $(CONFIG) startup --corner $(CORNER)

# supply ramp with EN high: 100 us from zero and from forced flop states, 1 ms, and a
# 600 us stall just above the power-on reset's release
ramp: seq core
	signoff sim $(CONFIG) ramp --corner ss,ff --at forced=0,1 --out build/run/ramp
	signoff sim $(CONFIG) ramp --corner ss,ff --at ramp=1m --out build/run/ramp-1ms
	signoff sim $(CONFIG) ramp --corner ss,ff --at stall=1 --out build/run/ramp-stall

# 20 us supply dips with EN high
dip: seq core
	signoff sim $(CONFIG) dip --corner ss,ff --at depth=1.35,1.0

# brown-out levels on a slow supply ramp, bias block alone
bor:
	signoff sim $(CONFIG) bor --corner tt,ss,ff

# EN low for 2 ns, 20 ns and one period in each phase
pulse: seq core
	signoff sim $(CONFIG) pulse --corner ss --at phase=1,2,3,4,5 --at en_low=2n,20n,10u

supply: seq core
	signoff sim $(CONFIG) supply --corner tt,ss,ff

# held output against ripple frequency at tt, recorded for the datasheet
# The multiples of 16.667 kHz (the 60 us cycle) are synchronous: every update sees
# the same ripple phase, so they read near zero whatever the path.
RIPPLE_HZ := 1000,2000,3000,5000,7000,8333.3333,10000,12500,15000,16666.667,20000,25000,30000,33333.333,40000,50000,60000,66666.667,75000,83333.333,90000,100000
RIPPLE_RUNS := build/run/ripple-sweep
JOBS ?= 2

# There the held output shifts with the ripple's phase, so the synchronous points are
# also run at four phases and compared with a clean supply (ripple_hz=0).
RIPPLE_SYNC_HZ := 16666.667,33333.333,50000,66666.667,83333.333,100000
RIPPLE_DEG := 0,90,180,270
RIPPLE_CLEAN_RUNS := build/run/ripple-clean
RIPPLE_PHASE_RUNS := build/run/ripple-phases

ripple-sweep: seq core ripple-phases
	signoff sim $(CONFIG) supply --corner tt --at ripple_hz=$(RIPPLE_HZ) -j $(JOBS) --out $(RIPPLE_RUNS)
	python3 benches/ripple_sweep.py $(RIPPLE_RUNS) "make ripple-sweep (signoff sim $(CONFIG) supply --corner tt --at ripple_hz=$(RIPPLE_HZ))" doc/ripple-sweep.csv --view "extracted core"

ripple-phases: seq core
	signoff sim $(CONFIG) supply --corner tt --at ripple_hz=0 --out $(RIPPLE_CLEAN_RUNS)
	signoff sim $(CONFIG) supply --corner tt --at ripple_hz=$(RIPPLE_SYNC_HZ) --at ripple_deg=$(RIPPLE_DEG) -j $(JOBS) --out $(RIPPLE_PHASE_RUNS)
	python3 benches/ripple_sweep.py $(RIPPLE_PHASE_RUNS) "make ripple-phases (signoff sim $(CONFIG) supply --corner tt --at ripple_hz=0, then --at ripple_hz=$(RIPPLE_SYNC_HZ) --at ripple_deg=$(RIPPLE_DEG))" doc/ripple-phases.csv --view "extracted core" --clean $(RIPPLE_CLEAN_RUNS)

# stopped-clock droop at ff, 85 C, for the datasheet
droop: seq core
	signoff sim $(CONFIG) droop --corner ff

# sampled-noise estimate for the datasheet
# on the schematic, because its sums name the core's devices one by one
UNIT_COUNTS = $(shell python3 -c 'import sys; sys.path.insert(0, "spice"); import meesa_units as u; print("--at c1_units=%d --at c2_units=%d --at c3_units=%d --at c4_units=%d --at c34_units=%d" % (u.C1 + u.TRIM_CODE_UNTRIMMED, u.C2, u.C3, u.C4, u.C3 + u.C4))')
noise:
	signoff sim $(CONFIG) noise --corner tt,ss,ff --schematic $(UNIT_COUNTS)

# block benches, outside sign-off
opamp pnp switch: core
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --out build/run/flow

# each block's bench at the crossings of the ranges, outside CI: slow and cold,
# fast and hot at the low supply, and passives against transistors
# Every command runs, whatever the one before it returned, because signoff sim holds each
# row at every corner that it runs: the supply current, a row at tt alone, reads over
# 9 uA at ff and 1.62 V and makes the second command exit non-zero.
crossings: seq core
	@status=0; \
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner ss --out build/crossings/ss_cold || status=1; \
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner ff --at vdd=1.62 --out build/crossings/ff_hot_low_supply || status=1; \
	signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ss_passives_low,ff_passives_high --out build/crossings/passives || status=1; \
	exit $$status

# every configuration in signoff/, whole, then each bench's run times
check: seq core
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; \
	python3 benches/run_times.py build/signoff/meesa build/signoff/core || status=1; \
	exit $$status

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CI's command: open items first, so they print even when sign-off fails
test: seq core unit pending check

# model against transistors at one corner, every model row's setting there (level 0 at
# code 16, level 1, codes 0 and 31); the fit's parameters land in rtl/params
MODEL_RUN = build/run/model_$(CORNER)

model: seq core
	MEESA_MODEL_COMMAND="make model CORNER=$(CORNER)" signoff sim $(CONFIG) model --corner $(CORNER) -j $(JOBS) --out $(MODEL_RUN)
	@mkdir -p rtl/params/$(CORNER)
	cp $(MODEL_RUN)/spec/model/$(CORNER)/meesa_model_params.svh rtl/params/$(CORNER)/

# CI does not plot, so the pictures take their Python from PLOT_PYTHON.
PLOT_PYTHON ?= python3

# error budget at 27 C from the committed parameters of CORNER
budget:
	python3 benches/model/budget.py rtl/params/$(CORNER)/meesa_model_params.svh

# datasheet plots from the folders of the last whole sign-off run (make test)
plots:
	$(PLOT_PYTHON) doc/plots/plots.py build/signoff/meesa/spec doc/ripple-sweep.csv doc/trim-sweep.csv doc/plots

# long sweeps on the model alone, with the committed parameters of CORNER
SWEEP_CSV := doc/model-sweep.csv

sweep:
	python3 benches/model/sweep.py rtl/params/$(CORNER) $(SWEEP_CSV) "make sweep CORNER=$(CORNER) (benches/model/sweep.py rtl/params/$(CORNER))"
	$(PLOT_PYTHON) benches/model/plot_sweep.py $(SWEEP_CSV) doc/model-sweep.png

# VREF over the 40 updates after READY in both modes, on the model at tt's parameters, with
# the sampled-noise estimate at tt (make noise, schematic) drawn once an update
QUIET_CSV := doc/model-quiet.csv
SAMPLED_NOISE_MV := 0.82

quiet-plot:
	python3 benches/model/quiet.py rtl/params/tt $(SAMPLED_NOISE_MV) $(QUIET_CSV) "make quiet-plot (benches/model/quiet.py rtl/params/tt $(SAMPLED_NOISE_MV))"
	$(PLOT_PYTHON) benches/model/plot_quiet.py $(QUIET_CSV) doc/model-quiet.png

clean:
	rm -rf build
