# ============================================================================
#  mirror_chain.py    PMOS bias mirror folded into an NMOS mirror
# ============================================================================

from todas.block import Block, Isolation, cell

BLOCK = Block("mirror_chain", pins=["VDD", "VSS", "IREF", "OUT1", "OUT2"],
              isolation=Isolation(guard_ring=True, supply="VSS"))
BLOCK.instance("source", cell("mirror_p_bias"), row=1,
               VDD="VDD", IN="IREF", OUT1="FOLD", OUT2="OUT2", VSS="VSS")
BLOCK.instance("sink", cell("mirror_n_1to1"), row=0, VSS="VSS", OUT="OUT1", IN="FOLD")
