# uplatile

uplatile is a 12-track standard-cell library for the SKY130 process (sky130A) and a generator of clock-delayed PLA macros tiled from its own leaf cells. It is made for an always-on controller that sleeps most of its life, so sleep leakage is the figure that the library is judged by. The project's own Python code draws every layout with gdsfactory, and the machine's `signoff` command proves it.

This step holds the ten row cells with their timing and power views, a routed block that uses them all beside the same block built from the kit's cells, and the first PLA macro, `uplatile_pla_wake_4x6x3`. The macro is drawn from its personality by abutment of the project's own tiles, extracted, characterised at tt and ss, and passes every sign-off check that judges it but one: the arcs check finds it still working 30% short of its least CLK low width, which `signoff/pending` lists. On its extracted netlist the two-stage delay chain gives a negative rising race margin at tt and ss, so the race row fails there until the chain's count is settled. Its vectors and race benches are not yet entries on that netlist, and it is not yet placed in the block. `doc/pla.md` describes it.

| Cell | Function | Sites | Size (um) | Devices |
|---|---|---|---|---|
| `uplatile__tap_1` | ties the nwell to VPWR and the substrate to VGND | 1 | 0.46 by 4.08 | ntap, ptap |
| `uplatile__fill_1` | filler | 1 | 0.46 by 4.08 | none |
| `uplatile__fill_2` | filler | 2 | 0.92 by 4.08 | none |
| `uplatile__decap_4` | gate-tied decoupling capacitor | 4 | 1.84 by 4.08 | nfet_01v8, pfet_01v8_hvt |
| `uplatile__decap_8` | gate-tied decoupling capacitor | 8 | 3.68 by 4.08 | nfet_01v8, pfet_01v8_hvt |
| `uplatile__antdiode_2` | antenna diode | 2 | 0.92 by 4.08 | diode_pw2nd_05v5 |
| `uplatile__conb_1` | tie high (HI) and tie low (LO), each from a device | 3 | 1.38 by 4.08 | pfet_01v8_hvt, nfet_01v8 |
| `uplatile__inv_2` | Y = !A | 3 | 1.38 by 4.08 | two fingers each of nfet_01v8 and pfet_01v8_hvt |
| `uplatile__buf_4` | X = A | 7 | 3.22 by 4.08 | an inverter of one finger driving one of four fingers |
| `uplatile__nand2b_1` | Y = !(!A_N & B) | 5 | 2.30 by 4.08 | an inverter on A_N and a NAND2 |

The logic cells are sized for sleep leakage by the study in `doc/sizing.md`, and `doc/leakage.md` sets each cell beside the kit's.

The PLA logic tiles share the drawing primitives of the row cells, but each is a block of its own, 2.72 um high, that ties its own wells. They are parts of the macro, and the block flow never places them. The plane tiles (crosspoints, column and row heads, keepers and taps) are signed off in the macro, and `doc/datasheets/plane_tiles.md` describes them.

| Tile | Function | Sites | Size (um) |
|---|---|---|---|
| `uplatile_pla__input_driver` | latch transparent while CLK is low, LIT_T = D and LIT_C = !D | 12 | 5.52 by 2.72 |
| `uplatile_pla__output_inverter_1` | Y = !A | 4 | 1.84 by 2.72 |
| `uplatile_pla__clock_driver_3` | Y = A, into an inverter of three fingers | 7 | 3.22 by 2.72 |
| `uplatile_pla__delay_stage` | Y = A & CLK | 6 | 2.76 by 2.72 |
| `uplatile_pla__delay_and` | Y = A & CLK, into an inverter of two fingers | 7 | 3.22 by 2.72 |

The row template, `templates/uplatile12t.toml`, fixes the site (0.46 um by 4.08 um), the rails, the pin grid, the wells and the implants. The user guide in `doc/library.md` describes the cells, the template, how they abut and how they are characterised.

