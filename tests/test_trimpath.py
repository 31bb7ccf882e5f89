import re
from pathlib import Path

import pytest

from autonul.agree import joined_lines

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits/autonul.spice"
TRIM_PATH = ROOT / "benches/trimpath.inc"
TRIM_CELLS = ("gmref", "trimdrive", "ladder", "collectors", "compmirror")
DECKS = ["follower_trim.inc", "closed.sp", "noise.sp", "loop.sp", "follower.sp", "model_blocks.inc"]


def instances(text):
    """Subcircuit instances as (name, nodes, cell), continuation lines joined."""
    found = []
    for line in joined_lines(text):
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found.append((fields[0].lower(), [node.lower() for node in fields[1:-1]], fields[-1].lower()))
    return found


def top_trim_path():
    body = TOP.read_text().split(".subckt autonul", 1)[1]
    return [item for item in instances(body) if item[2] in TRIM_CELLS]


def test_include_follows_the_top_level_order_and_wiring():
    top = top_trim_path()
    include = instances(TRIM_PATH.read_text())
    assert [(name, cell) for name, _, cell in include] == [(name, cell) for name, _, cell in top]
    rename = {"vss": "0"}
    for (_, top_nodes, cell), (_, nodes, _) in zip(top, include):
        assert [rename.get(node, node) for node in top_nodes] == nodes, cell


def test_top_level_biases_the_ladder_from_gmref():
    ladder = next(nodes for _, nodes, cell in top_trim_path() if cell == "ladder")
    gmref = next(nodes for _, nodes, cell in top_trim_path() if cell == "gmref")
    assert ladder[2] == gmref[4] == "vbt"


@pytest.mark.parametrize("deck", DECKS)
def test_deck_takes_the_trim_path_from_the_include(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(r"^\.include trimpath\.inc$", text, re.MULTILINE)
    own = [(name, cell) for name, _, cell in instances(text) if cell in TRIM_CELLS]
    # the follower's second copy, through the reset switches, has its own trim path
    assert all(name.endswith("z") for name, _ in own), own


@pytest.mark.parametrize("deck", DECKS)
def test_op_amp_comes_before_the_include(deck):
    text = (ROOT / "benches" / deck).read_text()
    amp = re.search(r"^xamp .* opamp$", text, re.MULTILINE)
    include = re.search(r"^\.include trimpath\.inc$", text, re.MULTILINE)
    assert amp and include and amp.start() < include.start()
