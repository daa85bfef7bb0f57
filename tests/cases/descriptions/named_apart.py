# ============================================================================
#  named_apart.py    Mirror whose Cell name differs from its file
# ============================================================================

from todas.cell import Cell, Isolation, Mos

UNIT = Mos("nfet_01v8", w=1.5, l=4.0)

CELL = Cell("other", pins=["IN", "OUT", "VSS"], isolation=Isolation(guard_ring=True))
CELL.group("ref", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
CELL.group("out", UNIT, count=2, d="OUT", g="IN", s="VSS", b="VSS")
CELL.match(["ref", "out"], pattern="common_centroid", dummies="ring")
