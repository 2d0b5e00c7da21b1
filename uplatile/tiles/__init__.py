"""PLA tiles"""

from uplatile.tiles import crosspoints, delay, heads, input_driver, inverters, periphery, taps

# Generators of the tiles that the first macro uses
GENERATORS = {
    "uplatile_pla__input_driver": input_driver.input_driver,
    "uplatile_pla__output_inverter_1": lambda: inverters.output_inverter(1),
    "uplatile_pla__clock_driver_3": lambda: inverters.clock_driver(3),
    "uplatile_pla__delay_stage": delay.delay_stage,
    "uplatile_pla__delay_and": delay.delay_and,
}

# Generators of the plane tiles and wire tiles whose size does not follow the personality. They are signed off
# in the macro, so they get a LEF and a CDL but no Liberty or Verilog.
PLANE = {
    "uplatile_pla__and_present": crosspoints.and_present,
    "uplatile_pla__and_empty": crosspoints.and_empty,
    "uplatile_pla__or_present": crosspoints.or_present,
    "uplatile_pla__or_empty": crosspoints.or_empty,
    "uplatile_pla__precharge_column": heads.precharge_column,
    "uplatile_pla__interplane_buffer": heads.interplane_buffer,
    "uplatile_pla__precharge_row": periphery.precharge_row,
    "uplatile_pla__or_keeper": periphery.or_keeper,
    "uplatile_pla__tap_2": lambda: taps.tap(2),
    "uplatile_pla__tap_2_lanes": lambda: taps.tap(2, lanes=True),
    "uplatile_pla__clock_turn": taps.clock_turn,
}

# Characterisation grids of the logic tiles: input slew in ns (20% to 80%) and load in pF.
# Each spans what the macro gives the tile, not the kit's grid (DR-21).
GRIDS = {
    "uplatile_pla__input_driver": {"slews_ns": (0.02, 0.045, 0.1, 0.22, 0.5),
                                   "loads_pf": (0.002, 0.004, 0.008, 0.015, 0.03)},
    "uplatile_pla__output_inverter_1": {"slews_ns": (0.03, 0.065, 0.13, 0.28, 0.6),
                                        "loads_pf": (0.0005, 0.0016, 0.005, 0.016, 0.05)},
    "uplatile_pla__clock_driver_3": {"slews_ns": (0.02, 0.045, 0.1, 0.22, 0.5),
                                     "loads_pf": (0.005, 0.0095, 0.017, 0.032, 0.06)},
    "uplatile_pla__delay_stage": {"slews_ns": (0.02, 0.04, 0.08, 0.15, 0.3),
                                  "loads_pf": (0.001, 0.0018, 0.0032, 0.0056, 0.01)},
    "uplatile_pla__delay_and": {"slews_ns": (0.02, 0.04, 0.08, 0.15, 0.3),
                                "loads_pf": (0.003, 0.0057, 0.011, 0.021, 0.04)},
}
