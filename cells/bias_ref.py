# ============================================================================
#  bias_ref.py    Self-biased 100 nA reference block
# ============================================================================

from todas.block import Block, Isolation, cell

BLOCK = Block("bias_ref", pins=["VDD", "VSS", "VBN", "VBP"],
              isolation=Isolation(guard_ring=True, supply="VSS"))
BLOCK.instance("res", cell("bias_res"), row=0, NR="NR", NM="NM", VSS="VSS")
BLOCK.instance("core", cell("bias_core"), row=0, VDD="VDD", VSS="VSS", VBN="VBN", VBP="VBP", NR="NR", NM="NM")
BLOCK.deep_nwell(["core"], well="VDD")
