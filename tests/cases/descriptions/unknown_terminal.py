# ============================================================================
#  unknown_terminal.py    Mirror with a terminal that MOS units lack
# ============================================================================

from todas.cell import Cell, Isolation, Mos

UNIT = Mos("nfet_01v8", w=1.5, l=4.0)

CELL = Cell("unknown_terminal", pins=["IN", "OUT", "VSS"], isolation=Isolation(guard_ring=True))
CELL.group("ref", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
CELL.group("out", UNIT, count=2, d="OUT", g="IN", s="VSS", b="VSS", x="IN")
CELL.match(["ref", "out"], pattern="common_centroid", dummies="ring")
