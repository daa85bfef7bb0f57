# ============================================================================
#  comp_logic.py    Comparator tail, gain stages, Schmitt and phases
# ============================================================================

from todas.cell import Cell, Isolation, Mos

LOGIC_N   = Mos("nfet_01v8", w=0.42, l=0.55)
STORE_N   = Mos("nfet_01v8", w=0.42, l=1.1)
LOGIC_P   = Mos("pfet_01v8", w=0.42, l=0.55)
RESTORE_P = Mos("pfet_01v8", w=2.0, l=0.55)
GAIN_N    = Mos("nfet_01v8", w=0.42, l=1.0)
WIDE_N    = Mos("nfet_01v8", w=1.0, l=1.0)
MIRROR_P  = Mos("pfet_01v8", w=0.42, l=1.0)
DELAY_C   = Mos("nfet_01v8", w=1.0, l=1.0)
WEAK_N    = Mos("nfet_01v8", w=0.42, l=2.0)
WEAK_P    = Mos("pfet_01v8", w=0.42, l=2.0)

# one unit of W 0.42 L 4 on VBN or VBP carries the 100 nA reference
SOURCE_N  = Mos("nfet_01v8", w=0.42, l=4.0)
SOURCE_P  = Mos("pfet_01v8", w=0.42, l=4.0)

CELL = Cell("comp_logic", pins=["VDD", "VSS", "VBN", "VBP", "RSTB", "TAIL", "D1B", "D1", "G3", "G3B",
                                "SAN", "SAP", "SBN", "SBP", "PHG", "OUT"],
            isolation=Isolation(guard_ring=True, supply="VSS"))
nrows, prows = [[], []], [[], []]


def add(name, unit, row, count=1, **nets):
    CELL.group(name, unit, count=count, b="VSS" if unit.device == "nfet_01v8" else "VDD", **nets)
    if unit.device == "pfet_01v8":
        CELL.isolation.wells[name] = "VDD"
        prows[row].append(name)
    else:
        nrows[row].append(name)


def inverter(name, a, y, row=1):
    add(f"{name}n", LOGIC_N, row, d=y, g=a, s="VSS")
    add(f"{name}p", LOGIC_P, row, d=y, g=a, s="VDD")


def starved(name, a, y, row=1):
    """Inverter on a slow node, its crossover held to the bias current."""
    add(f"{name}n", LOGIC_N, row, d=y, g=a, s=f"{y}_N")
    add(f"{name}sn", SOURCE_N, row, d=f"{y}_N", g="VBN", s="VSS")
    add(f"{name}p", LOGIC_P, row, d=y, g=a, s=f"{y}_P")
    add(f"{name}sp", SOURCE_P, row, d=f"{y}_P", g="VBP", s="VDD")


def nor(name, a, b, y, row=1):
    add(f"{name}n1", LOGIC_N, row, d=y, g=a, s="VSS")
    add(f"{name}n2", LOGIC_N, row, d=y, g=b, s="VSS")
    add(f"{name}p1", LOGIC_P, row, d=f"{y}_M", g=a, s="VDD")
    add(f"{name}p2", LOGIC_P, row, d=y, g=b, s=f"{y}_M")


# tail of 400 nA and a 100 nA bleed into each load side, so the side that
# the pair turns off keeps its diode biased
add("tail", SOURCE_P, 0, count=4, d="TAIL", g="VBP", s="VDD")
add("bleedb", SOURCE_P, 0, d="D1B", g="VBP", s="VDD")
add("bleed", SOURCE_P, 0, d="D1", g="VBP", s="VDD")

