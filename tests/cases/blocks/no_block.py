# ============================================================================
#  no_block.py    Block description that names its block CHAIN
# ============================================================================

from todas.block import Block, Isolation, cell

CHAIN = Block("no_block", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
CHAIN.instance("sink", cell("mirror_n_1to1"), row=0, IN="IN", OUT="OUT", VSS="VSS")
