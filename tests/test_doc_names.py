# ============================================================================
#  test_doc_names.py    Make targets, paths and modules that documents name
# ============================================================================

import importlib
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# A name written in capitals (NAME, BENCH, CELL) or holding a glob or format
# character is a placeholder and names no one file. Paths under build/ are
# made by the build, so a clean checkout has none of them.
FOLDERS = ("todas", "cells", "benches", "doc", "tests", "signoff", "views", "data", "build")
PATH = re.compile(r"(?<![\w./$-])((?:%s)/[\w./*?{}<>$-]*)" % "|".join(FOLDERS))
MODULE = re.compile(r"(?<![\w./$-])(todas(?:\.[A-Za-z_]\w*)+)")
PLACEHOLDER = re.compile(r"[A-Z]{2,}|[*?{}<>$]")

# make commands stand in backticks, in indented command lines or in
# parentheses, so the English verb is never read as one
COMMAND = re.compile(r"(?:`[^`\n]*?|^[ \t]+|\()\bmake[ \t]+([\w-]+)", re.MULTILINE)
RULE = re.compile(r"^([^\s#=:][^=:]*?)\s*::?(?!=)", re.MULTILINE)


def documents(root):
    """README.md and every rst file under doc/, or LookupError."""
    readme = root / "README.md"
    if not readme.is_file():
        raise LookupError(f"{readme}: no such file")
    found = [readme] + sorted((root / "doc").rglob("*.rst"))
    if len(found) == 1:
        raise LookupError(f"{root / 'doc'}: no rst document")
    return found


def make_targets(makefile):
    """Targets of the rules of a Makefile, or LookupError."""
    if not makefile.is_file():
        raise LookupError(f"{makefile}: no such file")
    targets = set()
    for line in makefile.read_text().splitlines():
        rule = RULE.match(line)
        if rule and not line.startswith("\t"):
            targets.update(rule.group(1).split())
    targets.discard(".PHONY")
    if not targets:
        raise LookupError(f"{makefile}: no rule")
    return targets


def names(text):
    """Make targets, repository paths and todas modules that a text names."""
    targets = set(COMMAND.findall(text))
    paths = {path.rstrip(".,;:)") for path in PATH.findall(text)}
    modules = {module.rstrip(".") for module in MODULE.findall(text)}
    return targets, paths, modules


def skipped(name):
    return bool(PLACEHOLDER.search(name)) or name == "build" or name.startswith("build/")


def module_exists(dotted):
    """A dotted name whose longest module prefix holds the rest as attributes.

    A whole module name is looked up without importing it, so a module that
    needs a package of `make setup` (todas.acmdoc needs matplotlib) is found
    on a machine without that package. Attributes need the import.
    """
    parts = dotted.split(".")
    for cut in range(len(parts), 0, -1):
        try:
            spec = importlib.util.find_spec(".".join(parts[:cut]))
        except ImportError:
            spec = None
        if spec is None:
            continue
        if cut == len(parts):
            return True
        found = importlib.import_module(".".join(parts[:cut]))
        for attribute in parts[cut:]:
            if not hasattr(found, attribute):
                return False
            found = getattr(found, attribute)
        return True
    return False


def missing(root, text, targets):
    """Every name in the text that is neither skipped nor found."""
    named_targets, paths, modules = names(text)
    gone = [f"make {target}" for target in sorted(named_targets)
            if not skipped(target) and target not in targets]
    gone += [path for path in sorted(paths) if not skipped(path) and not (root / path).exists()]
    gone += [module for module in sorted(modules) if not module_exists(module)]
    return gone


DOCUMENTS = documents(ROOT)

# ----------------------------------------------------------------------------
#  The repository's documents
# ----------------------------------------------------------------------------

def test_documents_are_listed():
    listed = {path.relative_to(ROOT).as_posix() for path in DOCUMENTS}
    assert {"README.md", "doc/checks.rst", "doc/description.rst"} <= listed


def test_documents_name_targets_and_paths():
    found = [names(path.read_text()) for path in DOCUMENTS]
    assert any(targets for targets, _, _ in found)
    assert any(paths for _, paths, _ in found)


@pytest.mark.parametrize("document", DOCUMENTS, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_every_name_in_a_document_exists(document):
    targets = make_targets(ROOT / "Makefile")
    assert missing(ROOT, document.read_text(), targets) == []


# ----------------------------------------------------------------------------
#  The finder on made-up input
# ----------------------------------------------------------------------------

def test_missing_target_path_and_module_are_reported():
    text = ("Run `make nosuch` and `make check`, read doc/nosuch.rst and doc/checks.rst,\n"
            "and call todas.nosuch and todas.cell.Cell.\n")
    assert missing(ROOT, text, make_targets(ROOT / "Makefile")) == [
        "make nosuch", "doc/nosuch.rst", "todas.nosuch"]


def test_missing_attribute_of_a_module_is_reported():
    assert missing(ROOT, "todas.cell.Nosuch\n", {"all"}) == ["todas.cell.Nosuch"]


def test_placeholders_globs_and_build_outputs_are_skipped():
    text = ("`make NAME` writes build/gds/NAME.gds and build/nosuch from cells/NAME.py,\n"
            "views/spice/*.spice and benches/{bench}.sp.\n")
    assert missing(ROOT, text, {"all"}) == []


def test_verb_make_is_no_target():
    assert names("Sizes make the array larger.\n")[0] == set()


def test_command_forms_are_read():
    text = "`make acm`\n    make test     # suite\n(make datasheets, commit 1)\n"
    assert names(text)[0] == {"acm", "test", "datasheets"}


def test_trailing_punctuation_is_not_part_of_a_path():
    assert names("see doc/checks.rst. Then doc/acm/, and (views/lef/).\n")[1] == {
        "doc/checks.rst", "doc/acm/", "views/lef/"}


def test_empty_document_list_fails(tmp_path):
    with pytest.raises(LookupError):
        documents(tmp_path)
    (tmp_path / "README.md").write_text("# Nothing\n")
    with pytest.raises(LookupError, match="no rst document"):
        documents(tmp_path)


def test_missing_or_empty_makefile_fails(tmp_path):
    with pytest.raises(LookupError, match="no such file"):
        make_targets(tmp_path / "Makefile")
    (tmp_path / "Makefile").write_text("# comment only\nPYTHON ?= python3\nCELLS := a b\n")
    with pytest.raises(LookupError, match="no rule"):
        make_targets(tmp_path / "Makefile")


def test_makefile_rules_and_not_assignments_are_targets(tmp_path):
    (tmp_path / "Makefile").write_text(".PHONY: all x\nCELLS := a\nall: views\n\techo: no\n"
                                       "views check: setup\n")
    assert make_targets(tmp_path / "Makefile") == {"all", "views", "check"}
