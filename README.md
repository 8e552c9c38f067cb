# ILIBS

ILIBS is a Tcl sizing tool for analog design in weak and moderate inversion, proved on blocks drawn for SKY130 (sky130A) and IHP SG13G2 at a 1.2 V core supply. The tool characterises the kits' transistors with ngspice, stores EKV parameters per corner and temperature, and sizes devices from the EKV and Pelgrom relations. Its first proving block is NVTCTRL, a threshold-compensation body-bias generator. Layouts are written in Magic Tcl and tiled from hand-drawn leaf cells.

## 1 State

The sense cell `nvt_sense` of NVTCTRL on SKY130, its VTREF divider `nvt_vref`, its Miller capacitor `nvt_cm`, its PTAT reference `nvt_ptat` and its amplifier `nvt_amp` are built from their leaf cells by the tiler and pass DRC, LVS and extraction in `signoff`, and the sense cell's faults are caught. The PTAT and amplifier benches run on the extracted netlists beside the schematic. The top cell `nvtctrl` is written on schematic, and every device is sized from `blocks/nvtctrl/sizing.tcl`, but for two devices of the bandgap reference whose currents lie outside the tool's tables (listed). VTREF comes from the bandgap reference `nvt_bgr`, chosen by the supply study over the divider `nvt_vref` (`doc/nvtctrl_sky130.md`, section 12); its own mismatch is a listed miss, and its start-up with the kit's mismatch is held by two rows at sf, -40 °C over 60 samples and was run outside CI at every -40 °C corner at 1.2 V and 1.08 V (`doc/nvtctrl_sky130.md`, section 5). signoff holds the loop's rows (phase margin, supply current, offset), the start-up rows and the spread ratio to the top schematic at every corner that they name, and its quarter-Cm and start-up faults, which change the floorplans as well as the schematics, are caught there (`doc/nvtctrl_sky130.md`). VTREF is placed by the closed loop; the VTREF window study finds no VTREF that keeps every corner's well bias in range under the bias that ngspice simulates (`doc/nvt_sense.md`, section 5), which is a listed miss. The sizing tool characterises the four SKY130 devices and both SG13G2 low-voltage devices, fitting the EKV relations to each device's main channel, stores their tables with gm/ID at every swept body voltage in `ilibs/data/KIT/`, sizes the NVTCTRL devices from them, and proves its predictions, the body path gain gmb/gm among them, against ngspice on both kits (the tool's datasheet is `doc/ilibs.md`). A bench of the SG13G2 sense device gives the figures on which the SG13G2 port of NVTCTRL will start. Everything else of the specification is listed in `signoff/pending`, which CI prints.

## 2 Tools

The project needs `signoff`, the installed sign-off command, together with Magic, Netgen, KLayout (the Python module in `$PYTHON_EXE`), ngspice, tclsh with tcllib, and the kits under `$PDK_ROOT`. A design is signed off only where the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that all that failed is on the pending list.

## 3 Commands

The commands are given in the following table.

| Command | Does |
|---|---|
| `make` | Prints the NVTCTRL sizing table from the committed tables (`ilibs size --request blocks/nvtctrl/sizing.tcl`, no simulation) and builds every layout from source (`nvt_sense`, `nvt_cm`, `nvt_vref`, `nvt_ptat` and `nvt_amp`, GDS to `build/gds/`). It prints one line per built cell with the size and area of its bounding box and its GDS file, and Magic's own output goes to `build/layout/magic.log`. A failed build prints the last 30 lines of that log and exits non-zero |
| `make test` | The test command: builds the layouts, runs the unit tests and the own layout checks, characterises a fixed subset again and compares it with the stored tables, runs the sizing tool's proof on both kits (`ilibs prove sky130`, `ilibs prove sg13g2`), runs the SG13G2 sense bench, the VTREF window and divider studies, the Miller capacitor's bench against its drawn area, the PTAT, amplifier and bandgap benches against their hand values, `make ptat`, `make amp`, `make loop`, `make startup`, `make spread` and `make devices`, runs `signoff run` on every configuration (whose faults include the tool's two fault patches on each kit), and ends with one line `N passed, N failed` |
| `make characterise` | Characterises every SG13G2 and SKY130 device and rewrites `ilibs/data/sg13g2/` and `ilibs/data/sky130/` (outside CI, about 90 s on 8 cores) |
| `make window` | Runs the VTREF window study on the extracted sense cell at the 11 corners, at the VTREF of `nvt_vref`, and simulates one of its points again |
| `make vref` | Runs the divider's bench at the 11 corners at 1.2 V and 1.08 V and prints the spread of its ratio |
| `make ptat` | Runs the PTAT bench at the 11 corners on the schematic and on the extracted netlist, and prints every current of both runs per corner with their difference in percent |
| `make amp` | Runs the amplifier bench at the 11 corners on the schematic and on the extracted netlist, and prints the gain, crossing, margin, output level and supply current of both runs per corner with their difference in percent |
| `make loop` | Runs the loop bench and its inductor-break check on the `nvtctrl` schematic at the 11 corners at 1.2 V and at 1.08 V, each from the state that a supply ramp settles to, and the offset's 60 samples at tt_room, and prints every loop figure per corner. A 1.08 V run that stops is taken only as a miss that a row of `signoff/pending` names as "loop run FOLDER" or "loop_break run FOLDER" |
| `make startup` | Runs the start-up bench on the `nvtctrl` schematic at the 11 corners, after a 10 us supply ramp and from the zero-current state, and prints every start-up figure per corner |
| `make startup-study` | Runs the start-up bench on the `nvtctrl` schematic outside CI (about 4 hours of CPU): 60 samples of the kit's mismatch at each -40 C corner at 1.2 V and 1.08 V, and sf_cold with the kit's high resistors and capacitors, judged by the stretch rows of `signoff/nvtctrl_sky130_startup.toml`. `STARTUP_JOBS=N` limits signoff to N cores |
| `make spread` | Runs the spread command on the `nvtctrl` schematic (five process corners from -40 to 80 C, both loop states), prints its tables, and holds them at ss_cold to the plain deck `spread_point.sp` |
| `make devices` | Sets the tool's predicted VGS and gm/ID of every sizing row beside the operating point of the `nvtctrl` schematic at tt_room, with the proof's tolerances (`build/sim/devices/table.md`) |
| `make declared` | Writes copies of the NVTCTRL schematics whose xhigh_po resistors follow the model's declared temperature law to `build/study/declared`, for `signoff sim ... -D cells=build/study/declared` |
| `make supply-study` | Runs the supply study outside CI (about an hour of CPU): the generator with the bandgap reference and with the divider at the 11 corners at 1.2 V and 1.08 V under both resistor laws, VTREF's sigma over 60 samples and its line at tt_room, the spread command, and the PTAT core's rise under both laws, and prints the study's tables to `build/study/supply/tables.md`. `SUPPLY_JOBS=N` limits signoff to N cores |
| `make sense-body-sg13g2` | Runs the SG13G2 sense bench at the five corners (`blocks/nvtctrl_sg13g2/benches/`) and prints its reduction: the uncompensated VGS span and the forward-body correction |

The sizing tool is called as `ilibs/bin/ilibs COMMAND`, and `ilibs/bin/ilibs help` lists its commands.

CI runs `.ci/run`, which installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending`.

## 4 Folders

| Folder | Contents |
|---|---|
| `ilibs/` | The sizing tool: `bin/ilibs`, Tcl packages in `lib/`, kit descriptions in `kits/`, generated tables in `data/KIT/` |
| `layout/tiler/` | Kit-neutral placement, straps, rings, isolated wells, and trunks that join the arrays of one cell (`join.tcl`) |
| `layout/sky130/` | `rules.tcl` (the kit's numbers) and `leaf/` (hand-drawn leaf cells) |
| `blocks/nvtctrl/` | Schematics, floorplans, the sizing request `sizing.tcl`, `benches/`, the spread command `spread.tcl`, and the reductions `window.tcl` (VTREF window), `corners.tcl` (one figure over the corners), `compare.tcl` (schematic against extracted runs) and `devices.tcl` (the tool against the operating point) |
| `blocks/nvtctrl/study/` | The generator with the divider for the supply study, the generator of the declared-law copies `declared.tcl`, and the study's tables `supply.tcl` |
| `blocks/nvtctrl_sg13g2/` | The SG13G2 port's sense bench and its reduction `sense_body.tcl` |
| `checks/` | The project's own layout checks |
| `signoff/` | Configurations, the locked limits and `pending` |
| `tests/` | `unit/`, `cases/`, `fixtures/` and `faults/` (deliberate test-bug patches) |
| `doc/` | Datasheets and the design-review table |
