import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import acquire  # noqa: E402
import characterise as ch  # noqa: E402
import loop  # noqa: E402
import topdeck as top  # noqa: E402

LEAVES = """* The cells of bench loop
.subckt div2 clk rst_n q vdd vss
X0 q clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends div2
.subckt counter clk code3 code2 code1 code0 rst_n out vdd vss
X0 out clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends counter
.subckt vco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss
X0 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco
"""

PARENT = """.subckt divider clk code3 code2 code1 code0 rst_n div vdd vss
xhalf clk rst_n half vdd vss div2
xcount half code3 code2 code1 code0 rst_n div vdd vss counter
.ends
"""


def files(tmp_path, leaves=LEAVES, parent=PARENT):
    (tmp_path / "leaves.spice").write_text(leaves)
    (tmp_path / "divider.spice").write_text(parent)
    (tmp_path / "header.spice").write_text(".param corner_factor=1\n")
    (tmp_path / "top.spice").write_text(".subckt wanstep ref div vdd vss\n.ends\n")
    return tmp_path / "leaves.spice", {"divider": tmp_path / "divider.spice"}


def site_of(tmp_path, parents):
    netlist = top.with_parents(tmp_path / "leaves.spice", tmp_path, parents)
    return {"name": "tt", "vdd": 1.8, "dir": tmp_path, "header": tmp_path / "header.spice", "netlist": netlist,
            "top": tmp_path / "top.spice", "stand_ins": ROOT / "blocks" / "behavioural"}


def definitions(path):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())


# COMPOSED CELLS

def test_the_parent_follows_the_leaf_cells(tmp_path):
    leaves, parents = files(tmp_path)
    path = top.with_parents(leaves, tmp_path, parents)
    assert definitions(path) == ["div2", "counter", "vco", "divider"]
    assert path.parent == tmp_path


def test_the_project_parent_is_the_divider_file():
    assert top.PARENTS == {"divider": ROOT / "blocks" / "divider.spice"}
    assert definitions(top.PARENTS["divider"]) == ["divider"]


def test_a_listed_parent_stops_the_bench(tmp_path):
    leaves, parents = files(tmp_path, leaves=LEAVES + PARENT)
    with pytest.raises(top.BenchError, match="hides the layout"):
        top.with_parents(leaves, tmp_path, parents)


def test_a_parent_file_without_its_subcircuit_stops_the_bench(tmp_path):
    leaves, parents = files(tmp_path, parent=".subckt divide clk div vdd vss\n.ends\n")
    with pytest.raises(top.BenchError, match="no definition of divider"):
        top.with_parents(leaves, tmp_path, parents)


def test_missing_leaf_cells_stop_the_bench(tmp_path):
    _, parents = files(tmp_path)
    with pytest.raises(OSError):
        top.with_parents(tmp_path / "none.spice", tmp_path, parents)


def test_the_divider_stand_in_replaces_the_parent(tmp_path):
    _, parents = files(tmp_path)
    site = site_of(tmp_path, parents)
    path = top.netlist(site, ["div2", "counter", "divider"], tag="stand_ins")
    text = path.read_text()
    assert definitions(path).count("divider") == 1
    assert "xhalf clk rst_n half vdd vss div2" not in text
    assert "DIVIDER STAND-IN" in text


# DIGESTS

def test_loop_presets_follow_the_parent(tmp_path):
    _, parents = files(tmp_path)
    digest = loop.presets_digest(site_of(tmp_path, parents))
    assert loop.presets_digest(site_of(tmp_path, parents)) == digest
    parents["divider"].write_text(PARENT.replace("xcount half", "xcount clk"))
    assert loop.presets_digest(site_of(tmp_path, parents)) != digest


def test_characterisation_digest_follows_the_parent_only_where_reached(tmp_path):
    _, parents = files(tmp_path)
    divider_deck, vco_deck = tmp_path / "divider_deck.spice", tmp_path / "vco_deck.spice"
    divider_deck.write_text('title\n.include "corner.spice"\nxd clk h h l l rst_n div vdd 0 divider\n')
    vco_deck.write_text('title\n.include "corner.spice"\nxvco p n t b4 b3 b2 b1 b0 tail vdd 0 vco\n')
    site = site_of(tmp_path, parents)
    reached, unreached = ch.cells_digest(site, divider_deck), ch.cells_digest(site, vco_deck)
    parents["divider"].write_text(PARENT.replace("xcount half", "xcount clk"))
    site = site_of(tmp_path, parents)
    assert ch.cells_digest(site, divider_deck) != reached
    assert ch.cells_digest(site, vco_deck) == unreached


def test_acquisition_digest_follows_the_parent_and_the_leaves(tmp_path):
    _, parents = files(tmp_path)
    digest = acquire.presets_digest(site_of(tmp_path, parents))
    parents["divider"].write_text(PARENT.replace("xcount half", "xcount clk"))
    changed = acquire.presets_digest(site_of(tmp_path, parents))
    assert changed != digest
    (tmp_path / "leaves.spice").write_text(LEAVES.replace("w=1 l=0.15\n.ends div2", "w=2 l=0.15\n.ends div2"))
    assert acquire.presets_digest(site_of(tmp_path, parents)) != changed


# CONFIGURATION

def test_the_configuration_lists_leaf_cells_only():
    config = tomllib.loads((ROOT / "signoff" / "wanstep.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
    assert not set(top.PARENTS) & set(cells)
    for bench in config["bench"]:
        assert not set(top.PARENTS) & set(bench.get("cell", [])), bench["name"]


def test_the_drawn_cells_are_simulated_from_their_layout():
    config = tomllib.loads((ROOT / "signoff" / "wanstep.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
    assert cells["div2"]["layout"] == "build/layout/div2.mag"
    assert cells["counter"]["layout"] == "build/layout/counter.mag"
    assert config["library"]["mag_path"] == ["build/layout"]


def test_the_loop_cells_of_the_make_targets_hold_no_parent():
    text = (ROOT / "Makefile").read_text()
    cells = re.search(r"(?ms)^LOOP_CELLS := (.*?[^\\])$", text).group(1)
    names = re.findall(r'"(\w+)"', cells)
    assert "counter" in names and "div2" in names
    assert not set(top.PARENTS) & set(names)
