# uplatile row cells

This guide describes the row cells of uplatile, the row that they share, and how you place them in a block. The PLA macro and its tiles come in later steps.

## The row

Every row cell is drawn on the row template, `templates/uplatile12t.toml`. The template is the only place that holds the row's numbers. The cell generators, the LEF writer and the block flow read it through `uplatile.template.load()`.

| Quantity | Template key | What it sets |
|---|---|---|
| Site | `site.*` | the site `uplatile12t`, CLASS CORE, SYMMETRY Y, declared in `views/lef/uplatile12t_site.lef` |
| Row height | `site.height`, `grid.tracks`, `grid.track_pitch` | twelve horizontal tracks |
| Rails | `rails.*` | VGND on the bottom edge and VPWR on the top edge, on met1, with li1 under each rail joined by one mcon a site |
| Signal pins | `pins.*` | li1 pins centred on the crossings of the kit's li1 grid |
| nwell | `well.*` | the lower edge at one height in every cell, the upper edge past the top edge, and the sides past both side edges, so that neighbours and flipped rows merge |
| Implants | `well.nwell_bottom`, `implant.overhang` | nsdm below the nwell edge and psdm above it, both past the top and bottom edges |
| hvtp | `well.nwell_bottom` | over the whole nwell area of the cell |
| Tap distance | `taps.latchup_um` | derived, see below |

The loader refuses a template with a missing key, a file that is not TOML, a row height that is not a whole number of tracks, and a site whose width does not divide the pin grid or lies off the 5 nm manufacturing grid. Each refusal names the file and the key.

### Tap distance

Only `uplatile__tap_1` ties the wells. Every other row cell is tapless, with VPB on the nwell and VNB on the substrate, as in sky130_fd_sc_hd. The kit's latch-up rule keeps every diffusion within 15 um of a tap of its own well. `uplatile.template.tap_distance()` turns that into the largest whole number of sites that stays within the rule, 32 sites or 14.72 um. The block flow gives this figure to OpenROAD's tapcell as the distance between taps.

### Keeping neighbours clean

A cell must stay clean beside any other cell, mirrored or not, in a row and in the flipped row above or below. The generators keep these margins from each side edge, which are half of the kit's spacing rules.

| Layer | Margin from a side edge | Kit rule |
|---|---|---|
| diff and tap | at least 0.135 um | difftap.3, 0.27 um |
| poly | at least 0.105 um | poly.2, 0.21 um |
| li1, except the rails | at least 0.085 um | li.3, 0.17 um |
| npc | at least 0.135 um | npc.2, 0.27 um |

The rails, nwell, hvtp and implants run to the side edges and merge with the neighbour's.

## Cells

### Ports

Port names follow sky130_fd_sc_hd. Every cell has the supply ports below.

| Port | Layer | Direction | Connects to |
|---|---|---|---|
| VPWR | met1 | inout | the top rail |
| VGND | met1 | inout | the bottom rail |
| VPB | nwell | inout | the nwell, tied to VPWR only in `uplatile__tap_1` |
| VNB | substrate | inout | the substrate, tied to VGND only in `uplatile__tap_1` |

The signal ports are on li1.

| Cell | Port | Direction | Function |
|---|---|---|---|
| `uplatile__inv_2` | A | input | |
| `uplatile__inv_2` | Y | output | Y = !A |
| `uplatile__conb_1` | HI | output | 1, from the drain of a pfet_01v8_hvt |
| `uplatile__conb_1` | LO | output | 0, from the drain of an nfet_01v8 |
| `uplatile__buf_4` | A | input | |
| `uplatile__buf_4` | X | output | X = A |
| `uplatile__nand2b_1` | A_N | input | active low |
| `uplatile__nand2b_1` | B | input | |
| `uplatile__nand2b_1` | Y | output | Y = !(!A_N & B) |
| `uplatile__antdiode_2` | DIODE | input | the cathode of the antenna diode |

### Devices

