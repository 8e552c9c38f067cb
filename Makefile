# ------------------------------------------------------------------
# Makefile  ILIBS layouts, checks and tests
# ------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
FLOORPLANS := blocks/nvtctrl/nvt_sense.tcl
CONFIGS    := signoff/nvtctrl_sky130.toml

.PHONY: all sizing layout guard-ring characterise test clean

all: sizing layout

# device sizes from the committed tables, with no simulation
sizing:
	ilibs/bin/ilibs size --request blocks/nvtctrl/sizing.tcl

layout:
	$(MAGIC) layout/build.tcl sky130 $(FLOORPLANS) </dev/null

guard-ring: layout
	$(PYTHON_EXE) checks/guard_ring.py build/gds/nvt_sense.gds

# full characterisation of every kit device, outside CI
characterise:
	ilibs/bin/ilibs characterise sky130

test: layout
	PYTHON_EXE=$(PYTHON_EXE) CONFIGS="$(CONFIGS)" bash tests/run.sh

clean:
	rm -rf build
