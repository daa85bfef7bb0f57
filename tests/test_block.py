# ============================================================================
#  test_block.py    Block refusals, hierarchical netlist and its simulation
# ============================================================================

import os
import pathlib
import re
import subprocess

import pytest

from todas import block as blocks
from todas import symbol
from todas.block import Block, DescriptionError, Isolation
from todas.cell import Cell, Mos

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "blocks"
MODELS = pathlib.Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

GENERATOR = "todas (python3 -m todas build) from tests/cases/blocks/bias_tree.py"

# 100 nA into mirror_p_bias gives 200 nA at each output of the tree
IREF_A = 100e-9
LOW_A  = 180e-9
HIGH_A = 220e-9

TIMEOUT_S = 120


# ----------------------------------------------------------------------------
#  Descriptions
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tree():
    return blocks.load(CASES / "bias_tree.py")


def nmirror():
    return blocks.cell("mirror_n_1to1")


def chain(pins=("IN", "OUT", "VSS"), supply="VSS"):
    """Two NMOS mirrors in series on the internal net MID."""
    block = Block("chain", pins=list(pins), isolation=Isolation(supply=supply))
    block.instance("first", nmirror(), row=0, IN="IN", OUT="MID", VSS="VSS")
    block.instance("second", nmirror(), row=0, IN="MID", OUT="OUT", VSS="VSS")
    return block


def refused(block, field):
    with pytest.raises(DescriptionError) as error:
        block.validate()
    message = str(error.value)
    assert f": {field}: " in message
    assert "\n" not in message
    return message


def refused_file(path, field):
    with pytest.raises(DescriptionError) as error:
        blocks.load(path)
    message = str(error.value)
    assert f": {field}: " in message
    assert "\n" not in message
    return message


# ----------------------------------------------------------------------------
#  Simulation
# ----------------------------------------------------------------------------

def quiet_env(folder):
    # a clean HOME keeps the user's .spiceinit out of the run
    home = folder / "home"
    home.mkdir(exist_ok=True)
    return dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")


