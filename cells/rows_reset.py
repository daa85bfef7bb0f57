# ============================================================================
#  rows_reset.py    Reset switch and reset-pulse logic in device rows
# ============================================================================

from todas.cell import Cell, Isolation, Mos

# RSTB = NAND(CLK, XB), where XB follows CLK after the delay of DN, a node
# discharged by a starved pull-down into the MOS capacitor CD. Every stage
# that a slow node drives is starved on VBN, so its crossover current stays
# at the bias current.
LOGIC_N = Mos("nfet_01v8", w=0.42, l=0.55)
LOGIC_P = Mos("pfet_01v8", w=0.42, l=0.55)
# W 3.4 rather than 3.0, because the bias copies draw about 9 % more
# against the four-unit diodes of bias_core. At W 3.0 the pulse fell to
# 258 ns at tt and left V0 40 mV lower at ss and 1.62 V; at W 3.4 it is
# back at 284 ns.
DELAY_CAP = Mos("nfet_01v8", w=3.4, l=2.0)

# twice the width of the W 0.42 L 4 bias diode that sets VBN, so each starved
# stage carries twice the reference; the wiring of DN, X and XB adds about as
# much delay as CD does
STARVE = Mos("nfet_01v8", w=0.84, l=4.0)

# W 0.42 L 0.6 gives about 24 kOhm at tt, 25 to 40 ns on C_T with parasitics
SWITCH = Mos("pfet_01v8", w=0.42, l=0.6)

PFETS = ["mpd", "mpb", "mpc", "mpn1", "mpn2", "switch"]

CELL = Cell("rows_reset", pins=["VDD", "VSS", "CLK", "VBN", "CT", "RSTB"],
            isolation=Isolation(guard_ring=True, supply="VSS", wells={name: "VDD" for name in PFETS}))

# delay stage
CELL.group("mpd", LOGIC_P, count=1, d="DN", g="CLK", s="VDD", b="VDD")
CELL.group("mnd", LOGIC_N, count=1, d="DN", g="CLK", s="NS1", b="VSS")
CELL.group("msd", STARVE, count=1, d="NS1", g="VBN", s="VSS", b="VSS")
CELL.group("cd", DELAY_CAP, count=1, d="VSS", g="DN", s="VSS", b="VSS")

# two starved inverters square up DN
CELL.group("mpb", LOGIC_P, count=1, d="X", g="DN", s="VDD", b="VDD")
CELL.group("mnb", LOGIC_N, count=1, d="X", g="DN", s="NS2", b="VSS")
CELL.group("msb", STARVE, count=1, d="NS2", g="VBN", s="VSS", b="VSS")
CELL.group("mpc", LOGIC_P, count=1, d="XB", g="X", s="VDD", b="VDD")
CELL.group("mnc", LOGIC_N, count=1, d="XB", g="X", s="NS3", b="VSS")
CELL.group("msc", STARVE, count=1, d="NS3", g="VBN", s="VSS", b="VSS")

# NAND of CLK and XB drives the switch gate
CELL.group("mpn1", LOGIC_P, count=1, d="RSTB", g="CLK", s="VDD", b="VDD")
CELL.group("mpn2", LOGIC_P, count=1, d="RSTB", g="XB", s="VDD", b="VDD")
CELL.group("mnn1", LOGIC_N, count=1, d="RSTB", g="CLK", s="N4", b="VSS")
CELL.group("mnn2", LOGIC_N, count=1, d="N4", g="XB", s="VSS", b="VSS")

# reset switch from VDD to C_T
CELL.group("switch", SWITCH, count=1, d="CT", g="RSTB", s="VDD", b="VDD")

CELL.row(["msd", "mnd", "cd", "mnb", "msb", "msc", "mnc", "mnn1", "mnn2"])
CELL.row(["mpd", "mpb", "mpc", "mpn1", "mpn2", "switch"])
