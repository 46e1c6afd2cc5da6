# MEESA make targets

CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/meesa.toml
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ := build/rtl/meesa_seq.sp

.PHONY: all seq caps sim tc line mc loop startup noise opamp pnp switch check test unit pending core drc lvs pex model sweep clean

all: seq

# sequencer to hd cells, then to a SPICE subcircuit
seq: $(SEQ)

$(SEQ): rtl/meesa_seq.sv rtl/synth.tcl rtl/json2spice.py
	@mkdir -p build/rtl
	HD_LIB=$(HD_LIB) OUT_DIR=build/rtl TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl
	python3 rtl/json2spice.py build/rtl/meesa_seq.json $(HD_SPICE) $@

# capacitor array, regenerated from its counts
caps:
	python3 spice/meesa_caps.py > spice/meesa_caps.sp

# whole reference from enable at one corner and temperature
sim: seq
	signoff sim $(CONFIG) top --corner $(CORNER) --at temp=$(TEMP)

tc: seq
	signoff sim $(CONFIG) tc --corner tt,ss,ff

line: seq
	signoff sim $(CONFIG) line

mc: seq
	signoff sim $(CONFIG) mc

loop:
	signoff sim $(CONFIG) loop --corner tt,ss,ff

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER)

# sampled-noise estimate for the datasheet
noise:
	signoff sim $(CONFIG) noise --corner tt,ss,ff

# block benches, outside sign-off
opamp pnp switch:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# every configuration in signoff/, whole
check: seq
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; exit $$status

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CI's command: open items first, so they print even when sign-off fails
test: seq unit pending check

core drc lvs pex model sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
