# ============================================================================
#  comparator.py    Comparator block with output offset storage
# ============================================================================

from todas.block import Block, Isolation, cell

BLOCK = Block("comparator", pins=["VDD", "VSS", "CT", "IIN", "RSTB", "VBN", "VBP", "OUT"],
              isolation=Isolation(guard_ring=True, supply="VSS"))

# input side, outside the deep n-well
BLOCK.instance("well", cell("comp_well"), row=0, VDD="VDD", VWM="VWM", VW="VW", VSS="VSS")
BLOCK.instance("caps", cell("comp_caps"), row=0, X1="X1", G1="G1", IIN="IIN", G2="G2",
               D1="D1", G3="G3", D1B="D1B", G3B="G3B", VSS="VSS")
BLOCK.instance("input", cell("comp_input"), row=1, IIN="IIN", CT="CT", X1="X1", G1="G1", G2="G2",
               SAN="SAN", SAP="SAP", SBN="SBN", SBP="SBP", PHG="PHG", VWM="VWM", VW="VW",
               VSS="VSS")
BLOCK.instance("pair", cell("comp_pair"), row=1, G1="G1", G2="G2", D1B="D1B", D1="D1",
               TAIL="TAIL", VW="VW", VSS="VSS")

# load, stages and phases in the deep n-well
BLOCK.instance("load", cell("comp_load"), row=2, D1B="D1B", D1="D1", VSS="VSS")
BLOCK.instance("logic", cell("comp_logic"), row=2, VDD="VDD", VSS="VSS", VBN="VBN", VBP="VBP",
               RSTB="RSTB", TAIL="TAIL", D1B="D1B", D1="D1", G3="G3", G3B="G3B", SAN="SAN", SAP="SAP",
               SBN="SBN", SBP="SBP", PHG="PHG", OUT="OUT")
BLOCK.deep_nwell(["load", "logic"], well="VDD")
