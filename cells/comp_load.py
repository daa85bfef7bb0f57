# ============================================================================
#  comp_load.py    Diode loads of the first stage
# ============================================================================

from todas.cell import Cell, Isolation, Mos

# Long diodes hold the first stage's gain near two and a half, so its output never
# rails at the auto-zero for any offset of the pair and never latches.
UNIT = Mos("nfet_01v8", w=0.42, l=16.0)

CELL = Cell("comp_load", pins=["D1B", "D1", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS"))
CELL.group("ma1", UNIT, count=2, d="D1B", g="D1B", s="VSS", b="VSS")
CELL.group("ma2", UNIT, count=2, d="D1", g="D1", s="VSS", b="VSS")
CELL.match(["ma1", "ma2"], pattern="common_centroid", dummies="ring")
