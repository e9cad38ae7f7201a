import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = ROOT / "xschem"
TOPS = {
    "ebenor_ip": ROOT / "spice/ebenor_ip.spice",
    "ebenor5_ip": ROOT / "spice/ebenor5/ebenor5_ip.spice",
}
DIRECTIONS = {"rfin": "in", "mode": "in", "en": "in", "iref": "in", "rfout": "out"}
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")


def subckt_pins(name):
    lines = TOPS[name].read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                fields += follow[1:].split()
            return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no .subckt {name} line in {TOPS[name]}")


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            name = re.search(r"\bname=(\S+)", match.group(5))
            direction = re.search(r"\bdir=(\w+)", match.group(5))
            if not name or not direction:
                raise ValueError(f"pin without name or dir in {path}: {line}")
            pins.append((name.group(1), direction.group(1), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise ValueError(f"no pins in {path}")
    return pins


def write_schematic(path, name, pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}"]
    # each pin gets a 20 unit wire pointing away from the body and a label at its far end
    for number, (pin, _, x, y) in enumerate(pins, 1):
        if abs(x) > abs(y):
            end = (x + 20 * (1 if x > 0 else -1), y)
        else:
            end = (x, y + 20 * (1 if y > 0 else -1))
        lines.append(f"N {x:g} {y:g} {end[0]:g} {end[1]:g} {{lab=n_{pin}}}")
        lines.append(f"C {{lab_pin.sym}} {end[0]:g} {end[1]:g} 0 0 {{name=p{number} lab=n_{pin}}}")
    path.write_text("\n".join(lines) + "\n")


def instance_nodes(tmp_path, name, symbol_dir):
    assert shutil.which("xschem"), "missing tool: xschem"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = tmp_path / "netlist"
    out.mkdir(exist_ok=True)
    schematic = tmp_path / "top.sch"
    write_schematic(schematic, name, symbol_pins(symbol_dir / f"{name}.sym"))

    # xschem exits with 10 after a good netlist, so only the netlist is judged
    setup = f"set undo_type memory; set XSCHEM_LIBRARY_PATH \"{symbol_dir}:$XSCHEM_SHAREDIR/xschem_library/devices\""
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(out), "--tcl", setup, str(schematic)],
                            cwd=tmp_path, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=30)
    netlist = out / "top.spice"
    assert netlist.exists(), f"xschem wrote no netlist (status {result.returncode}): {result.stderr.strip()}"
    text = netlist.read_text()
    assert "IS MISSING" not in text, f"xschem did not find a symbol:\n{text}"
    lines = [line.split() for line in text.splitlines() if line.startswith("x1 ")]
    assert len(lines) == 1, f"no single x1 line in the netlist:\n{text}"
    fields = lines[0]
    assert fields[-1] == name, f"x1 is a {fields[-1]}, not {name}"
    return fields[1:-1]


def compare(nodes, pins, name):
    expected = [f"n_{pin}" for pin in pins]
    if nodes != expected:
        raise ValueError(f"{name}.sym pin order {' '.join(nodes)} differs from .subckt {' '.join(expected)}")


@pytest.mark.parametrize("name", TOPS)
def test_symbol_pin_order(tmp_path, name):
    pins = subckt_pins(name)
    compare(instance_nodes(tmp_path, name, SYMBOLS), pins, name)


@pytest.mark.parametrize("name", TOPS)
def test_pin_directions(name):
    for pin, direction, _, _ in symbol_pins(SYMBOLS / f"{name}.sym"):
        base = pin.removesuffix("_p").removesuffix("_n")
        expected = DIRECTIONS.get(base, "inout")
        assert direction == expected, f"{name}.sym pin {pin} is {direction}, not {expected}"


def test_swapped_pins_caught(tmp_path):
    # deliberate test bug: a copy of the symbol with the rfin and src pins swapped
    text = (SYMBOLS / "ebenor_ip.sym").read_text().splitlines()
    rfin = next(index for index, line in enumerate(text) if "name=rfin " in line)
    src = next(index for index, line in enumerate(text) if "name=src " in line)
    text[rfin], text[src] = text[src], text[rfin]
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    (swapped / "ebenor_ip.sym").write_text("\n".join(text) + "\n")

    nodes = instance_nodes(tmp_path, "ebenor_ip", swapped)
    assert nodes[:2] == ["n_src", "n_rfin"]
    with pytest.raises(ValueError, match=r"^ebenor_ip\.sym pin order n_src n_rfin .* differs from \.subckt n_rfin n_src "):
        compare(nodes, subckt_pins("ebenor_ip"), "ebenor_ip")
