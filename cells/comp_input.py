# ============================================================================
#  comp_input.py    Input switches and well filter capacitors
# ============================================================================

from todas.cell import Cell, Isolation, Mos

SWITCH_N = Mos("nfet_01v8", w=0.42, l=0.55)
SWITCH_P = Mos("pfet_01v8", w=0.42, l=0.55)

# long gate-zero switches, because G1 stands up to 1.4 V above VSS for
# microseconds and their leakage reads as offset
ZERO = Mos("nfet_01v8", w=0.42, l=1.0)

# nfet capacitors with the gate on the filter node, inverted at 1.8 V
FILTER = Mos("nfet_01v8", w=5.0, l=3.0)

# The transmission gates keep their pfets in the quiet VW well, because a
# VDD well on IIN would couple the supply ripple onto its 1 MOhm node.
CELL = Cell("comp_input", pins=["IIN", "CT", "X1", "G1", "G2", "SAN", "SAP", "SBN", "SBP",
                                "PHG", "VWM", "VW", "VSS"],
            isolation=Isolation(guard_ring=True, supply="VSS", wells={"s1ap": "VW", "s1bp": "VW"}))

# X1 to IIN during the reset, to CT after it
CELL.group("s1an", SWITCH_N, count=1, d="X1", g="SAN", s="IIN", b="VSS")
CELL.group("s1ap", SWITCH_P, count=1, d="X1", g="SAP", s="IIN", b="VW")
CELL.group("s1bn", SWITCH_N, count=1, d="X1", g="SBN", s="CT", b="VSS")
CELL.group("s1bp", SWITCH_P, count=1, d="X1", g="SBP", s="CT", b="VW")

# pair gates to VSS early in the reset
CELL.group("sg1", ZERO, count=1, d="G1", g="PHG", s="VSS", b="VSS")
CELL.group("sg2", ZERO, count=1, d="G2", g="PHG", s="VSS", b="VSS")

# well filter
CELL.group("cwm", FILTER, count=2, d="VSS", g="VWM", s="VSS", b="VSS")
CELL.group("cw", FILTER, count=2, d="VSS", g="VW", s="VSS", b="VSS")

CELL.row(["cwm", "sg1", "s1an", "s1bn", "sg2", "cw"])
CELL.row(["s1ap", "s1bp"])
