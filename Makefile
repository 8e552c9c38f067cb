# ------------------------------------------------------------------
# Makefile  ILIBS layouts, checks and tests
# ------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
FLOORPLANS := blocks/nvtctrl/nvt_sense.tcl blocks/nvtctrl/nvt_cm.tcl blocks/nvtctrl/nvt_vref.tcl \
              blocks/nvtctrl/nvt_ptat.tcl blocks/nvtctrl/nvt_amp.tcl
CONFIGS    := signoff/nvtctrl_sky130.toml

# layout build root, with Magic's log and one line per built cell
LAYOUT_ROOT  := build
LAYOUT_LOG   := $(LAYOUT_ROOT)/layout/magic.log
LAYOUT_CELLS := $(LAYOUT_ROOT)/layout/cells.txt
CELL_LINE    := ^layout: [A-Za-z0-9_]+ +[0-9]+\.[0-9]{2} x +[0-9]+\.[0-9]{2} um +[0-9]+ um\^2  [^ ]+\.gds$$

STUDY_CORNERS := tt ss ff sf fs
SENSE_BODY    := $(foreach c,$(STUDY_CORNERS),build/study/sense_body_$(c)/sense_body.log)

.PHONY: all sizing layout guard-ring characterise sense-body-sg13g2 window vref loop startup startup-study spread devices ptat amp declared supply-study test clean

all: sizing layout

# device sizes from the committed tables, with no simulation
sizing:
	ilibs/bin/ilibs size --request blocks/nvtctrl/sizing.tcl

# Magic's console goes to the log. Every floorplan must report its cell,
# because Magic can stop early and still exit 0. The counts are compared
# as strings, so that an empty count fails too.
layout:
	@mkdir -p $(dir $(LAYOUT_LOG))
	@rm -f $(LAYOUT_CELLS)
	@$(MAGIC) layout/build.tcl --out $(LAYOUT_ROOT) sky130 $(FLOORPLANS) </dev/null >$(LAYOUT_LOG) 2>&1; \
	status=$$?; \
	lines=$$(grep -c '' $(LAYOUT_CELLS) 2>/dev/null); \
	cells=$$(grep -cE '$(CELL_LINE)' $(LAYOUT_CELLS) 2>/dev/null); \
	if [ "$$status" != 0 ] || [ "$$lines" != $(words $(FLOORPLANS)) ] || [ "$$cells" != $(words $(FLOORPLANS)) ]; then \
	    echo "layout: FAIL (magic exit $$status, $${cells:-0} of $(words $(FLOORPLANS)) cells), last 30 lines of $(LAYOUT_LOG):"; \
	    tail -n 30 $(LAYOUT_LOG); \
	    exit 1; \
	fi; \
	cat $(LAYOUT_CELLS)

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

# body loop of the nvtctrl schematic at the 11 corners at 1.2 V and
# 1.08 V, with the probe and with the inductor break, and the offset's 60
# samples at tt_room. Each supply is named by --at, because a run without
# it also holds the 1.08 V rows' runs, and the reduction takes one run a
# corner. The reasons for a margin of 0 are printed before the figures,
# whatever signoff returns. The 1.08 V rows are design targets, so a run
# there that stops is judged by the reduction, which takes it only as a
# miss listed in signoff/pending. LOOP_JOBS=N limits signoff to N cores.
LOOP := build/sim/loop
LOOP_FIGURES := pm_deg ugf_hz loop_gain_db idd_ua vos_mv vtref_mv bn_v vs_v tail_mv tail_margin_mv body_na op_shift_mv
LOOP_BREAK_FIGURES := pm_deg ugf_hz loop_gain_db bn_v op_shift_mv
LOOP_SIM := signoff sim signoff/nvtctrl_sky130.toml $(if $(LOOP_JOBS),-j $(LOOP_JOBS))
loop:
	rm -rf $(LOOP) && mkdir -p $(LOOP)
	status=0; \
	$(LOOP_SIM) loop --schematic --samples 0 --at vdd=1.2 --out $(LOOP)/1v20/probe > $(LOOP)/1v20_probe.txt || status=1; \
	$(LOOP_SIM) loop_break --schematic --samples 0 --at vdd=1.2 --out $(LOOP)/1v20/break > $(LOOP)/1v20_break.txt || status=1; \
	$(LOOP_SIM) loop --schematic --samples 0 --at vdd=1.08 --out $(LOOP)/1v08/probe > $(LOOP)/1v08_probe.txt || true; \
	$(LOOP_SIM) loop_break --schematic --samples 0 --at vdd=1.08 --out $(LOOP)/1v08/break > $(LOOP)/1v08_break.txt || true; \
	$(LOOP_SIM) loop --schematic --corner tt_room --samples 60 --at vdd=1.2 --out $(LOOP)/offset > $(LOOP)/offset.txt || status=1; \
	grep -H '^loop:' $(LOOP)/*/*/spec/*/*/run.log | sed 's|^$(LOOP)/||; s|/spec/[a-z_]*/| |; s|/run.log:| |'; \
	for supply in 1v20 1v08; do \
	    echo "loop at $$supply"; \
	    for figure in $(LOOP_FIGURES); do \
	        tclsh blocks/nvtctrl/corners.tcl loop.$$figure --out $(LOOP)/$$supply/probe --listed signoff/pending || exit 1; \
	    done; \
	    for figure in $(LOOP_BREAK_FIGURES); do \
	        tclsh blocks/nvtctrl/corners.tcl loop_break.$$figure --out $(LOOP)/$$supply/break --listed signoff/pending || exit 1; \
	    done; \
	done; \
	grep -h 'mismatch' $(LOOP)/offset.txt; \
	exit $$status