| Cell | Devices | Notes |
|---|---|---|
| `uplatile__tap_1` | an ntap under VPWR and a ptap under VGND | no transistor |
| `uplatile__fill_1` | none | rails, wells and implants only |
| `uplatile__fill_2` | none | rails, wells and implants only |
| `uplatile__decap_4` | nfet_01v8 W 0.9 um L 1.03 um, pfet_01v8_hvt W 1.4 um L 1.03 um | each gate on the opposite rail, so no gate oxide sees a signal |
| `uplatile__decap_8` | nfet_01v8 W 0.9 um L 2.87 um, pfet_01v8_hvt W 1.4 um L 2.87 um | as decap_4, with one gate across eight sites |
| `uplatile__antdiode_2` | diode_pw2nd_05v5, 0.63 um by 0.90 um of n+ diffusion under areaid.diode | the DIODE pin is the cathode, and its LEF gives the drawn diffusion as ANTENNADIFFAREA |
| `uplatile__conb_1` | pfet_01v8_hvt and nfet_01v8, both W 0.42 um | cross-coupled, so neither output comes straight from a rail |
| `uplatile__inv_2` | two fingers each of nfet_01v8 and pfet_01v8_hvt, all W 0.65 um L 0.15 um | the pick of the sizing study in `doc/sizing.md`, with pfets narrower than the kit's 1.0 um |
| `uplatile__buf_4` | one finger each of nfet_01v8 and pfet_01v8_hvt, driving four fingers of each, all W 0.65 um L 0.15 um | the pick of the sizing study, with pfets narrower than the kit's 1.0 um |
| `uplatile__nand2b_1` | an inverter of nfet_01v8 and pfet_01v8_hvt W 0.42 um, then two nfet_01v8 W 0.65 um in series and two pfet_01v8_hvt W 0.65 um in parallel, all L 0.15 um | the pick of the sizing study for the NAND, and the kit's narrower input inverter |

The schematics in `cells/` name every device as the kit's netlists do. A device narrower than 0.42 um under areaid.standardc is extracted by Magic as `sky130_fd_pr__special_nfet_01v8` or `special_pfet_01v8_hvt`, so its schematic must use that name. No row cell drawn so far has such a device.

`uplatile__buf_4` and `uplatile__nand2b_1` take their device sizes as parameters, so that a sizing study can redraw them with longer channels and other widths. Each generator takes the width of each nfet and pfet finger and the channel length, one for each stage of `uplatile__nand2b_1` and one for both stages of `uplatile__buf_4`. The defaults are the sizes in the table above, which the study in `doc/sizing.md` chose. The gate pitch, the number of sites and the diffusion heights follow from these sizes.

| Generator | Parameters |
|---|---|
| `uplatile.cells.buffer.buf_4()` | `first_nfet`, `first_pfet`, `second_nfet`, `second_pfet`, `length` |
| `uplatile.cells.nand.nand2b_1()` | `input_nfet`, `input_pfet`, `nfet`, `pfet`, `input_length`, `length` |

The schematics of these two cells come from the same parameters. The function `schematic()` of each module takes them and returns the SPICE text, and `cells/uplatile__buf_4.spice` and `cells/uplatile__nand2b_1.spice` are its output at the defaults. The first line of each file names the call that wrote it. When you change a default, write the schematic again with the same call, for example `python -c "from uplatile.cells import buffer; print(buffer.schematic(), end='')" > cells/uplatile__buf_4.spice`, or LVS fails.

In `uplatile__buf_4` the first stage sits at the left edge and the second stage at the right edge, each on a diffusion of its own, so that the two stages may differ in width. The first stage's drain column feeds a poly contact beside it, and a poly bar joins the four gates of the second stage. A and X lie on the middle track. The cell takes 7 sites at L 0.15 um, 8 sites at 0.25 um and 11 sites at 0.5 um.

In `uplatile__nand2b_1` the NAND2 sits at the left edge and the inverter on A_N at the right edge. The series nfets run from VGND through the gate of B and then the gate of the inverted A_N to Y, as in the kit's nand2b_1. The two pfets share their drain in the middle column, and Y runs down from there on the track below the inputs to the nfet drain. B and A_N lie on the middle track at the two side edges. The cell takes 5 sites at L 0.15 um, 6 sites at 0.25 um and 8 sites at 0.5 um.

