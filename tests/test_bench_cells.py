import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_cells  # noqa: E402

NETLIST = """** sch_path: /somewhere/cell.sch
**.subckt cell A B VSS
*.iopin A
*.iopin B
XM1 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 B G A VSS sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
**.ends
.end
"""

SUBCKT = """.subckt cell A B VSS
XM1 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 B G A VSS sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
.ends cell"""


def test_subckt_known_answer():
    assert bench_cells.subckt(NETLIST) == SUBCKT


@pytest.mark.parametrize("text", [
    NETLIST.replace("**.subckt cell A B VSS\n", ""),
    NETLIST + "**.subckt other A\n",
    "**.subckt cell A B VSS\n**.ends\n.end\n",
    NETLIST.replace("XM1", ".include other.spice\nXM1"),
    "",
])
def test_subckt_refuses_garbled_netlist(text):
    with pytest.raises(ValueError):
        bench_cells.subckt(text)


def test_missing_netlist_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n{bench_cells.BEGIN}\n{bench_cells.END}\n")
    with pytest.raises(FileNotFoundError):
        bench_cells.main([str(deck), str(tmp_path / "none.spice"), "--check"])


def test_write_then_check(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\nx1 a b 0 cell\n{bench_cells.BEGIN}\n{bench_cells.END}\n.end\n")
    assert bench_cells.main([str(deck), str(netlist), "--check"]) == 1
    assert bench_cells.main([str(deck), str(netlist), "--write"]) == 0
    assert SUBCKT in deck.read_text()
    assert deck.read_text().startswith("title\nx1 a b 0 cell\n")
    assert deck.read_text().endswith(f"{bench_cells.END}\n.end\n")
    assert bench_cells.main([str(deck), str(netlist), "--check"]) == 0

    netlist.write_text(NETLIST.replace("w=2u", "w=4u"))
    assert bench_cells.main([str(deck), str(netlist), "--check"]) == 1


@pytest.mark.parametrize("deck", [
    "title\n.end\n",
    f"title\n{bench_cells.END}\n{bench_cells.BEGIN}\n",
    f"title\n{bench_cells.BEGIN}\n{bench_cells.BEGIN}\n{bench_cells.END}\n",
])
def test_replace_needs_one_ordered_pair(deck):
    with pytest.raises(ValueError):
        bench_cells.replace(deck, "new")


def test_core_stability_copies_are_current():
    # the copies in the bench follow the schematics that make xschem netlists
    netlists = [os.path.join(ROOT, "build", "xschem", f"{cell}.spice") for cell in ("bias", "switch_n", "switch_tg")]
    missing = [path for path in netlists if not os.path.exists(path)]
    assert not missing, f"run make xschem first: {missing}"
    deck = os.path.join(ROOT, "benches", "core_stability.sp")
    assert bench_cells.main([deck, *netlists, "--check"]) == 0