| Document | Holds |
|---|---|
| `doc/library.md` | the user guide |
| `doc/datasheets/` | one page per cell and logic tile: layout, function, pins, area, delay, slew and leakage, beside the kit, and one page of the plane tiles |
| `doc/images/` | KLayout pictures of each cell and tile, of the routed block and of one of its rows, and of the first macro and a corner of each plane, drawn by `python -m uplatile.pictures` |
| `doc/block.md` | the routed block: its design, ports, area, slack and leakage beside the same block in sky130_fd_sc_hd |
| `doc/leakage.md` | the leakage of every cell in each input state beside the kit's cells, at tt and ss |
| `doc/effort.md` | the fitted delay line tau = tau_int + R_eff C of `uplatile__inv_2` at tt and ss |
| `doc/sizing.md` | the sizing study of the logic cells: off current split into channel and GIDL, FO4 delay of each pair, and the pick |
| `doc/pla.md` | the user guide of the PLA macro: circuit, ports, tiles, the floorplan, the first macro's layout, pins, area and timing, personality format, benches and its figures on the schematic |
| `doc/pla_schematic.md` | the first macro on its schematic: capacitances, line loads, sizes by logical effort and the delay chain swept at tt and ss |
| `doc/design_review.rst` | the design review findings and the cases that cover them |

## Requirements

You need a machine with the SKY130 PDK under `$PDK_ROOT`, Python 3.11, and these tools on your PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views, the routed block and planted faults |
| Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenSTA, Yosys | run by `signoff` |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys | the block |
| ngspice | the characteriser and the benches, through the project's own decks |
| GNU make, patch | the build, and the planted faults that `signoff` applies |

