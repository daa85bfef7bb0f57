# ============================================================================
#  loop_inner.py    Block that holds loop_outer, which holds it
# ============================================================================

import pathlib

from todas.block import Block, Isolation, block

HERE = pathlib.Path(__file__).resolve().parent

BLOCK = Block("loop_inner", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
BLOCK.instance("outer", block("loop_outer", folder=HERE), row=0, IN="IN", OUT="OUT", VSS="VSS")