The generators draw any L from 0.15 um to 0.5 um, and any W from 0.42 um up to the widest finger that the row holds. An nfet finger is at most 1.28 um wide, because its diffusion ends 0.355 um below the input track to keep the li1 of the poly contacts clear, and its poly keeps 0.105 um from the bottom edge, where the flipped row meets it. The row itself holds no nfet wider than 1.295 um, because the diffusion keeps 0.34 um from the nwell. A pfet finger is at most 1.62 um wide in `uplatile__buf_4` and 1.54 um in `uplatile__nand2b_1`. A device narrower than 0.42 um gets the special name in the schematic, and the generators accept it only from 0.36 um wide and up to L 0.17 um (DR-3, DR-15). They refuse any other size with a message that names the limit.

### Decoupling capacitance

`uplatile__decap_4` has no logic, so the bench `benches/decap.sp` stands in for the logic check. It measures the small-signal capacitance between VPWR and VGND at 1 MHz, once at the corner's supply and once at 0 V as at power-up, and the DC current from VPWR. The sign-off rows `decap_capacitance`, `decap_capacitance_zero_bias` and `decap_leakage` in `signoff/uplatile.toml` hold it to the figures that you can rely on.

| Figure | Guaranteed | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C |
|---|---|---|---|
| Capacitance at the supply (fF) | at least 18 | 20.48 | 20.12 |
| Capacitance at 0 V (fF) | at least 7.5 | 8.96 | 8.41 |
| Leakage from VPWR (pA) | at most 1 | below 0.001 | below 0.001 |

The measured columns come from `signoff sim signoff/uplatile.toml decap --corner tt` and `--corner ss` on the extracted cell. The kit's transistor models have no gate tunnelling, and the extraction draws the well junction as a capacitor only, so the simulated leakage of a sound decap is a rounding residue. The leakage row therefore catches a DC path that a fault adds, and says nothing about the true gate leakage of the oxide. A hand calculation of the oxide capacitance, C_ox W L with the kit's oxide thicknesses, gives 19.5 fF at the supply, and `tests/test_decap_bench.py` compares the bench with it.

`uplatile__decap_8` holds the same two devices with a gate length of 2.87 um, for places where you need more capacitance than decap_4 gives. Its bench `benches/decap_8.sp` measures the same three figures in the same way, and the rows `decap_8_capacitance`, `decap_8_capacitance_zero_bias` and `decap_8_leakage` hold it. C_ox W L of its devices gives 54.3 fF. The bound at the supply is that figure times the ratio of decap_4's bound to decap_4's hand calculation, 18/19.49. At 0 V the channels are depleted, and the bench reads about 0.385 of C_ox W L at ss, so the bound is 0.35 of it, which keeps a tenth spare.

| Figure | Guaranteed | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C |
|---|---|---|---|
| Capacitance of decap_8 at the supply (fF) | at least 50.2 | 54.27 | 53.29 |
| Capacitance of decap_8 at 0 V (fF) | at least 19 | 22.37 | 20.94 |
| Leakage of decap_8 from VPWR (pA) | at most 1 | below 0.001 | below 0.001 |

The measured columns come from `signoff sim signoff/uplatile.toml decap_8 --corner tt --out build/sim_decap_8` and `--corner ss --out build/sim_decap_8_ss` on the extracted cell. `tests/test_decap_bench.py` compares this bench with its hand calculation as it does for decap_4.

### Antenna diode

`uplatile__antdiode_2` is an n+ diffusion in the substrate, 0.567 um2 in area with a 3.06 um perimeter. You connect its DIODE pin to a net whose long wires would charge a gate during etching, and the junction drains that charge to the substrate. It has no logic, so the bench `benches/antenna.sp` measures what it adds to the net. The bench holds DIODE at the corner's supply with VNB at 0 V and reads the reverse current, and it measures the small-signal capacitance between DIODE and VNB at 0 V at 1 MHz. The rows `antenna_leakage` and `antenna_capacitance` in `signoff/uplatile.toml` hold it.

