# The clock-delayed PLA macro

The PLA macro computes a two-level function of its inputs, written as a Berkeley PLA personality file, with a clock-delayed dynamic PLA built from the library's own tiles. It follows the clock-delayed PLA of the thesis Structured Logic Arrays as an Alternative to Standard Cell ASIC (section 3.2, figures 3.2 to 3.4), with a latch on every input and a keeper on every dynamic line.

This guide describes the circuit, its ports and tiles, the floorplan, the first macro, the personality format, and how you build and prove the macro. In this release the first macro, `uplatile_pla_wake_4x6x3`, is drawn by abutment of the project's tiles, extracted, characterised at tt and ss and listed in sign-off with its LEF, CDL, Verilog and Liberty. On its extracted netlist the two-stage delay chain gives a negative rising race margin at tt and ss, so the race row fails there. Its vectors and race benches are not yet entries on that netlist, and it is not yet placed in a block. `signoff/pending` lists what is still missing.

## Circuit

The AND plane is a NOR plane on the complemented literals. Each input drives a true literal line and a complement literal line. A cube that needs an input at 1 places a crosspoint on the complement line, so the product line falls when that input is 0. A cube that needs 0 places it on the true line. A product line stays high only when no connected literal is high, which is the AND of the cube's literals.

The OR plane is a second NOR plane followed by output inverters. Each product line passes two inverters to its product buffer, which gates one crosspoint on each OR line that the cube drives. An OR line falls when any connected product buffer is high, and its output inverter then raises OUT.

Every product column and every OR row has one precharge pfet_01v8_hvt and one foot nfet_01v8 on its clock. The foot keeps the precharge free of crowbar current whatever the inputs are. Every product line and every OR line also has a weak pfet_01v8_hvt keeper, which holds a line that should stay high against the leakage of its off crosspoints while a slow clock stays high. The product keeper is gated by the first inverter of the product buffer. The OR keeper is gated by a small inverter of its own, so that its fight does not depend on the load on OUT.

The AND plane evaluates on clk_and, the clock buffered by the clock driver. The OR plane evaluates on clk_or, which the delay chain delays on its rising edge only. Each chain stage is a NAND with CLK followed by an inverter, and the chain ends in an AND with CLK, so clk_or falls within one stage of CLK falling. The OR plane therefore starts to precharge no later than the AND plane.

Each input passes a latch that is transparent while CLK is low. An input that moved while the AND plane evaluates would discharge a product line that cannot recover, so with the latch an input needs only setup and hold around the rising edge of CLK.

The macro's function is OUT[o] = CLK & (p1 | p2 | ...), with each product taken over the inputs latched at the rising edge of CLK. Every output returns to 0 in every precharge phase. An output is valid once CLK has been high for the CLK to OUT rising delay. A block that samples the outputs while CLK is high therefore needs CLK high for that delay plus its own setup, which is longer than the least CLK high width. At the least CLK low width an output that was 1 can still be falling when CLK rises again.

## Signals and phases

| Signal | Meaning | Precharge (CLK low) | Evaluation (CLK high) |
|---|---|---|---|
| CLK | macro clock pin | low | high |
| IN<i> | macro input pin | may change, the latch is transparent | may change, the latch holds the value it had when CLK rose |
| clk_and | buffered clock of the AND plane | low | high |
| clk_or | delayed clock of the OR plane | low | high after the AND plane has evaluated |
| lit_t<i>, lit_c<i> | true and complement literal lines | follow IN<i> | held |
| prod<p> | product line | high | stays high only if no connected literal is high |
| prod_buf<p> | product line after the two inter-plane inverters | high | follows prod<p> |
| sum<o> | OR line | high | low if any connected prod_buf is high |
| OUT<o> | output after the output inverter | low | OR of its products |

The inner nets keep these names in the macro's netlist, so a testbench probes them as `v(xdut.clk_or)` for an instance `Xdut`.

## Ports

The macro `uplatile_pla_<case>` takes its name from the personality file. Its ports are in this fixed order.

| Port | Direction | Meaning |
|---|---|---|
| IN0 to IN<n-1> | input | the personality's inputs in the order of `.i` and `.ilb` |
| CLK | input | clock. Low precharges, high evaluates |
| OUT0 to OUT<m-1> | output | the personality's outputs in the order of `.o` and `.ob` |
| VPWR | supply | power, which the macro also ties to its nwells |
| VGND | supply | ground, which the macro also ties to its substrate |

