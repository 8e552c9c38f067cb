# ------------------------------------------------------------------
# Makefile  ILIBS layouts, checks and tests
# ------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
FLOORPLANS := blocks/nvtctrl/nvt_sense.tcl blocks/nvtctrl/nvt_cm.tcl blocks/nvtctrl/nvt_vref.tcl
CONFIGS    := signoff/nvtctrl_sky130.toml

STUDY_CORNERS := tt ss ff sf fs
SENSE_BODY    := $(foreach c,$(STUDY_CORNERS),build/study/sense_body_$(c)/sense_body.log)

.PHONY: all sizing layout guard-ring characterise sense-body-sg13g2 window vref loop devices test clean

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
	ilibs/bin/ilibs characterise sg13g2
	ilibs/bin/ilibs characterise sky130

# the SG13G2 sense device against current, temperature and forward body
# bias, one ngspice run per corner, and its reduction
sense-body-sg13g2: $(SENSE_BODY)
	tclsh blocks/nvtctrl_sg13g2/sense_body.tcl $(foreach c,$(STUDY_CORNERS),$(c) build/study/sense_body_$(c)/sense_body.log)

build/study/sense_body_%/sense_body.log: blocks/nvtctrl_sg13g2/benches/sense_body_%.sp blocks/nvtctrl_sg13g2/benches/sense_body.cir
	rm -rf $(@D) && mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$< > sense_body.log 2>&1

# VTREF window of the sense cell at the 11 corners, at the VTREF that the
# divider gives at tt_room, and one of its points simulated again at a
# fixed BN
WINDOW := build/study/window
window: layout
	rm -rf $(WINDOW) && mkdir -p $(WINDOW)
	signoff sim signoff/nvtctrl_sky130.toml balance --corner tt_room --out $(WINDOW)/balance > $(WINDOW)/balance.txt
	signoff sim signoff/nvtctrl_sky130.toml window --out $(WINDOW)/sweep > $(WINDOW)/sweep.txt
	vtref=$$(sed -n 's/^vtref_mv = //p' $(WINDOW)/balance/spec/balance/tt_room/run.log) && \
	tclsh blocks/nvtctrl/window.tcl --vtref "$$vtref" --pending signoff/pending --dir $(WINDOW)/sweep && \
	bn=$$(tclsh blocks/nvtctrl/window.tcl --vtref "$$vtref" --point fs_cold simulated --dir $(WINDOW)/sweep) && \
	signoff sim signoff/nvtctrl_sky130.toml window_point --corner fs_cold --at bn_point=$$bn \
	    --out $(WINDOW)/point > $(WINDOW)/point.txt && \
	tclsh blocks/nvtctrl/window.tcl --vtref "$$vtref" --check $(WINDOW)/point

# VTREF divider at the 11 corners at 1.2 V and 1.08 V, and the spread of
# its ratio
VREF := build/study/vref
vref: layout
	rm -rf $(VREF) && mkdir -p $(VREF)
	signoff sim signoff/nvtctrl_sky130.toml vref --out $(VREF)/1v20
	signoff sim signoff/nvtctrl_sky130.toml vref --at vdd=1.08 --out $(VREF)/1v08
	tclsh blocks/nvtctrl/corners.tcl vref.ratio --out $(VREF)/1v20
	tclsh blocks/nvtctrl/corners.tcl vref.ratio --out $(VREF)/1v08

# body loop of the nvtctrl schematic at the 11 corners, with the probe and
# with the inductor break, and the offset's 60 samples at tt_room
LOOP := build/sim/loop
LOOP_FIGURES := pm_deg ugf_hz loop_gain_db idd_ua vos_mv bn_v tail_mv body_na
loop:
	rm -rf $(LOOP) && mkdir -p $(LOOP)
	signoff sim signoff/nvtctrl_sky130.toml loop --schematic --samples 0 --out $(LOOP)/probe > $(LOOP)/probe.txt
	signoff sim signoff/nvtctrl_sky130.toml loop_break --schematic --samples 0 --out $(LOOP)/break > $(LOOP)/break.txt
	signoff sim signoff/nvtctrl_sky130.toml loop --schematic --corner tt_room --samples 60 --out $(LOOP)/offset > $(LOOP)/offset.txt
	for figure in $(LOOP_FIGURES); do tclsh blocks/nvtctrl/corners.tcl loop.$$figure --out $(LOOP)/probe || exit 1; done
	for figure in pm_deg ugf_hz loop_gain_db; do tclsh blocks/nvtctrl/corners.tcl loop_break.$$figure --out $(LOOP)/break || exit 1; done
	grep -h 'mismatch' $(LOOP)/offset.txt

# every sizing row against the nvtctrl schematic's operating point at
# tt_room. The table is printed even when a row misses. signoff refuses
# an --out folder that holds files of others, so the old run is removed
# first.
DEVICES := build/sim/devices
devices:
	rm -rf $(DEVICES)
	signoff sim signoff/nvtctrl_sky130.toml devices --corner tt_room --schematic --samples 0 --out $(DEVICES)
	tclsh blocks/nvtctrl/devices.tcl $(DEVICES)/spec/devices/tt_room/run.log > $(DEVICES)/table.md; \
	status=$$?; cat $(DEVICES)/table.md; exit $$status

test: layout
	PYTHON_EXE=$(PYTHON_EXE) CONFIGS="$(CONFIGS)" bash tests/run.sh

clean:
	rm -rf build