| Figure | Guaranteed | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C |
|---|---|---|---|
| Reverse leakage at the supply (pA) | at most 6.5 | 0.0020 | 5.97 |
| Junction capacitance at 0 V (fF) | at least 0.81 | 0.937 | 1.119 |

The measured columns come from `signoff sim signoff/uplatile.toml antenna --corner tt --out build/sim_antenna` and `--corner ss --out build/sim_antenna_ss` on the extracted cell. The kit's model `sky130_fd_pr__diode_pw2nd_05v5` gives its current and capacitance per um2 of area and per um of perimeter, the units in which Magic extracts the diode. Its saturation current js area + jsw perim, scaled by ngspice's diode law from the model's 30 C to the corner's temperature, gives 0.0018 pA at tt and 5.97 pA at ss. The model sets no emission coefficient for the sidewall, so ngspice takes 1 there, and the sidewall carries most of the current at 100 C. The bench reads 0.0002 pA more at tt, which is the 1e-16 S gmin of the locked specification across the junction. The model's cj area + cjsw perim gives 0.876 fF at tt, and the bench reads 7% more because its figure also holds the wiring between DIODE and VNB. `tests/test_antenna_bench.py` compares the bench with these figures at tt.

Each bound stands inside the model's figure at its worst corner by the margin of decap_4's capacitance row, 18/19.49. The leakage bound is 5.97 pA at ss times 19.49/18, and the capacitance bound is 0.876 fF at tt times 18/19.49.

### Area beside the kit

The areas come from the figures `CELL.area_um2` of `signoff run signoff/uplatile.toml`. The kit's cells are the sky130_fd_sc_hd cells of the same function, 2.72 um high.

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Ratio |
|---|---|---|---|---|---|
| `uplatile__tap_1` | 1 | 1.877 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.50 |
| `uplatile__fill_1` | 1 | 1.877 | sky130_fd_sc_hd__fill_1 | 1.251 | 1.50 |
| `uplatile__fill_2` | 2 | 3.754 | sky130_fd_sc_hd__fill_2 | 2.502 | 1.50 |
| `uplatile__decap_4` | 4 | 7.507 | sky130_fd_sc_hd__decap_4 | 5.005 | 1.50 |
| `uplatile__decap_8` | 8 | 15.014 | sky130_fd_sc_hd__decap_8 | 10.010 | 1.50 |
| `uplatile__antdiode_2` | 2 | 3.754 | sky130_fd_sc_hd__diode_2 | 2.502 | 1.50 |
| `uplatile__conb_1` | 3 | 5.630 | sky130_fd_sc_hd__conb_1 | 3.754 | 1.50 |
| `uplatile__inv_2` | 3 | 5.630 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.50 |
| `uplatile__buf_4` | 7 | 13.138 | sky130_fd_sc_hd__buf_4 | 7.507 | 1.75 |
| `uplatile__nand2b_1` | 5 | 9.384 | sky130_fd_sc_hd__nand2b_1 | 6.256 | 1.50 |

The plan aimed at two sites for `uplatile__inv_2` and `uplatile__conb_1`, which would have matched the kit's area. Two sites do not fit a transistor with a contact on each side of its gate. From left to right such a device needs 0.04 um of diffusion past the contact, the 0.17 um contact, 0.05 um to the gate, the 0.15 um gate and the same again on the other side, which makes 0.67 um. Two sites give 0.92 um, less the 0.135 um margin on each side, which leaves 0.65 um. A gate that runs along the row instead leaves no room to bring its poly out to a contact. Both cells therefore take three sites, like the kit's, and carry two fingers (inv_2) or two side-by-side devices (conb_1).

`uplatile__buf_4` takes 7 sites where the kit's buf_4 is 2.76 um wide, which 6 sites would match. A first stage that shared its source column with the second stage would save the break between the two diffusions. Its input contact would then lie between the first stage's drain column and the second stage's first gate, and at L 0.15 um that gap is narrower than a poly contact with the poly spacing on its far side.

