# ============================================================================
#  mirror_n_1to3.py    NMOS 1:3 mirror drawn as a T
# ============================================================================

from todas.cell import Cell, Isolation, Mos

UNIT = Mos("nfet_01v8", w=1.5, l=4.0)

CELL = Cell("mirror_n_1to3", pins=["IN", "OUT", "VSS"], isolation=Isolation(guard_ring=True))
CELL.group("ref", UNIT, count=1, d="IN", g="IN", s="VSS", b="VSS")
CELL.group("out", UNIT, count=3, d="OUT", g="IN", s="VSS", b="VSS")
CELL.match(["ref", "out"], pattern="common_centroid", dummies="ring")