The first case is `tests/cases/wake_4x6x3.pla`, the wake controller of a sensor. Its macro is `uplatile_pla_wake_4x6x3`.

| Port | Name in the personality |
|---|---|
| IN0 | motion |
| IN1 | tilt |
| IN2 | tap |
| IN3 | timer |
| OUT0 | wake |
| OUT1 | alert |
| OUT2 | log |

## Tiles

Each tile is a SPICE subcircuit in `cells/`, generated by `uplatile.pla.tiles` and written there with `python -m uplatile.pla tiles tests/cases/wake_4x6x3.pla`. Every device is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt at L 0.15 um unless the table says otherwise. Tiles carry no areaid.standardc, so no device is narrower than 0.42 um and none is a special_ device. The bodies of the nfets are on VGND and those of the pfets on VPWR.

| Tile | Ports | Devices (W in um) |
|---|---|---|
| `uplatile_pla__input_driver` | D CLK LIT_T LIT_C VPWR VGND | a clock inverter (0.42 and 0.42), a pass gate from D open while CLK is low, a storage inverter (0.42 and 0.84), a feedback inverter and pass gate open while CLK is high (0.42 each), and two literal drivers (0.42 and 0.84) |
| `uplatile_pla__and_present` | PROD LIT FOOT VGND | one nfet of 0.42 from PROD to FOOT, gate on LIT |
| `uplatile_pla__and_empty` | PROD LIT FOOT VGND | none |
| `uplatile_pla__or_present` | SUM PROD_BUF FOOT VGND | one nfet of 0.42 from SUM to FOOT, gate on PROD_BUF |
| `uplatile_pla__or_empty` | SUM PROD_BUF FOOT VGND | none |
| `uplatile_pla__precharge_column` | LINE FOOT CLK VPWR VGND | precharge pfet of 0.84 and foot nfet of 0.84, both on CLK |
| `uplatile_pla__precharge_row` | LINE FOOT CLK VPWR VGND | as the column's |
| `uplatile_pla__interplane_buffer` | PROD PROD_N PROD_BUF VPWR VGND | two inverters (0.42 and 0.84), and the product keeper, a pfet of W 0.42 and L 0.8 gated by PROD_N |
| `uplatile_pla__or_keeper` | SUM SUM_N VPWR VGND | a small inverter (0.42 and 0.42), and the OR keeper, a pfet of W 0.42 and L 0.8 gated by SUM_N |
| `uplatile_pla__output_inverter_<s>` | A Y VPWR VGND | s fingers of the unit inverter (0.42 and 0.84) |
| `uplatile_pla__clock_driver_<s>` | A Y VPWR VGND | the unit inverter, then an inverter of s fingers |
| `uplatile_pla__delay_stage` | A CLK Y VPWR VGND | a NAND of A and CLK (0.42 each), then the unit inverter |
| `uplatile_pla__delay_and` | A CLK Y VPWR VGND | a NAND of A and CLK, then an inverter of 2 fingers on clk_or |
| `uplatile_pla__tap` | VPWR VGND | none. It ties the macro's wells |

The keepers are W 0.42 um and L 0.8 um. A 0.42 um pfet_01v8_hvt with L between 0.4 and 0.55 um is anomalously strong at ss, and one of L 0.6 um stops ngspice at ss with a model parameter error, so the keeper length lies above both. `tests/test_pla_tiles.py` solves every tile geometry at the five process sections and holds the keeper's on current under a quarter of the pull-down it fights at ss and fs.

The first macro uses `uplatile_pla__clock_driver_3` and `uplatile_pla__output_inverter_1`, the sizes that logical effort gives for its loads (see Sizing).

## Logic tiles

The five tiles with logic are drawn and signed off on their own. They are the input driver, the output inverter, the clock driver, the delay stage and the chain's final AND. The plane tiles are described in the next section.

The generators are in `uplatile/tiles/`, and `uplatile.tiles.GENERATORS` lists the tiles that the first macro uses. They draw with the primitives in `uplatile/drawing.py`, which the row cells share. `make` draws each tile into `build/gds/`, writes its LEF, CDL and Verilog into `build/views/`, extracts it with `signoff extract` and characterises it into the library's Liberty files.

### Frame

