# ============================================================================
#  comp_well.py    Two-pole low-pass from VDD to the pair's well
# ============================================================================

from todas.cell import Cell, Isolation, Res

SEGMENT = Res("res_xhigh_po", w=0.35, l=20.0)

# each half is about 1 MOhm into MOS capacitors on VWM and VW
CELL = Cell("comp_well", pins=["VDD", "VWM", "VW", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS"))
CELL.group("upper", SEGMENT, count=8, p="VDD", n="VWM")
CELL.group("lower", SEGMENT, count=8, p="VWM", n="VW")
CELL.match(["upper", "lower"], pattern="common_centroid", dummies="ring")
