# ============================================================================
#  loop_outer.py    Block that holds itself through loop_inner
# ============================================================================

import pathlib

from todas.block import Block, Isolation, block

HERE = pathlib.Path(__file__).resolve().parent

BLOCK = Block("loop_outer", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
BLOCK.instance("inner", block("loop_inner", folder=HERE), row=0, IN="IN", OUT="OUT", VSS="VSS")