Every logic tile sits in the same frame, `uplatile/tiles/frame.py`, so that the macro can stack and abut tiles without routing between them.

| Feature | Value |
|---|---|
| Height | 2.72 um, eight tracks, which is two rows of the planes |
| Width | a whole number of 0.46 um sites |
| VGND | met1 from the bottom edge up to 0.3 um, over li1 up to 0.265 um |
| VPWR | met1 from 0.3 um below the top edge, over li1 |
| nwell and hvtp | from 1.36 um to the top edge, over the whole width |
| Well ties | a ptap to VGND and an ntap to VPWR in a tap column at the left edge |
| Outline | every shape lies inside it, so the LEF size is the outline |
| areaid.standardc | none, so every nfet is 0.42 um or wider and the kit's full rules apply |

Tiles in a column are placed flipped in turn, as rows are. Two tiles that meet at a rail form a met1 rail 0.6 um wide, and the rail contacts of both keep the mcon spacing. The macro's drc covers every abutment that the first macro uses.

### Ports

Each port meets an edge at a fixed place, so that the macro connects tiles by abutment. Heights are from the tile's bottom edge and places from its left edge. The two plane rows of a tile are centred at 0.68 um and 2.04 um.

| Tile | Port | Layer | Place |
|---|---|---|---|
| `uplatile_pla__input_driver` | D | met2 | left edge, at 1.36 um |
| | CLK | met2 | across the tile from the bottom edge to the top edge, at 0.69 um |
| | LIT_T | met1 | right edge, at 0.68 um |
| | LIT_C | met1 | right edge, at 2.04 um |
| `uplatile_pla__clock_driver_3` | A | met2 and met1 | met2 across the tile at 0.69 um, as the input driver's CLK, and met1 from there to the right edge at 2.04 um |
| | Y | met1 | right edge, at 0.68 um |
| `uplatile_pla__delay_stage`, `uplatile_pla__delay_and` | A | met1 | left edge, at 0.68 um |
| | Y | met1 | right edge, at 0.68 um |
| | CLK | met1 | across the tile from the left edge to the right edge, at 2.04 um |
| `uplatile_pla__output_inverter_1` | A | met1 | left edge, at 0.68 um |
| | Y | met2 | right edge, at 1.36 um |
| every tile | VPWR, VGND | met1 | the rails |

The input drivers therefore stack in a column that shares CLK, with the clock driver below them on the same clock line. The clock driver, the delay stages and the final AND abut in a row that shares CLK, and each stage's Y meets the next stage's A.

### Area

| Tile | Sites | Area (um2) | Nearest kit cell | Its area (um2) |
|---|---:|---:|---|---:|
| `uplatile_pla__input_driver` | 12 | 15.014 | sky130_fd_sc_hd__dlxbn_1 | 18.768 |
| `uplatile_pla__output_inverter_1` | 4 | 5.005 | sky130_fd_sc_hd__inv_1 | 3.754 |
| `uplatile_pla__clock_driver_3` | 7 | 8.758 | sky130_fd_sc_hd__buf_4 | 7.507 |
| `uplatile_pla__delay_stage` | 6 | 7.507 | sky130_fd_sc_hd__and2_1 | 6.256 |
| `uplatile_pla__delay_and` | 7 | 8.758 | sky130_fd_sc_hd__and2_2 | 7.507 |

The areas are those of signoff's lvs check. The kit's areas come from its LEF. Each tile carries its own well ties, and the kit's cells do not.

### Timing views

Each logic tile has Liberty at tt and ss in the library's Liberty files, and a Verilog model with a specify block from the tt Liberty. A tile's tables span the slews and loads that the macro gives it, on a grid of 5 by 5 in `uplatile.tiles.GRIDS`, since no other load ever meets it. The tiles are parts of the macro, not cells for synthesis, so the block flow lists `uplatile_pla__*` as cells not to use for abc and for the flow's repairs.