def simulate(deck):
    """Run a deck in ngspice; return the log and every problem found in it."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=quiet_env(deck.parent),
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    log = done.stdout + done.stderr
    (deck.parent / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    if done.returncode != 0:
        problems.append(f"ngspice exited with {done.returncode}")
    return log, problems


def printed(log, vector):
    found = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    assert len(found) == 1, f"{len(found)} printed values of {vector}, one expected"
    return float(found[0])


@pytest.fixture(scope="module")
def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is needed for the sky130A models"
    path = pathlib.Path(root) / MODELS
    assert path.is_file(), f"model library {path} is missing"
    return path


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def test_every_subcircuit_once_in_dependency_order(tree):
    lines = blocks.netlist_lines(tree)
    heads = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    assert heads == ["mirror_p_bias", "mirror_n_1to1", "mirror_chain", "bias_tree"]
    ends = [line for line in lines if line.startswith(".ends")]
    assert ends == [f".ends {name}" for name in heads]
    assert lines[-1] == ".ends bias_tree"


def test_block_pins_in_given_order_and_nets_in_cell_pin_order(tree):
    lines = blocks.netlist_lines(tree)
    start = lines.index(".subckt mirror_chain VDD VSS IREF OUT1 OUT2")
    assert lines[start + 1:start + 4] == ["Xsource VDD IREF FOLD OUT2 VSS mirror_p_bias",
                                          "Xsink FOLD OUT1 VSS mirror_n_1to1",
                                          ".ends mirror_chain"]
    start = lines.index(".subckt bias_tree VDD VSS IREF OUTA OUTB OUTC")
    assert lines[start + 1:start + 3] == ["Xchain VDD VSS IREF OUTA OUTB mirror_chain",
                                          "Xsink OUTB OUTC VSS mirror_n_1to1"]


def test_no_multiplier(tree, tmp_path):
    path = tmp_path / "bias_tree.spice"
    blocks.write(tree, path, GENERATOR)
    assert not [line for line in path.read_text().splitlines() if re.search(r"\bm\s*=", line, re.I)]


def test_written_file_names_its_generator(tree, tmp_path):
    path = tmp_path / "bias_tree.spice"
    blocks.write(tree, path, GENERATOR)
    lines = path.read_text().splitlines()
    assert lines[0] == f"* Generated by {GENERATOR}; edit the description, not this file."
    assert lines[-len(blocks.netlist_lines(tree)):] == blocks.netlist_lines(tree)


def test_refused_block_writes_nothing(tmp_path):
    block = chain()
    block.instance("first", nmirror(), row=1, IN="IN", OUT="OUT", VSS="VSS")
    path = tmp_path / "chain.spice"
    with pytest.raises(DescriptionError):
        blocks.write(block, path, GENERATOR)
    assert not path.exists()


def test_cells_are_loaded_once():
    assert blocks.cell("mirror_n_1to1") is blocks.cell("mirror_n_1to1")


def test_symbol_of_a_block(tree):
    lines = symbol.lines(tree, GENERATOR)
    pins = re.findall(r"\{name=(\S+) dir=inout sim_pinnumber=(\d+)\}", "\n".join(lines))
    assert pins == [(pin, str(number)) for number, pin in enumerate(tree.pins, 1)]
    assert any("/spice/bias_tree.spice" in line for line in lines)


def test_two_level_block_runs_in_ngspice(tree, models, tmp_path):
    blocks.write(tree, tmp_path / "bias_tree.spice", GENERATOR)
    text = (tmp_path / "bias_tree.spice").read_text()
    for name in ("mirror_p_bias", "mirror_n_1to1", "mirror_chain", "bias_tree"):
        assert len(re.findall(rf"^\.subckt {name} ", text, re.MULTILINE | re.I)) == 1, name

    deck = tmp_path / "bias_tree_tb.spice"
    deck.write_text("\n".join([
        "* bias_tree operating point",
        f".lib {models} tt",
        ".include bias_tree.spice",
        "VDD VDD 0 1.8",
        "VSS VSS 0 0",
        f"IREF IREF 0 {IREF_A}",
        "VA OUTA 0 0.9",
        "VC OUTC 0 0.9",
        "X1 VDD VSS IREF OUTA OUTB OUTC bias_tree",
        ".control",
        "set num_threads=1",
        "op",
        "print i(VA) i(VC)",
        ".endc",
        ".end"]) + "\n")
    log, problems = simulate(deck)
    assert not problems, problems

    # both outputs sink current out of their sources
    for vector in ("i(va)", "i(vc)"):
        assert LOW_A <= -printed(log, vector) <= HIGH_A, vector


def test_simulation_with_a_missing_subcircuit_fails(tmp_path):
    deck = tmp_path / "broken_tb.spice"
    deck.write_text("* broken\nX1 A 0 bias_tree\nR1 A 0 1k\n.control\nop\n.endc\n.end\n")
    _, problems = simulate(deck)
    assert problems


# ----------------------------------------------------------------------------
#  Refusals
# ----------------------------------------------------------------------------

def test_good_chain_passes():
    assert chain().validate()


@pytest.mark.parametrize("held", ["mirror_n_1to1", None, pathlib.Path("cells/mirror_n_1to1.py")])
def test_unknown_cell(held):
    block = chain()
    block.instance("third", held, row=0, IN="IN", OUT="OUT", VSS="VSS")
    message = refused(block, "instance third.cell")
    assert "is not a Cell or a Block" in message


def test_pin_left_unconnected():
    block = Block("chain", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
    block.instance("first", nmirror(), row=0, IN="IN", VSS="VSS")
    block.instance("second", nmirror(), row=0, IN="IN", OUT="OUT", VSS="VSS")
    message = refused(block, "instance first.OUT")
    assert "pin OUT of mirror_n_1to1 is left unconnected" in message


def test_net_on_a_pin_that_the_cell_lacks():
    block = chain()
    block.instances[0].nets["GATE"] = "IN"
    message = refused(block, "instance first.GATE")
    assert "mirror_n_1to1 has no pin GATE" in message


def test_net_that_reaches_one_pin():
    block = chain()
    block.instances[1].nets["IN"] = "MIDDLE"
    message = refused(block, "net MID")
    assert "only first.OUT reaches it" in message


def test_net_that_reaches_one_pin_and_is_a_block_pin_passes():
    block = chain(pins=("IN", "MID", "OUT", "VSS"))
    block.instances[1].nets["IN"] = "IN"
    assert block.validate()


def test_block_pin_that_reaches_nothing():
    message = refused(chain(pins=("IN", "OUT", "SPARE", "VSS")), "pin SPARE")
    assert "no instance pin reaches it" in message


def test_substrate_and_well_pins_need_no_instance_pin():
    block = chain(pins=("IN", "OUT", "VDD", "VSS"))
    block.deep_nwell(["first"], well="VDD")
    for instance in block.instances:
        instance.nets["VSS"] = "IN"
    assert block.validate()


def test_two_instances_of_one_name():
    block = chain()
    block.instance("first", nmirror(), row=1, IN="IN", OUT="OUT", VSS="VSS")
    assert "defined twice" in refused(block, "instance first")


def test_block_holding_itself():
    block = chain()
    block.instance("again", block, row=1, IN="IN", OUT="OUT", VSS="VSS")
    message = refused(block, "instance again")
    assert "holds the block itself (chain in chain)" in message


def test_block_holding_itself_through_a_sub_block():
    inner = chain()
    outer = Block("outer", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
    outer.instance("inner", inner, row=0, IN="IN", OUT="OUT", VSS="VSS")
    inner.instance("back", outer, row=1, IN="IN", OUT="OUT", VSS="VSS")
    message = refused(outer, "instance inner.back")
    assert "(outer in chain in outer)" in message


def test_block_file_holding_itself_through_another_file():
    message = refused_file(CASES / "loop_outer.py", "file")
    assert "holds an instance of itself (loop_outer in loop_inner in loop_outer)" in message


def test_empty_block():
    block = Block("empty", pins=["VSS"], isolation=Isolation(supply="VSS"))
    assert "holds no instance" in refused(block, "instances")


@pytest.mark.parametrize("row", [-1, 1.5, "0", True, None])
def test_row_that_is_no_row_number(row):
    block = chain()
    block.instances[1].row = row
    assert "is not a row number" in refused(block, "instance second.row")


def test_row_zero_and_a_high_row_pass():
    block = chain()
    block.instances[1].row = 7
    assert block.validate()


# ----------------------------------------------------------------------------
#  Names, pins and deep n-well regions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["2chain", "chain tree", "", None])
def test_block_name(name):
    block = chain()
    block.name = name
    assert "is not a block name" in refused(block, "name")


def test_instance_name():
    block = chain()
    block.instances[1].name = "second.half"
    assert "is not an instance name" in refused(block, "instance second.half")


def test_pin_listed_twice():
    assert "pin IN is listed twice" in refused(chain(pins=("IN", "OUT", "VSS", "IN")), "pins")


def test_supply_that_is_no_pin():
    assert "unknown pin 'GND'" in refused(chain(supply="GND"), "isolation.supply")


def test_block_with_well_groups():
    block = chain()
    block.isolation = Isolation(supply="VSS", wells={"first": "VSS"})
    assert "deep_nwell()" in refused(block, "isolation.wells")


def test_net_name_with_a_space():
    block = chain()
    block.instances[0].nets["OUT"] = "MID NET"
    assert "'MID NET' is not a net name" in refused(block, "instance first.OUT")


def test_deep_nwell_round_an_unknown_instance():
    block = chain(pins=("IN", "OUT", "VDD", "VSS"))
    block.deep_nwell(["first", "third"], well="VDD")
    assert "unknown instance 'third'" in refused(block, "deep_nwell[0]")


def test_deep_nwell_on_a_well_that_is_no_pin():
    block = chain()
    block.deep_nwell(["first"], well="VDD")
    assert "well net 'VDD' is not a pin" in refused(block, "deep_nwell[0].well")


def test_deep_nwell_on_the_substrate_pin():
    block = chain()
    block.deep_nwell(["first"], well="VSS")
    assert "substrate pin 'VSS'" in refused(block, "deep_nwell[0].well")


def test_instance_in_two_deep_nwells():
    block = chain(pins=("IN", "OUT", "VDD", "VSS"))
    block.deep_nwell(["first"], well="VDD")
    block.deep_nwell(["second", "first"], well="VDD")
    assert "instance first is in two deep n-well regions" in refused(block, "deep_nwell[1]")


def test_empty_deep_nwell():
    block = chain(pins=("IN", "OUT", "VDD", "VSS"))
    block.deep_nwell([], well="VDD")
    assert "one instance or more" in refused(block, "deep_nwell[0]")


def test_described_deep_nwell_is_recorded(tree):
    assert [(region.instances, region.well) for region in tree.deep_nwells] == [(["sink"], "VDD")]


# ----------------------------------------------------------------------------
#  Held descriptions
# ----------------------------------------------------------------------------

def test_refused_cell_inside_a_block():
    loose = Cell("loose", pins=["IN", "OUT", "VSS"])
    loose.group("ref", Mos("nfet_01v8", w=1.5, l=12.0), count=4, d="IN", g="IN", s="VSS", b="VSS")
    block = Block("holder", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
    block.instance("only", loose, row=0, IN="IN", OUT="OUT", VSS="VSS")
    with pytest.raises(DescriptionError) as error:
        block.validate()
    assert str(error.value).startswith("loose: ")


def test_refused_sub_block_names_itself():
    inner = chain(pins=("IN", "OUT", "SPARE", "VSS"))
    outer = Block("outer", pins=["IN", "OUT", "SPARE", "VSS"], isolation=Isolation(supply="VSS"))
    outer.instance("inner", inner, row=0, IN="IN", OUT="OUT", SPARE="SPARE", VSS="VSS")
    assert refused(outer, "pin SPARE").startswith("chain: ")


def test_two_different_cells_of_one_name():
    other = Cell("mirror_n_1to1", pins=["IN", "OUT", "VSS"])
    unit = Mos("nfet_01v8", w=2.0, l=12.0)
    other.group("ref", unit, count=4, d="IN", g="IN", s="VSS", b="VSS")
    other.group("out", unit, count=4, d="OUT", g="IN", s="VSS", b="VSS")
    other.match(["ref", "out"])
    block = chain()
    block.instances[1].cell = other
    message = refused(block, "instance second.cell")
    assert "two different descriptions are named mirror_n_1to1" in message


def test_one_cell_loaded_twice_is_one_subcircuit():
    from todas.cell import load
    block = chain()
    block.instances[1].cell = load(blocks.CELLS / "mirror_n_1to1.py")
    heads = [line for line in blocks.netlist_lines(block) if line.startswith(".subckt")]
    assert heads == [".subckt mirror_n_1to1 IN OUT VSS", ".subckt chain IN OUT VSS"]


def test_sub_block_named_like_its_parent():
    inner = chain()
    outer = Block("chain", pins=["IN", "OUT", "VSS"], isolation=Isolation(supply="VSS"))
    outer.instance("inner", inner, row=0, IN="IN", OUT="OUT", VSS="VSS")
    assert "two different descriptions are named chain" in refused(outer, "instance inner.cell")


# ----------------------------------------------------------------------------
#  Description files
# ----------------------------------------------------------------------------

def test_missing_file():
    assert "no such description file" in refused_file(CASES / "absent.py", "file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text("from todas.block import Block\nBLOCK = Block(\"garbled\", pins=[\n")
    assert "line " in refused_file(path, "file")


def test_file_without_block():
    assert "defines no BLOCK" in refused_file(CASES / "no_block.py", "BLOCK")


def test_file_whose_block_is_a_cell(tmp_path):
    path = tmp_path / "cell_as_block.py"
    path.write_text(f"import runpy\nBLOCK = runpy.run_path({str(blocks.CELLS / 'mirror_n_1to1.py')!r})['CELL']\n")
    assert "is not a Block" in refused_file(path, "BLOCK")


def test_file_naming_a_missing_cell(tmp_path):
    path = tmp_path / "ghost.py"
    path.write_text("from todas.block import Block, cell\nBLOCK = Block('ghost', pins=['VSS'])\n"
                    "BLOCK.instance('only', cell('nocell'), row=0, VSS='VSS')\n")
    message = refused_file(path, "file")
    assert "nocell.py" in message and "no such description file" in message