The `signoff` command is a tool that the project needs. It judges what the project builds and builds nothing itself. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`.

The Python environment in `.venv` is pinned in `requirements.txt`, made from `requirements.in`. It holds gdsfactory 9.45.0, which is the last gdsfactory release for Python 3.11, and pytest.

## Commands

| Command | What it does |
|---|---|
| `make` | makes `.venv` if it is missing, draws every cell and tile and the first PLA macro into `build/gds/`, writes the LEF and CDL views into `build/views/`, extracts each with `signoff extract`, characterises the cells, the logic tiles and the macro into the Liberty files and timed Verilog models in `build/views/`, writes the first PLA macro's netlist into `build/pla/`, places and routes the block into `build/block/` and the kit's block into `build/block_kit/`, and checks that the block holds every row cell |
| `make check` | builds as `make` does, runs the tests, then runs `signoff run signoff/uplatile.toml` whole and prints the open items |

`make check` fails when the sign-off verdict is `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make block` places and routes the two blocks alone, after it builds the library. `make pla` writes the macro's netlist alone, `make macro-gds` draws its layout alone, and `make pla-study` proves it on its schematic through `signoff sim --schematic` and writes `doc/pla_schematic.md`. `make docs` renews the generated pages, `doc/block.md` and `doc/pla_schematic.md` among them.

While you work on one cell, `make gds CELL=uplatile__inv_2` redraws that cell's GDS alone. When you change a layout or a schematic, run `make views` to renew the committed views in `views/`. The sign-off check `rebuilt` compares them with those in `build/views/`. Then run `make docs` to renew `doc/sizing.md`, `doc/leakage.md`, `doc/effort.md`, the pictures in `doc/images/` and the datasheets, each of which names the commit it was made on.

## The block

The block shows that the cells place, route and pass sign-off in a real flow. `flow/wrapper/wrapper.v` is a wake-request combiner, the logic that a sensor controller holds beside the PLA macro. It takes sixteen sensor requests, each with a polarity and a mask bit, gates them with an enable, asserts wake when any is pending, and gives the index of the lowest pending request and four constant settings. Yosys synthesises it with `flow/wrapper/synth.tcl`, which maps the logic with `abc -liberty` to the library's tt Liberty and the constants to conb_1, and OpenROAD-flow-scripts places and routes it on the project's platform in `flow/platform/`. An antenna diode on each request input and two spare nand2b_1 gates are instantiated by name, since neither abc nor the flow would place them. The signoff check `routed` reads `build/block/6_final.odb` and `6_final.gds`, and `python -m uplatile.block count build/block/6_final.def` lists each row cell's instances and fails when any is missing.

`flow/block.sh` builds the same design from sky130_fd_sc_hd at the same time, with the same synthesis script and settings (`flow/wrapper/common.mk`) on the flow's sky130hd platform. `doc/block.md` sets the two side by side in area, utilisation, slack at tt and ss, and leakage.

![The routed block](doc/images/block.png)

| Item | Source |
|---|---|
| technology LEF, layer RC, global routing layers, KLayout technology | the kit platform in `$FLOW_HOME/platforms/sky130hd`, read where they lie |
| site, cell LEF, tt Liberty, cell GDS | `build/views/` and `build/gds/` |
| tracks | `flow/platform/make_tracks.tcl`, on the kit's pitches, where the 12-track row's pins lie |
| taps and end caps | `uplatile__tap_1`, at the tap distance that the row template derives from the latch-up rule (see `doc/library.md`) |
| power | met1 rails that follow the cells' rails at the template's width, strapped on met4 and met5 |
| ties, fill | `uplatile__conb_1`, then `uplatile__decap_8`, `uplatile__decap_4`, `uplatile__fill_2` and `uplatile__fill_1` |
| antenna repair | the flow's own, which finds `uplatile__antdiode_2` by its LEF class `CORE ANTENNACELL`, with its reports `grt_antennas.log` and `drt_antennas.log` beside the block's other reports in `build/block/reports/` |

The flow buffers every port with `uplatile__buf_4`, and its clock tree step finds no clock with a source pin, since the block holds no register.

The detailed router runs with the fixed seed `OR_SEED = 1`. `flow/block.sh` skips the flow when a digest of its inputs is unchanged, so `make check` after `make` places and routes once.

## Folders

| Folder | Holds |
|---|---|
| `uplatile/` | the Python package: template loader, layer map, drawing primitives, cell generators, view writers, characteriser, leakage bench, effort fit, datasheets, pictures, the block report, in `uplatile/tiles/` the generators of the PLA tiles, and in `uplatile/pla/` the personality reader, evaluator, tile schematics, netlist writer, assembler, logical-effort sizing and schematic study of the PLA macro |
| `templates/` | the row template |
| `cells/` | the schematics of the row cells and the PLA tiles, written apart from the layouts |
| `views/` | the committed LEF, CDL, Verilog and Liberty views, each with a header that names its generator |
| `benches/` | ngspice decks, the bench beside the kit's cells, and the PLA macro's vectors and race benches |
| `flow/` | the OpenROAD-flow-scripts platform, the block and its report script |
| `signoff/` | the sign-off configuration, the locked specification and the open items |
| `tests/` | pytest tests, test cases (the PLA personality `wake_4x6x3.pla` among them), the Berkeley PLA fixtures with their source, and planted faults |
| `doc/` | the user guide and the table of design review findings |
| `build/` | GDS, extracted netlists and runs, never committed |

## Continuous integration

`.ci/run` installs what the build needs, prints the time of each stage and calls `make check`. The times below come from `bash .ci/run` on a clean clone of commit 46e2465, with an empty HOME, on a machine with 8 cores.

| Stage | Time |
|---|---|
| venv: Python environment from PyPI | 108 s |
| library: every cell and logic tile, its views, extraction and characterisation (110 s of it) | 133 s |
| block: synthesis, placement and routing of the block (78 s) and of the kit's block (90 s) side by side, and the cell count | 117 s |
| check: the PLA macro's netlist, pytest (247 s) and the whole sign-off with two planted faults | 346 s |
| all stages | 704 s |

The characteriser prints the time of each session. In that run they add up to 384 s for the ten row cells, in 22 sessions of at most 43 s, and 457 s for the five logic tiles, in 16 sessions of at most 46 s, of which the input driver's latch takes 340 s. The table below sets the characterisation of the ten row cells before each grid point became its own transient (commit e581f57) beside that of commit 46e2465, each from an empty store of results. Core time is the sum of the sessions' times. Each run shared the machine with other work, so the figures vary from run to run.

| Run | Before: wall | Before: core | After: wall | After: core |
|---|---:|---:|---:|---:|
| ten row cells, 8 cores | 418 s | 1727 s | 50 s | 333 s |
| ten row cells, 2 cores (`taskset -c 0,1`) | 925 s | 1664 s | 188 s | 375 s |
| five logic tiles, 2 cores | | | 203 s | 388 s |
| all fifteen, 2 cores | | | 384 s | 750 s |

The run of the ten row cells alone on 2 cores after the change used the characteriser of commit a5dae3a, whose sessions for the row cells are those of 46e2465. The slowest session fell from 400 s to 42 s, so on 2 cores the library and its tiles fit the 10-minute budget of the architecture.

Held to 2 cores with `taskset -c 0,1`, the block flow took 60 s at commit 3b09a21 and the whole sign-off 49 s, both before the logic cells and the kit's block were added.

The later stages reuse what the earlier ones made. Each characterisation result is stored with a digest of its deck, netlist and code, and the block with a digest of its inputs.
