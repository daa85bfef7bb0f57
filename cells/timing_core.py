# ============================================================================
#  timing_core.py    C_T stacked over R_T and R_REP
# ============================================================================

from todas.cell import Cap, Cell, Isolation, Res

# 16 segments a chain give 1.0 Mohm at tt (2000 (l - 0.0592) / (w - 0.056)
# ohm of body and 184 ohm of heads each). 34 units of 4 um give
# 34 x 2 x 4.15 x 4.15 fF = 1.17 pF, which holds the span at ff with the
# comparator in place.
SEGMENT = Res("res_xhigh_po", w=0.69, l=19.815)
UNIT = Cap("cap_mim_m3_1", w=4.0, l=4.0)

# The tiler turns the MiM array a quarter clockwise, so that its connections
# leave above the resistor array. Its rows therefore run along the resistor
# columns, and two rows of 17 fit within the 98 um of the segments.
CAP_ROWS = ["D" * 19] + ["D" + "C" * 17 + "D"] * 2 + ["D" * 19]

CELL = Cell("timing_core", pins=["CT", "IIN", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS"))
CELL.group("rt", SEGMENT, count=16, p="CT", n="VSS")
CELL.group("rrep", SEGMENT, count=16, p="IIN", n="VSS")
CELL.group("ct", UNIT, count=34, top="CT", bottom="VSS")
CELL.match(["rt", "rrep"], pattern="common_centroid", dummies="ring")
CELL.match(["ct"], pattern="explicit", rows=CAP_ROWS, legend={"C": "ct", "D": None})
