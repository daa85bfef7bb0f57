# ============================================================================
#  bias_tree.py    Mirror chain with a second NMOS sink beside it
# ============================================================================

import pathlib

from todas.block import Block, Isolation, block, cell

HERE = pathlib.Path(__file__).resolve().parent

BLOCK = Block("bias_tree", pins=["VDD", "VSS", "IREF", "OUTA", "OUTB", "OUTC"],
              isolation=Isolation(guard_ring=True, supply="VSS"))
BLOCK.instance("chain", block("mirror_chain", folder=HERE), row=0,
               VDD="VDD", VSS="VSS", IREF="IREF", OUT1="OUTA", OUT2="OUTB")
BLOCK.instance("sink", cell("mirror_n_1to1"), row=0, IN="OUTB", OUT="OUTC", VSS="VSS")
BLOCK.deep_nwell(["sink"], well="VDD")
