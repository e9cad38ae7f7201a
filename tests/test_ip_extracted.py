import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
PORTS = "rfin src ld rfout mode en iref vdd vss"
# the kit's Magic coefficients to the substrate, in aF per um2 and per um: TopMetal1, TopMetal2
TOP_METAL1 = (5.649, 37.383)
TOP_METAL2 = (3.233, 31.175)


def core_netlist(path, header="* ebenor_lna, extracted by Magic"):
    path.write_text(f"{header}\n.subckt ebenor_lna {PORTS}\nC0 vdd vss 1f\n.ends ebenor_lna\n")
    return path


def esd_netlist(path):
    path.write_text(".subckt rf_esd pad vdd vss\nC0 pad vss 1f\n.ends rf_esd\n")
    return path


def top_gds(path, covered=0.0):
    """A TopMetal1 wire of 10 by 4 um and a TopMetal2 one of 20 by 5 um; a child covers the first covered um of the wire."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ebenor_ip")
    top.shapes(layout.layer(126, 0)).insert(db.DBox(0, 0, 10, 4))
    top.shapes(layout.layer(134, 0)).insert(db.DBox(0, 10, 20, 15))
    if covered:
        child = layout.create_cell("part")
        child.shapes(layout.layer(126, 0)).insert(db.DBox(-5, -1, covered, 5))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def compose(tmp_path, core, gds):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/ip_extracted.py"), "--core", str(core),
                             "--esd", str(esd_netlist(tmp_path / "esd.spice")), "--gds", str(gds), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, out.read_text() if out.exists() else ""


def wire_ff(text, net):
    line = next(line for line in text.splitlines() if line.startswith(f"cwire_{net} "))
    assert line.split()[1:3] == [net, "vss"]
    return float(line.split()[3].rstrip("f"))


def test_known_wires(tmp_path):
    code, text = compose(tmp_path, core_netlist(tmp_path / "core.spice"), top_gds(tmp_path / "top.gds"))
    assert code == 0
    assert wire_ff(text, "rfin") == pytest.approx((40 * TOP_METAL1[0] + 28 * TOP_METAL1[1]) / 1000, rel=1e-3)
    assert wire_ff(text, "vdd") == pytest.approx((100 * TOP_METAL2[0] + 50 * TOP_METAL2[1]) / 1000, rel=1e-3)
    assert "xcore rfin src ld rfout mode en iref vdd vss ebenor_lna" in text
    assert "xesd rfin vdd vss rf_esd" in text


def test_wire_under_a_child_is_left_out(tmp_path):
    # the child holds the first 4 um, so 6 by 4 um remain, with two edges of 6 um and the far end of 4 um
    code, text = compose(tmp_path, core_netlist(tmp_path / "core.spice"), top_gds(tmp_path / "top.gds", covered=4.0))
    assert code == 0
    assert wire_ff(text, "rfin") == pytest.approx((24 * TOP_METAL1[0] + 16 * TOP_METAL1[1]) / 1000, rel=2e-3)


def test_core_not_from_magic_fails(tmp_path):
    core = core_netlist(tmp_path / "core.spice", header="* ebenor_lna, written by hand")
    code, text = compose(tmp_path, core, top_gds(tmp_path / "top.gds"))
    assert code != 0 and not text


def test_missing_gds_fails(tmp_path):
    code, text = compose(tmp_path, core_netlist(tmp_path / "core.spice"), tmp_path / "absent.gds")
    assert code != 0 and not text


def test_two_pads_split_by_label(tmp_path):
    # rfin_p's wire is 10 by 4 um on the left, rfin_n's 5 by 4 um on the right, each beside its own label
    ports = "rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss"
    core = tmp_path / "core.spice"
    core.write_text(f"* ebenor5_lna, extracted by Magic\n.subckt ebenor5_lna {ports}\nC0 vdd vss 1f\n.ends ebenor5_lna\n")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ebenor5_ip")
    metal = layout.layer(126, 0)
    top.shapes(metal).insert(db.DBox(0, 0, 10, 4))
    top.shapes(metal).insert(db.DBox(100, 0, 105, 4))
    top.shapes(layout.layer(134, 0)).insert(db.DBox(0, 10, 20, 15))
    top.shapes(layout.layer(126, 25)).insert(db.DText("rfin_p", db.DTrans(db.DVector(-2, 2))))
    top.shapes(layout.layer(126, 25)).insert(db.DText("rfin_n", db.DTrans(db.DVector(107, 2))))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/ip_extracted.py"), "--ip", "ebenor5_ip", "--core", str(core),
                             "--esd", str(esd_netlist(tmp_path / "esd.spice")), "--gds", str(gds), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert wire_ff(text, "rfin_p") == pytest.approx((40 * TOP_METAL1[0] + 28 * TOP_METAL1[1]) / 1000, rel=1e-3)
    assert wire_ff(text, "rfin_n") == pytest.approx((20 * TOP_METAL1[0] + 18 * TOP_METAL1[1]) / 1000, rel=1e-3)
    assert "xesd_p rfin_p vdd vss rf_esd" in text and "xesd_n rfin_n vdd vss rf_esd" in text
