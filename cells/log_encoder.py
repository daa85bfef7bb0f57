# ============================================================================
#  log_encoder.py    Logarithmic time-encoding neuron
# ============================================================================

from todas.block import Block, Isolation, block, cell

BLOCK = Block("log_encoder", pins=["VDD", "VSS", "CLK", "IIN", "OUT"],
              isolation=Isolation(guard_ring=True, supply="VSS"))
BLOCK.instance("core", cell("timing_core"), row=0, CT="CT", IIN="IIN", VSS="VSS")
BLOCK.instance("reset", cell("rows_reset"), row=1, VDD="VDD", VSS="VSS", CLK="CLK", VBN="VBN",
               CT="CT", RSTB="RSTB")
BLOCK.instance("comp", block("comparator"), row=1, VDD="VDD", VSS="VSS", CT="CT", IIN="IIN",
               RSTB="RSTB", VBN="VBN", VBP="VBP", OUT="OUT")
BLOCK.instance("bias", block("bias_ref"), row=1, VDD="VDD", VSS="VSS", VBN="VBN", VBP="VBP")
