import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests/cases/rules").glob("*.txt"))
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    answer = {}
    for line in case.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["#", "answer"]:
            answer = {words[k]: float(words[k + 1]) for k in range(2, len(words), 2)}
        elif words[0] != "#":
            name, *corners = words
            x1, y1, x2, y2 = map(float, corners)
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return answer


def measure(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_known_answer(case, tmp_path):
    answer = draw(case, tmp_path / "case.gds")
    assert answer, f"{case.name} states no answer"
    code, figures = measure(tmp_path / "case.gds")
    assert code == 0
    assert figures["lu_b_far_area_um2"] == pytest.approx(answer["lu_b_far_area_um2"], abs=1e-3)
    assert figures["wide_space_violations"] == answer["wide_space_violations"]


def test_missing_gds_fails(tmp_path):
    code, figures = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    code, figures = measure(path)
    assert code != 0 and not figures


def test_truncated_gds_fails(tmp_path):
    draw(ROOT / "tests/cases/rules/metal2_close.txt", tmp_path / "whole.gds")
    data = (tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[: len(data) // 2])
    code, figures = measure(tmp_path / "cut.gds")
    assert code != 0 and not figures


def two_gates(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 1))
    for x in (0.5, 1.2):
        cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(x, -0.2, x + 0.13, 1.2))
    layout.write(str(path))


NETLIST = """* pair
.subckt {name} a b vss
X0 a g b vss sg13_lv_nmos w=1u l=0.13u
{second}.ends
"""


@pytest.mark.parametrize("name, second, passes", [
    ("pair", "X1 b g a vss sg13_lv_nmos w=1u l=0.13u\n", True),
    ("other", "X1 b g a vss sg13_lv_nmos w=1u l=0.13u\n", False),
    ("pair", "", False),
])
def test_netlist_must_match(tmp_path, name, second, passes):
    two_gates(tmp_path / "pair.gds")
    (tmp_path / "pair.spice").write_text(NETLIST.format(name=name, second=second))
    code, figures = measure(tmp_path / "pair.gds", "--netlist", str(tmp_path / "pair.spice"))
    assert (code == 0) == passes
    assert bool(figures) == passes


def test_missing_netlist_fails(tmp_path):
    two_gates(tmp_path / "pair.gds")
    code, figures = measure(tmp_path / "pair.gds", "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0 and not figures
