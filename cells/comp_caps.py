# ============================================================================
#  comp_caps.py    Level-shift and offset-storage capacitors
# ============================================================================

from todas.cell import Cap, Cell, Isolation

UNIT = Cap("cap_mim_m3_1", w=4.0, l=4.0)

# each group in two rows mirrored about the middle, so the centroids meet
ROWS = ["DDD", "D1D", "D2D", "D3D", "D4D", "D4D", "D3D", "D2D", "D1D", "DDD"]

CELL = Cell("comp_caps", pins=["X1", "G1", "IIN", "G2", "D1", "G3", "D1B", "G3B", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS"))
CELL.group("c1", UNIT, count=2, top="G1", bottom="X1")
CELL.group("c2", UNIT, count=2, top="G2", bottom="IIN")
CELL.group("c3", UNIT, count=2, top="G3", bottom="D1")
CELL.group("c3b", UNIT, count=2, top="G3B", bottom="D1B")
CELL.match(["c1", "c2", "c3", "c3b"], pattern="explicit", rows=ROWS,
           legend={"1": "c1", "2": "c2", "3": "c3", "4": "c3b", "D": None})
