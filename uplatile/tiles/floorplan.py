"""PLA macro floorplan"""

# The figures that the plane tiles and the assembler share, in um (doc/pla.md, "Macro floorplan").

# Sites of every column tile: AND and OR crosspoints, precharge_column, interplane_buffer
COLUMN_SITES = 4

# Centres of the met2 lines in a column, from the column's left edge
PROD_X = 0.23
PROD_BUF_X = 0.69
FOOT_X = 1.15

# Width of every met1 lane and met2 line where it crosses a tile's edge
LINE_WIDTH = 0.2

# Height of the AND crosspoint, one literal row
AND_HEIGHT = 1.36

# Sites of a tap column in the planes, and the product columns between two tap columns
TAP_SITES = 2
TAP_EVERY = 4

# Places of clk_or on met2, from the tile's left edge, on the 0.46 um grid offset by 0.23 um
PRECHARGE_ROW_CLOCK_X = 1.15
CLOCK_TURN_X = 0.23