The input driver's Liberty has a latch group (`latch ("IQ","IQ_N")`, data_in D, enable `!CLK`), with LIT_T = IQ and LIT_C = IQ_N. Its arcs are D to each literal through the open latch, CLK falling to each literal, setup and hold of D to CLK rising on a grid of 3 by 3 slews, and the least CLK low width on 3 CLK slews. `uplatile.characterise.sequential` finds each setup, hold and width by a bisection search on the extracted netlist, down to 0.5 ps. It runs in four ngspice sessions a corner, split the same way on any machine, beside the other cells' sessions. A setup search and the hold search whose test it mirrors share their runs for as long as their brackets mirror. The latch works at a figure when both literals settle within 10% of the supply of their right rails and stay there. A literal that leaves that band again is a glitch and counts as a failure, since a glitch while CLK is high would discharge a product line. A CLK high pulse with D steady moves the literals by under 1% of the supply, so the Liberty gives no high pulse width. signoff's arcs check runs the tile at each figure and 30% short of it.

At the middle of the constraint grid (CLK and D slews of 100 ps, LIT loads of 8 fF), the figures of the characterisation at commit a5dae3a are these. Each is the worse of writing 1 and writing 0.

| Figure | tt | ss |
|---|---:|---:|
| setup of D rising (ps) | 131.6 | 192.1 |
| setup of D falling (ps) | 60.6 | 75.9 |
| hold of D rising (ps) | -128.6 | -185.6 |
| hold of D falling (ps) | -60.3 | -75.6 |
| least CLK low width (ps) | 185.3 | 268.8 |

Setup and hold add up to a few picoseconds, since the latch decides at one instant before CLK reaches half the supply. The setup of the macro's inputs adds the settling of the literal lines, which the macro's own Liberty measures.

## Plane tiles

The plane tiles repeat with the personality or fill the macro's bands. They are the AND and OR crosspoints, each present and empty in the same outline, the precharge of a product column and of an OR row with its foot, the inter-plane buffer with the product keeper, the OR keeper with its inverter, and the wire tiles: the macro taps and the two tiles that carry clk_or from the delay chain to the OR rows. [The plane tile datasheet](datasheets/plane_tiles.md) gives each one's picture, ports, devices and size.

A plane tile is signed off in the macro, not alone. A lone crosspoint has no function to characterise, so the plane tiles have a LEF and, where they have devices, a CDL, but no Liberty or Verilog. The column heads carry no tap column of their own, because the tap columns tie their wells. `uplatile.tiles.PLANE` lists the plane tiles whose size is fixed, and `make` writes their LEF and CDL with the other views.

## Macro floorplan

`uplatile.pla.layout` places the tiles of a personality by abutment and draws no routing between them. Every port meets its tile's edge at a fixed place, so each tile connects to its neighbours where their edges touch. The figures that the tiles and the assembler share are in `uplatile/tiles/floorplan.py`.

### Bands

The macro is a stack of bands, each 2.72 um high, from the top down. Bands are flipped in turn, as rows are, so that two bands meet at a rail of one net.

| Band | Orientation | Tiles from the left edge |
|---|---|---|
| one per input, the last input at the top | the first input's band has VGND at its bottom, then they alternate | the input driver, a tap, and two rows of AND crosspoints, the true literal's and the complement's |
| column heads | flipped, VGND at the top, facing the AND plane | the clock driver and a tap that fills the input driver's width, the precharge of each product column, the delay stages and the final AND, and the clock turn |
| inter-plane buffers, two bands | VPWR at both edges | a tap in each band, the inter-plane buffer of each product column, and the clock return under the delay chain |
| one per output, the first output at the top | the first output's band has VPWR at its top, then they alternate | a tap, the OR crosspoints, the precharge of the OR row, the OR keeper, a tap that fills the row, and the output inverter at the right edge |

A product column is 4 sites (1.84 um) wide in every band. A tap column of 2 sites stands at each end of the planes and after every 4 product columns, in every band, so that every device lies within the latch-up distance of a well tie. The input driver's band sets the width of the left column, and the delay chain sets the width of the right. The left column is empty below the column heads.

### Lines

| Line | Layer | Place |
|---|---|---|
| lit_t and lit_c | met1 | y 0.68 of each AND row, from the input driver across the AND plane |
| prod | met2 | x 0.23 of a column, from the top of the AND plane through the column head into the buffer |
| foot of a product column | met2 | x 1.15 of a column, through the AND plane into the column head |
| prod_buf | met2 | x 0.69 of a column, from the buffer down through the OR plane |
| sum and the foot of an OR row | met1 | y 0.68 and 2.04 of the output's band, as drawn, from the OR plane to the row's heads |
| clk_and and CLK | met1 | y 0.68 and 2.04 of the column heads' band, as drawn, from the clock driver through the precharge columns to the delay chain |
| clk_or | met1 and met2 | from the final AND's output through the clock turn and the clock return, down the precharge of every OR row at x 1.15 of that tile |