# start-up of the nvtctrl schematic at the 11 corners, after the supply
# ramp and from the zero-current state. A corner whose running point is
# dead prints the bench's reason and no figure, and the reduction fails.
# The reasons are printed before the figures, whatever signoff returns.
STARTUP := build/sim/startup
STARTUP_FIGURES := body_error_pct ramp_settle_us ramp_core_us ramp_bn_peak_v \
                   zero_state_error_pct zero_state_settle_us zero_core_us zero_bn_peak_v \
                   bn_final_v core_ua idd_ua
startup:
	rm -rf $(STARTUP) && mkdir -p $(STARTUP)
	signoff sim signoff/nvtctrl_sky130.toml startup --schematic --samples 0 --out $(STARTUP)/sim > $(STARTUP)/sim.txt; \
	status=$$?; \
	grep -h '^startup:' $(STARTUP)/sim/spec/startup/*/run.log; \
	for figure in $(STARTUP_FIGURES); do \
	    tclsh blocks/nvtctrl/corners.tcl startup.$$figure --out $(STARTUP)/sim || exit 1; \
	done; \
	exit $$status

# start-up study outside CI, on the schematic: 60 mismatch samples at
# each -40 C corner at 1.2 V and 1.08 V, and sf_cold with the kit's high
# resistors and capacitors without mismatch. The stretch rows of
# signoff/nvtctrl_sky130_startup.toml judge every sample and give the
# latest start. About 4 hours of CPU (247 min at commit c177b81).
STARTUP_STUDY := build/study/startup
STARTUP_SIM   := signoff sim signoff/nvtctrl_sky130_startup.toml startup --schematic \
                 $(if $(STARTUP_JOBS),-j $(STARTUP_JOBS))
startup-study:
	rm -rf $(STARTUP_STUDY) && mkdir -p $(STARTUP_STUDY)
	for corner in sf_cold ss_cold tt_cold ff_cold fs_cold; do \
	    $(STARTUP_SIM) --corner $$corner --samples 60 --out $(STARTUP_STUDY)/$$corner \
	        > $(STARTUP_STUDY)/$$corner.txt 2>&1; \
	done; \
	$(STARTUP_SIM) --corner sf_cold_rc_high --samples 0 --out $(STARTUP_STUDY)/sf_cold_rc_high \
	    > $(STARTUP_STUDY)/sf_cold_rc_high.txt 2>&1; \
	for corner in sf_cold ss_cold tt_cold ff_cold fs_cold; do \
	    grep -h '^row startup_[a-z]*_mc_cold\(_1v08\)*,' $(STARTUP_STUDY)/$$corner.txt; \
	done; \
	grep -h '^row startup_time_rc_high,' $(STARTUP_STUDY)/sf_cold_rc_high.txt

# VS spread of the nvtctrl schematic over the five process corners from
# -40 to 80 C in both loop states, and the command's tables at ss_cold
# against the plain deck run there
SPREAD := build/sim/spread
spread:
	rm -rf $(SPREAD) && mkdir -p $(SPREAD)
	signoff sim signoff/nvtctrl_sky130.toml spread --schematic --samples 0 --out $(SPREAD)/command > $(SPREAD)/command.txt
	signoff sim signoff/nvtctrl_sky130.toml spread_point --schematic --corner ss_cold --samples 0 \
	    --out $(SPREAD)/point > $(SPREAD)/point.txt
	cat $(SPREAD)/command/spec/spread/tt_room/command.log
	tclsh blocks/nvtctrl/spread.tcl --check ss_cold $(SPREAD)/command/spec/spread/tt_room \
	    $(SPREAD)/point/spec/spread_point/ss_cold/run.log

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

# PTAT and amplifier benches at the 11 corners on the schematic and on
# the extracted netlist, side by side. A cell with no layout is simulated
# on its schematic in both runs.
PTAT := build/sim/ptat
PTAT_FIGURES := core_ua isense_ua itail_ua istage_ua
ptat:
	rm -rf $(PTAT) && mkdir -p $(PTAT)
	signoff sim signoff/nvtctrl_sky130.toml ptat --schematic --samples 0 --out $(PTAT)/schematic > $(PTAT)/schematic.txt
	signoff sim signoff/nvtctrl_sky130.toml ptat --samples 0 --out $(PTAT)/extracted > $(PTAT)/extracted.txt
	tclsh blocks/nvtctrl/compare.tcl ptat $(PTAT)/schematic $(PTAT)/extracted $(PTAT_FIGURES)

AMP := build/sim/amp
AMP_FIGURES := gain_db ugf_hz pm_deg out_v idd_ua
amp:
	rm -rf $(AMP) && mkdir -p $(AMP)
	signoff sim signoff/nvtctrl_sky130.toml amp --schematic --samples 0 --out $(AMP)/schematic > $(AMP)/schematic.txt
	signoff sim signoff/nvtctrl_sky130.toml amp --samples 0 --out $(AMP)/extracted > $(AMP)/extracted.txt
	tclsh blocks/nvtctrl/compare.tcl amp $(AMP)/schematic $(AMP)/extracted $(AMP_FIGURES)

# the NVTCTRL schematics with the xhigh_po body under its declared
# temperature law, for signoff sim -D cells=build/study/declared. The
# generator does not empty its folder, so a removed cell's old copy is
# removed first.
DECLARED := build/study/declared
declared:
	rm -rf $(DECLARED)
	tclsh blocks/nvtctrl/study/declared.tcl $(DECLARED)

# VTREF against the supply: the generator with the bandgap nvt_bgr
# (nvtctrl.spice) and with the divider nvt_vref, each at the 11 corners
# at 1.2 V and 1.08 V under the xhigh_po body's simulated and declared
# laws, VTREF's sigma over 60 samples and its line at tt_room, and the
# spread command, with the PTAT core's rise under both laws. Outside CI,
# about an hour of CPU. A run that stops prints its reason in the tables.
SUPPLY := build/study/supply
SUPPLY_SIM  := signoff sim signoff/nvtctrl_sky130.toml
SUPPLY_OPTS := --schematic $(if $(SUPPLY_JOBS),-j $(SUPPLY_JOBS))
supply-study: declared
	rm -rf $(SUPPLY) && mkdir -p $(SUPPLY)
	for pair in bgr:nvtctrl.spice divider:study/nvtctrl_divider.spice; do \
	    circuit=$${pair%%:*}; top=$${pair#*:}; out=$(SUPPLY)/$$circuit; \
	    for run in 1.2:1v20 1.08:1v08; do \
	        supply=$${run%%:*}; tag=$${run#*:}; \
	        $(SUPPLY_SIM) loop $(SUPPLY_OPTS) -D top=$$top --samples 0 --at vdd=$$supply --out $$out/$$tag > $$out.$$tag.txt 2>&1; \
	        $(SUPPLY_SIM) loop $(SUPPLY_OPTS) -D top=$$top -D cells=$(DECLARED) --samples 0 --at vdd=$$supply \
	            --out $$out/declared_$$tag > $$out.declared_$$tag.txt 2>&1; \
	    done; \
	    $(SUPPLY_SIM) loop $(SUPPLY_OPTS) -D top=$$top --corner tt_room --samples 60 --at vdd=1.2 --out $$out/sigma > $$out.sigma.txt 2>&1; \
	    $(SUPPLY_SIM) loop $(SUPPLY_OPTS) -D top=$$top --corner tt_room --samples 0 --at vdd=1.08,1.32 --out $$out/line > $$out.line.txt 2>&1; \
	    $(SUPPLY_SIM) spread $(SUPPLY_OPTS) -D top=$$top --samples 0 --out $$out/spread > $$out.spread.txt 2>&1; \
	done; \
	$(SUPPLY_SIM) ptat $(SUPPLY_OPTS) --corner tt_room --samples 0 --out $(SUPPLY)/ptat_simulated > $(SUPPLY)/ptat_simulated.txt 2>&1; \
	$(SUPPLY_SIM) ptat $(SUPPLY_OPTS) -D cells=$(DECLARED) --corner tt_room --samples 0 --out $(SUPPLY)/ptat_declared > $(SUPPLY)/ptat_declared.txt 2>&1; \
	tclsh blocks/nvtctrl/study/supply.tcl $(SUPPLY) bgr divider | tee $(SUPPLY)/tables.md

test: layout
	PYTHON_EXE=$(PYTHON_EXE) CONFIGS="$(CONFIGS)" bash tests/run.sh

clean:
	rm -rf build