## Timing and power views

`make` characterises every cell after it extracts it with `signoff extract`, and writes one Liberty file for each corner of the specification. `make views` does the same into `views/`, where the files are committed.

| Liberty file | Corner | Process | Supply | Temperature |
|---|---|---|---|---|
| `views/lib/uplatile__tt_025C_1v80.lib` | tt | tt | 1.80 V | 25 C |
| `views/lib/uplatile__ss_100C_1v60.lib` | ss | ss | 1.60 V | 100 C |

The characteriser, `python -m uplatile.characterise`, simulates the netlist that `signoff extract` writes in `build/extracted/`, with the kit's combined models at the corner and the gmin of the locked specification. The same files hold the PLA's logic tiles, which `doc/pla.md` describes.

Each ngspice session loads the models once and holds one copy of the cell with one load capacitor. Between runs it changes the input ramp, the side inputs and the load with `alter`, and it runs every table point as its own transient. Each transient's window and time step follow the point's slew and load, so a fast point no longer runs at the step that the slowest needs. A session runs every point of a cell at one corner, and a cell with more work than the others is split into parts of nearly equal length, each its own session. The sessions run one thread each, as many at once as the machine has cores, and each part has its own run folder under `build/char/`. A result whose deck, netlist and code are unchanged is taken from its folder without a new run.

| Window rule | Value |
|---|---|
| first input edge | 0.1 ns after the start |
| window from an edge to the next, and to the end | the input ramp, then 2 ns, then 150 ns for each pF of load |
| largest time step | a thousandth of the window, at most 5 ps |
| split | a session holds at most 300,000 largest steps |

The rule is held at ss, where outputs are slowest. At the largest slew and load of every arc the outputs end within 0.1 mV of their rails, and a window twice as long moves no delay or slew by 0.001 ps. A point outside the kit's grid is refused, since the rule was not checked there.

| Figure | How it is measured |
|---|---|
| `cell_rise`, `cell_fall` | input at 50% to output at 50% of the supply |
| `rise_transition`, `fall_transition` | output from 20% to 80% of the supply |
| grid | for a row cell, the seven input slews and seven loads of sky130_fd_sc_hd, from 10 ps to 1.5 ns and from 0.5 fF to 331 fF. A PLA tile takes a grid of its own (`doc/pla.md`) |
| input edge | a straight ramp whose 20% to 80% time is the table's slew |
| `rise_power`, `fall_power` | energy from VPWR over the edge's window, less the leakage, and less the load's C V^2 where the output rises |
| pin capacitance | the charge that the input source gives over a full swing, divided by the supply, at the point 122 ps and 12.9 fF, or at an input slew of 122 ps for a pin that switches no output |
| `leakage_power` | the DC power that the supply and the inputs held high deliver, in every input state, with VPB and VNB tied to their rails and the outputs unloaded |

Where more than one state of the other inputs lets an input switch an output, every such state is simulated and each table point takes the slowest. The input driver of the PLA is a latch, and `uplatile.characterise.sequential` characterises it with its setup, hold and pulse width (`doc/pla.md`). A measurement that ngspice does not print, or prints as something other than a number, stops the build with the cell, the corner and the point. So does an output that has not settled at the end of its window.

The timed Verilog models in `views/verilog/` carry a specify block whose delays are the tt Liberty's at an input slew of 53.1 ps and a load of 12.9 fF. A cell without an input, such as `uplatile__conb_1`, has no specify block.

Each cell's datasheet in `doc/datasheets/` gives its figures at both corners. `doc/leakage.md` sets the leakage of every cell beside the kit's, and `doc/effort.md` gives the fitted delay line of `uplatile__inv_2`. The sign-off checks `logic`, `liberty` and `arcs` simulate the cells again and compare them with these views, and `rebuilt` compares the committed views with those that `make` has just written.

## Checking a cell

Run `make gds CELL=NAME` to redraw one cell, then `signoff run signoff/uplatile.toml --only drc,abutment,lvs,lef` to check it while you work. Run `make views` when the layout or the schematic changes, and commit the views together with the change.
