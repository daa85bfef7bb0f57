# ============================================================================
#  comp_pair.py    PMOS input pair of the comparator
# ============================================================================

from todas.cell import Cell, Isolation, Mos

# The offset is stored behind the first stage, so the pair is sized for its
# load on CT and its speed, not for area. Its well is the filtered VW.
UNIT = Mos("pfet_01v8", w=2.0, l=1.0)

CELL = Cell("comp_pair", pins=["G1", "G2", "D1B", "D1", "TAIL", "VW", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS", wells={"m1": "VW", "m2": "VW"}))
CELL.group("m1", UNIT, count=2, d="D1B", g="G1", s="TAIL", b="VW")
CELL.group("m2", UNIT, count=2, d="D1", g="G2", s="TAIL", b="VW")
CELL.match(["m1", "m2"], pattern="common_centroid", dummies="ring")
