import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from taucap import cells, netlists, tech

COMMITTED = Path(__file__).resolve().parents[1] / "netlist"
DECKS = netlists.netlists()


def ports(deck):
    return re.search(r"^\.subckt \S+ (.*)$", deck, re.M).group(1).split()


def instances(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("X")]


def test_every_cell_has_a_schematic():
    assert set(DECKS) == set(cells.CELLS)
    assert {path.stem for path in COMMITTED.glob("*.spice")} == set(cells.CELLS)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_committed_matches_generator(name):
    assert (COMMITTED / f"{name}.spice").read_text() == DECKS[name]


def test_array_schematic():
    lines = instances(DECKS["tc_ccarray"])
    caps = [line for line in lines if tech.CAP_MIM in line]
    active = [line for line in caps if line[1:3] != ["VSS", "VSS"]]
    resets = [line for line in lines if tech.NMOS_HV in line]
    assert len(active) == 32
    assert len(resets) == 16
    assert len(caps) + len(resets) == len(lines)

    # each inner node carries one CiA on TOP, one CiB on its bit and one reset drain
    top = {line[2] for line in active if line[1] == "TOP"}
    bottom = {line[2]: line[1] for line in active if line[1] != "TOP"}
    drains = {line[1] for line in resets}
    assert top == set(bottom) == drains
    assert len(top) == 16
    assert Counter(bottom.values()) == {"B0": 1, "B1": 1, "B2": 2, "B3": 4, "B4": 8}


@pytest.mark.parametrize("name, bits", [("tc_ccarray", 5), ("tc_capunit", 1)])
def test_array_ports(name, bits):
    names = ports(DECKS[name])
    assert names[0] == "TOP"
    assert [port for port in names if port.startswith("B")] == [f"B{index}" for index in range(bits)]


@pytest.mark.parametrize("name", ["tc_capunit", "tc_ccarray"])
def test_array_matches_layout(name):
    layout = cells.new_layout()
    top = cells.CELLS[name](layout)

    def flat(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(layer)))).merged()

    lines = instances(DECKS[name])
    assert flat("MIM").count() == sum(tech.CAP_MIM in line for line in lines)
    assert (flat("GatPoly") & flat("Activ")).count() == sum(tech.NMOS_HV in line for line in lines)
