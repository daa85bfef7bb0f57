# ============================================================================
#  mirror_n_1to1.py    NMOS 1:1 common-centroid mirror in a guard ring
# ============================================================================

from todas.cell import Cell, Isolation, Mos

# Long channel for a low-current mirror: 4 um keeps the output conductance low
# and the unit area large for matching at a few hundred nA to a few uA.
UNIT = Mos("nfet_01v8", w=2.0, l=4.0)

CELL = Cell("mirror_n_1to1", pins=["IN", "OUT", "VSS"],
            isolation=Isolation(guard_ring=True, deep_nwell=False))
CELL.group("ref", UNIT, count=4, d="IN", g="IN", s="VSS", b="VSS")
CELL.group("out", UNIT, count=4, d="OUT", g="IN", s="VSS", b="VSS")
CELL.match(["ref", "out"], pattern="common_centroid", dummies="ring")