The CLK pin is the input drivers' shared clock line, which runs down through them on met2 into the clock driver.

### Wells, taps and power

The crosspoints carry no well, rail or tap. The taps are the macro's well ties, and each tap carries a via stack on each rail up to met3. The assembler draws a met3 strap across the whole width over every band boundary and along the top and bottom edges, and these straps are the macro's VPWR and VGND pins, in turn. The rails of one net are joined only by the block's power grid, so signoff's lvs takes the pieces of VPWR and VGND as joined (`joined` in the macro's `[[cell]]`).

The assembler also puts a text label, on the label purpose of its metal, on every inner net that a bench probes: clk_and, clk_or, every lit_t, lit_c, prod, prod_buf and sum. Under a planted layout fault, signoff reaches an inner net only by such a label.

## The first macro

`uplatile_pla_wake_4x6x3` is the macro of `tests/cases/wake_4x6x3.pla`: 4 inputs, 6 products and 3 outputs, with a chain of 2 delay stages, `uplatile_pla__clock_driver_3` and `uplatile_pla__output_inverter_1`.

![uplatile_pla_wake_4x6x3 layout](images/uplatile_pla_wake_4x6x3.png)

The input drivers stand at the top left beside the AND plane, the column heads and the delay chain below them, the inter-plane buffers below those, and the OR plane at the bottom with the OR rows' heads and output inverters at the right. The pictures below show the top left corner of the AND plane and the right end of the OR plane up close. `python -m uplatile.pictures --macro build/gds/uplatile_pla_wake_4x6x3.gds` draws all three, with met3 and via2 shown.

![AND plane corner](images/uplatile_pla_wake_4x6x3_and_corner.png)

![OR plane corner](images/uplatile_pla_wake_4x6x3_or_corner.png)

### Pins

Each signal pin is a met2 box at the macro's edge that covers a met2 track of the block (offset 0.23 um, pitch 0.46 um). Places are from the macro's bottom left corner, in um, as `views/lef/uplatile_pla_wake_4x6x3.lef` gives them.

| Pin | Direction | Layer | Edge | Place |
|---|---|---|---|---|
| IN0 | input | met2 | left | y 17.58 to 17.81 |
| IN1 | input | met2 | left | y 20.30 to 20.57 |
| IN2 | input | met2 | left | y 23.02 to 23.33 |
| IN3 | input | met2 | left | y 25.74 to 26.09 |
| CLK | input | met2 | top | x 0.59 to 0.79 |
| OUT0 | output | met2 | right | y 6.57 to 6.90 |
| OUT1 | output | met2 | right | y 3.81 to 4.18 |
| OUT2 | output | met2 | right | y 1.05 to 1.46 |
| VPWR, VGND | inout | met3 | left to right | a strap over each band boundary, in turn, 0.6 um wide, and 0.3 um along the top and bottom edges |

The LEF is CLASS BLOCK. Its obstructions cover li1 and met1 over the whole outline, and met2 and met3 over all of it but a clearance of 0.14 um around each pin of that layer, with any drawn metal in that clearance.

### Area

The macro is 64 sites by 80 tracks, 29.44 um by 27.2 um, 800.77 um2 (signoff's lvs figure). The tiles cover 615.59 um2 of it. The rest is the left column below the input drivers and the right column above the OR rows, which the floorplan leaves empty.

| Part | Tiles | Area (um2) |
|---|---:|---:|
| taps, tap fills and the clock turn | 34 | 115.11 |
| AND crosspoints, present and empty | 48 | 120.12 |
| OR crosspoints, present and empty | 18 | 90.08 |
| input drivers | 4 | 60.06 |
| inter-plane buffers | 6 | 60.06 |
| clock return | 1 | 55.05 |
| column heads | 6 | 30.03 |
| OR row heads, keepers and output inverters | 9 | 52.54 |
| clock driver and delay chain | 4 | 32.53 |

The thesis estimates a PLA's area by its equation 3.11 (section 3.4): the pull-up and pull-down cells of every product and output, a buffer for each literal, output and product line, and a crosspoint tile for each place of both planes, plus an overhead for placing them together. With the macro's own tiles (a column head of 5.0048 um2, the output inverter of 5.0048 um2 as the buffer, the AND crosspoint of 2.5024 um2) that gives 45.04 + 115.11 + 165.16 = 325.31 um2 before the overhead. The drawn macro is 2.46 times that. The equation leaves out what this macro adds for its sleep and its timing: the input latches, the keepers, the delay chain and the OR crosspoint twice the AND crosspoint's height, the tap columns that tie every device within the latch-up distance, and the empty corners of the floorplan.

### Timing and power

These figures come from the macro's Liberty files in `views/lib/`, which `make views` wrote from ngspice on the netlist that `signoff extract` writes, by `python -m uplatile.characterise` on commit 1dce9cf. Delays and slews are at a CLK slew of 0.1 ns and an OUT load of 12.873 fF, the centre of the grid, each at the slowest input vector. Setup and hold are at CLK and input slews of 0.045 ns, the least point of their grid, as the worse of the four inputs.

| Figure | tt, 25 C, 1.8 V | ss, 100 C, 1.6 V |
|---|---:|---:|
| CLK to OUT rising, OUT0 / OUT1 / OUT2 (ps) | 864.7 / 850.1 / 843.1 | 1392.9 / 1366.1 / 1352.9 |
| CLK to OUT falling, OUT0 / OUT1 / OUT2 (ps) | 537.1 / 521.9 / 509.9 | 841.4 / 817.2 / 799.2 |
| OUT rising slew, OUT0 (ps) | 186.0 | 266.8 |
| setup of an input rising / falling (ps) | 92.6 / 54.1 | 161.2 / 84.3 |
| hold of an input rising / falling (ps) | -91.0 / -51.6 | -155.6 / -73.1 |
| least CLK high width, shorter than CLK to OUT rising (ps) | 809.7 | 1302.8 |
| least CLK low width, an output can still be falling at its end (ps) | 548.0 | 820.9 |
| capacitance of CLK / of each input (fF) | 27.03 / 5.04 to 5.05 | 26.55 / 5.08 to 5.09 |
| leakage, mean of the cell (pW) | 125.4 | 205.4 |
| leakage over its five states (pW) | 96.9 to 164.7 | 171.4 to 231.7 |

The delay tables span CLK slews of 0.02 to 0.5 ns and OUT loads of 2 to 50 fF, 5 by 5. The slowest vector of each arc is found at the centre of the grid and confirmed at its four corners, and a corner that disagrees takes its own slowest. Setup and hold are searched on 2 by 2 slews of 0.045 and 0.22 ns, over every vector in which the input decides an output. Setup grows to 221.8 ps at tt and 301.5 ps at ss at the slowest slews, since it holds the settling of the literal lines. The pulse widths are searched at a CLK slew of 0.1 ns over all 16 vectors. signoff's arcs check ran on these files in a scratch configuration of the macro alone and passed every delay, slew, setup, hold, capacitance and leakage item at tt and ss. It does not simulate the high width, and notes that no allowed input sequence shows it. It found the macro still working 30% short of the low width, which `signoff/pending` lists: the search's rule, every buffered product line and output back within 10% of its level, is stricter than the check's, which allows an output that should stand to move by half its swing and asks for under 1% push-out.

### Characterisation time

The macro's characterisation runs in 6 ngspice sessions a corner, beside the other cells' sessions. The first holds the delay tables, the vector picks, the capacitance and the leakage, and the others share the nine searches. `python -m uplatile.characterise` prints each session's time and the macro's total.

| Run | Wall | ngspice time, tt | ngspice time, ss |
|---|---:|---:|---:|
| macro alone on 8 cores, commit 1dce9cf | 417 s | 1188 s | 1457 s |

On this machine with 8 cores, the macro and the other cells fit the 10 minutes that the architecture gives the characterisation, since the longest session took 411 s and the ngspice time of everything, about 3400 s, spreads over the 8 workers. That is a sum, not a run of everything from an empty store. On 2 cores the same sum gives about 28 minutes, over that budget: the macro alone takes 44 core-minutes against the 20 for everything. The searches take most of it, since each input's setup and hold is found at every vector that it decides. 2 cores were not run.

## Personality format

A personality is a Berkeley PLA file of type fd. The reader, `uplatile.pla.read`, takes these lines.

| Line | Meaning |
|---|---|
| `.i N` | number of inputs, required |
| `.o N` | number of outputs, required |
| `.ilb NAMES` | names of the inputs, optional |
| `.ob NAMES` | names of the outputs, optional |
| `.p N` | number of cube rows, optional. The rows are counted where it is absent |
| `.type fd` | optional. No other type is taken |
| cube row | an input part of N characters and an output part of N characters |
| `.e` or `.end` | end of the file, required |
| `# text` | a comment, at the start of a line only |

| Character | In the input part | In the output part |
|---|---|---|
| `1` | the input must be 1 | the cube drives the output, and a crosspoint is placed |
| `0` | the input must be 0 | the cube does not drive the output |
| `-` | don't care | don't care of type fd. No crosspoint is placed, and the proof compares with the ON-set |
| `~` | refused | the cube does not drive the output |

The reader refuses, with the file name and the line number, a cube of the wrong width, a character outside these sets, a `.p` that disagrees with the rows, a missing `.i` or `.o`, a `.type` other than fd, names whose count differs from `.i` or `.o`, a repeated directive, an unknown directive, text after `.e`, a file with no cube rows and an empty file. Its docstring gives the few rules it adds to the espresso manual. The netlist writer also refuses a personality with an output that no cube drives.

The evaluator, `uplatile.pla.evaluate`, gives every output for any input vector. It is the reference that every functional bench compares with. `tests/test_pla_fixtures.py` checks it over every input vector of the four Berkeley fixtures in `tests/fixtures/berkeley-pla/` and of the first case against Yosys evaluating the same cubes written as BLIF.

## Building the macro

| Command | What it does |
|---|---|
| `make pla` | writes the macro's netlist `build/pla/uplatile_pla_wake_4x6x3.cdl`, sized by logical effort |
| `python -m uplatile.pla netlist CASE` | the same for any personality |
| `python -m uplatile.pla tiles CASE` | writes every tile's schematic into `cells/`, with the drivers sized for CASE |
| `make pla-study` | proves the first macro on its schematic and writes `doc/pla_schematic.md` |
| `make macro-gds` | draws the first macro alone into `build/gds/uplatile_pla_wake_4x6x3.gds`, with its tiles in `build/pla/tiles/`, as the planted fault's build does |
| `python -m uplatile.pla gds CASE` | the same for any personality |
| `python -m uplatile.pla views CASE --to FOLDER` | draws the macro and writes its LEF and CDL into FOLDER, `build/views` by default |

The netlist writer, `uplatile.pla.netlist`, writes the macro from the personality and the tile schematics alone and never reads a layout. The netlist holds every tile subcircuit it uses, then the macro. `make` writes it with the library, and `make docs` renews the study page. The macro's layout comes from the assembler, and its CDL in `views/cdl/` from the netlist writer, so signoff's lvs compares two descriptions made apart.

## Sizing

The clock driver and the output inverter are sized by logical effort, as in sections 4.1.1 and 4.1.2 of the thesis. Each path is sized from its load back with one stage effort, and its first stage's input is fixed. Where that effort falls under 2 in a path of three stages or more, the stage ahead of the last is held at a fan-out of 4, as the thesis's table 4.2 does. In a path of two stages the stage ahead of the last is the fixed first stage, so the basic sizes stand. No stage is smaller than the unit tile inverter, and each size is rounded to whole fingers of it.

| Path | Stages | Load |
|---|---|---|
| clock | the unit inverter on CLK, then the clock driver's last inverter | clk_and by equation 3.5, and the delay chain's first stage |
| output | the OR row pulled down from clk_or, then the output inverter | 12.873 fF on OUT, the load of the library's specify delays |

The line loads follow the thesis's equations 3.5 to 3.9 at planned pitches: a product column of 1.84 um, a literal row of 1.36 um and an OR row of 1.36 um. The port capacitances come from ngspice on the tile schematics, and the wire capacitance per um from the kit platform's `setRC.tcl`. tau_int and R_eff are fitted on the schematic of `uplatile_pla__output_inverter_1` at five loads per corner, and the study page sets the predicted delay of each driver beside its simulated delay.

These are starting sizes. The inverter tile is now drawn and extracted, but the fit has not been repeated on it. Once the macro is extracted, tau_int and R_eff are refitted on the extracted inverter tile and the drivers are sized again.

## Delay chain and race margin

The rising margin is the time from the last discharging prod_buf falling through 10% of VDD to clk_or rising through 10% of VDD. The falling margin is the time from clk_or falling through 10% of VDD after CLK falls to the first prod_buf rising again through 10% of VDD. Both are the least over every vector and product. t_e is the longest time from CLK rising through 50% to an output that should be 1 rising through 50%. t_p is the longest time from CLK falling through 50% to a discharged prod_buf rising again through 50%. The locked specification asks for both margins to be positive, at least 1 ps, and for the rising margin to be at least 10% of t_e, at tt and ss.

The chain is to have the fewest stages that meet those rows at tt and ss. The count in `uplatile.pla.netlist.DELAY_STAGES`, two, is a starting point from the schematic. On the extracted macro the two-stage chain gives a negative rising margin at tt and at ss, so the race row fails until the count is settled there.

## Benches

Both benches are commands in `benches/pla.py` that `signoff` runs on the macro's netlist. Each runs one transient of 16 clock cycles in one ngspice session, one cycle for each input vector in counting order, with each output loaded by 12.873 fF.

| Setting | Value |
|---|---|
| CLK low and high | 2.5 ns each, until the period bench sets them |
| CLK and input edges | 50 ps, 0 to 100% |
| Input change | 100 ps after CLK starts to rise, so every cycle also shows that the latch holds |
| Output read | 10 ps before CLK starts to fall, against 50% of VDD |

| Bench | Prints | Locked bound |
|---|---|---|
| vectors | `mismatches`, output bits that differ from the evaluator | 0 |
| vectors | `vectors_run`, cycles read | at least 16 |
| race | `rise_margin_ps` | at least 1 ps |
| race | `rise_margin_pct`, the rising margin as a share of t_e | at least 10% |
| race | `fall_margin_ps` | at least 1 ps |
| race | `evaluate_ps` (t_e) and `precharge_ps` (t_p) | reported |

The benches are not yet entries of the macro's `[[cell]]` in `signoff/uplatile.toml`, which runs on its layout. For the schematic, `python -m uplatile.pla study` writes a working copy of the configuration, `build/pla/stages_N/schematic.toml`, that lists the macro with `layout = ""` and the two benches, and runs `signoff sim CONFIG race --schematic` on it. You can run a bench yourself the same way, as `signoff sim build/pla/stages_2/schematic.toml vectors --schematic --corner tt`.

`tests/test_pla_bench.py` writes the netlist as `make pla` does and simulates it over the 16 vectors at tt with ngspice, so that a fault in the netlist writer fails the tests.

## Figures on the schematic

These figures come from `make pla-study` (`python -m uplatile.pla study tests/cases/wake_4x6x3.pla`) on commit fbeceaf. Its page `doc/pla_schematic.md` gives every stage count. The schematic holds no wire and no junction capacitance.

| Figure | tt | ss |
|---|---:|---:|
| Rising margin, 2 stages (ps) | 65.0 | 119.1 |
| Rising margin as a share of t_e, 2 stages (%) | 12.2 | 14.1 |
| Falling margin, 2 stages (ps) | 47.1 | 61.9 |
| t_e, 2 stages (ps) | 532.6 | 844.2 |
| t_p (ps) | 244.9 | 369.5 |
| Rising margin, 1 stage (ps) | 8.5 | 23.7 |
| Rising margin as a share of t_e, 1 stage (%) | 1.8 | 3.2 |
| Mismatches over 16 vectors, 2 stages | 0 | 0 |

Two stages are the fewest that meet the rows at tt and ss, and one stage misses the share at both corners. The study also runs each netlist with a capacitor on every line for the wire and crosspoint junctions that the schematic lacks, from the same equations at the planned pitches. With that wiring two stages keep only 5.2% at tt and 6.2% at ss, and three stages give 13.7% and 14.9%. The wiring still to come may therefore take about 7 to 8 points of the share, about 34 ps at tt and 60 ps at ss, and the extracted macro will likely need a third stage.

## Not built yet

| Part | Comes with |
|---|---|
| a least CLK low width that signoff's arcs check finds to be the edge (see Timing and power) | a search whose rule follows the check's |
| the vectors rows on the extracted macro, the race rows that fail there with two stages, the chain count settled there, and the `short_delay_chain` fault | the proof of the extracted macro |
| the period and sleep benches, and the comparison with the same personality built from sky130_fd_sc_hd | the proof of the extracted macro |
| the macro placed in the block of row cells | the macro in the routed block |
