# ============================================================================
#  bias_core.py    Self-biased reference devices with start-up
# ============================================================================

from todas.cell import Cell, Isolation, Mos

UNIT_N  = Mos("nfet_01v8", w=0.42, l=4.0)
UNIT_P  = Mos("pfet_01v8", w=0.42, l=4.0)
START_N = Mos("nfet_01v8", w=0.42, l=1.0)
CAP_N   = Mos("nfet_01v8", w=3.0, l=2.0)
CAP_P   = Mos("pfet_01v8", w=3.0, l=2.0)

# The W 0.42 L 4 unit is the device that every mirror of the encoder
# copies. Each device of the beta multiplier is four units, two in parallel
# over two in series, which keeps the unit's W/L at four times its area: with
# single units the mismatch of the two pairs spread the reference current by
# 16 % (one sigma), and the reset width and comparator latency with it. The
# start-up pull-up is six units in series, since a single pfet of L 20 falls
# in a bin whose ss parameters ngspice rejects.
PULL_UP = [f"up{index}" for index in range(6)]
PFETS   = ["p1", "p1s", "p2", "p2s", "cp"] + PULL_UP

CELL = Cell("bias_core", pins=["VDD", "VSS", "VBN", "VBP", "NR", "NM"],
            isolation=Isolation(guard_ring=True, supply="VSS", wells={name: "VDD" for name in PFETS}))

# beta multiplier, 1:4 with the resistor under the wide side; each device
# is an upper pair over a lower pair
CELL.group("n1", UNIT_N, count=2, d="VBN", g="VBN", s="N1M", b="VSS")
CELL.group("n1s", UNIT_N, count=2, d="N1M", g="VBN", s="VSS", b="VSS")
CELL.group("n2", UNIT_N, count=8, d="VBP", g="VBN", s="N2M", b="VSS")
CELL.group("n2s", UNIT_N, count=8, d="N2M", g="VBN", s="NR", b="VSS")
CELL.group("p1", UNIT_P, count=2, d="VBN", g="VBP", s="P1M", b="VDD")
CELL.group("p1s", UNIT_P, count=2, d="P1M", g="VBP", s="VDD", b="VDD")
CELL.group("p2", UNIT_P, count=2, d="VBP", g="VBP", s="P2M", b="VDD")
CELL.group("p2s", UNIT_P, count=2, d="P2M", g="VBP", s="VDD", b="VDD")

# start-up: SU stays high while VBN is low and turns the starter on, which
# pulls VBP down until the mirror of VBN wins over the long pull-up. The
# starter returns through the lower half of the resistor, whose tap must be
# a pin to be labelled; it is off in operation, so no current joins R there.
nets = ["SU"] + [f"SU{index}" for index in range(1, len(PULL_UP))] + ["VDD"]
for index, name in enumerate(PULL_UP):
    CELL.group(name, UNIT_P, count=1, d=nets[index], g="VBN", s=nets[index + 1], b="VDD")
CELL.group("sd", UNIT_N, count=2, d="SU", g="VBN", s="VSS", b="VSS")
CELL.group("st", START_N, count=1, d="VBP", g="SU", s="NM", b="VSS")

# bias lines held to their rails at ripple frequencies
CELL.group("cn", CAP_N, count=1, d="VSS", g="VBN", s="VSS", b="VSS")
CELL.group("cp", CAP_P, count=1, d="VDD", g="VBP", s="VDD", b="VDD")

CELL.row(["n2"])
CELL.row(["n2s"])
CELL.row(["cn", "n1", "n1s", "sd", "st"])
CELL.row(["p1", "p1s", "p2", "p2s"])
CELL.row(["cp"] + PULL_UP)