# second stage, two halves each zeroed through its storage switch during
# the reset, so the switches' charge is common to both. A shorted dummy on
# the complement takes back most of that common charge, which the halves'
# gain would otherwise turn into a common-mode step of over a volt. The
# dummy has half the switch's gate area, which leaves the halves a little
# high, near 1 V, and never below the third stage's input range.
add("store", STORE_N, 0, d="G3", g="RST", s="D3")
add("storeb", STORE_N, 0, d="G3B", g="RST", s="D3B")
add("dummy", LOGIC_N, 0, d="G3", g="SAP", s="G3")
add("dummyb", LOGIC_N, 0, d="G3B", g="SAP", s="G3B")
add("m3", GAIN_N, 0, d="D3", g="G3", s="VSS")
add("m3b", GAIN_N, 0, d="D3B", g="G3B", s="VSS")
add("p3", SOURCE_P, 0, count=2, d="D3", g="VBP", s="VDD")
add("p3b", SOURCE_P, 0, count=2, d="D3B", g="VBP", s="VDD")

# third stage compares the two halves on a starved tail
add("m4", WIDE_N, 0, d="D4", g="D3", s="S4")
add("m4b", WIDE_N, 0, d="D4B", g="D3B", s="S4")
add("tail4", SOURCE_N, 0, d="S4", g="VBN", s="VSS")
add("p4", MIRROR_P, 0, d="D4", g="D4B", s="VDD")
add("p4b", MIRROR_P, 0, d="D4B", g="D4B", s="VDD")

# The third stage's low level follows the common mode of D3 and D3B, so a
# pfet stage on a starved sink restores the full swing for the Schmitt.
add("p5", RESTORE_P, 0, d="D5", g="D4", s="D5S")
add("n5", SOURCE_N, 0, count=2, d="D5", g="VBN", s="VSS")

# D5 is held low until OUT is enabled, so a third stage that has not left
# its auto-zero state cannot pass a pulse to OUT. The restore pfet is cut
# from VDD meanwhile: D4 rests low during the reset, and p5 would fight the
# clamp with about 36 uA for the whole pulse.
add("clamp5", LOGIC_N, 0, d="D5", g="EN", s="VSS")
add("cut5", RESTORE_P, 0, d="D5S", g="EN", s="VDD")

# starved Schmitt trigger, its feedback pair weak so that the starved
# stack overcomes it within a few tens of nanoseconds
add("schsp", LOGIC_P, 0, d="SPS", g="VBP", s="VDD")
add("schp1", LOGIC_P, 0, d="SP", g="D5", s="SPS")
add("schp2", LOGIC_P, 0, d="SO", g="D5", s="SP")
add("schfp", WEAK_P, 0, d="SP", g="SO", s="VSS")
add("schsn", LOGIC_N, 0, d="SNS", g="VBN", s="VSS")
add("schn1", LOGIC_N, 0, d="SN", g="D5", s="SNS")
add("schn2", LOGIC_N, 0, d="SO", g="D5", s="SN")
add("schfn", WEAK_N, 0, d="SN", g="SO", s="VDD")

# phases: RST, PHG for the first part of the reset, the input swap with
# break before make after it, and OUT held low for a while after it
inverter("rst", "RSTB", "RST")
add("dlyp", LOGIC_P, 1, d="DN", g="RST", s="VDD")
add("dlyn", LOGIC_N, 1, d="DN", g="RST", s="DN_N")
add("dlys", SOURCE_N, 1, d="DN_N", g="VBN", s="VSS")
add("dlyc", DELAY_C, 1, d="VSS", g="DN", s="VSS")
starved("late", "DN", "LATE")
nor("phg", "RSTB", "LATE", "PHG")
inverter("san1", "RST", "SAP")
inverter("san2", "SAP", "SAN")
inverter("sbd1", "SAN", "RSTD2B")
inverter("sbd2", "RSTD2B", "RSTD2")
nor("sbn", "RST", "RSTD2", "SBN")
inverter("sbp", "SBN", "SBP")
add("keepp", LOGIC_P, 1, d="DM", g="RST", s="DM_P")
add("keeps", SOURCE_P, 1, d="DM_P", g="VBP", s="VDD")
add("keepn", LOGIC_N, 1, d="DM", g="RST", s="VSS")
add("keepc", DELAY_C, 1, count=3, d="VSS", g="DM", s="VSS")
starved("hold", "DM", "EN")
nor("out", "SO", "EN", "OUT")

for row in nrows + prows:
    CELL.row(row)
