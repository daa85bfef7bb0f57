# ============================================================================
#  bias_res.py    Degeneration resistor of the bias reference
# ============================================================================

from todas.cell import Cell, Isolation, Res

# four segments of about 150 kOhm set 100 nA at tt
SEGMENT = Res("res_xhigh_po", w=0.35, l=21.0)

CELL = Cell("bias_res", pins=["NR", "NM", "VSS"], isolation=Isolation(guard_ring=True, supply="VSS"))
CELL.group("upper", SEGMENT, count=2, p="NR", n="NM")
CELL.group("lower", SEGMENT, count=2, p="NM", n="VSS")
CELL.match(["upper", "lower"], pattern="common_centroid", dummies="ring")
