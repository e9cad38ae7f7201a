import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
DECKS = Path(__file__).resolve().parent / "decks"

BOLTZMANN = 1.380649e-23
T0 = 290.0


@dataclass(frozen=True)
class Band:
    frequency: float
    low: float | None = None
    high: float | None = None
    rs: float = 50.0
    coil_q: float = 10.0

    def __post_init__(self):
        if (self.low is None) != (self.high is None):
            raise ValueError("a band needs both edges or neither")
        # the decks sweep three points, so the centre must sit midway between the edges
        if self.low is not None and abs((self.low + self.high) / 2 - self.frequency) > 1e-6 * self.frequency:
            raise ValueError(f"{self.frequency:g} Hz is not midway between {self.low:g} and {self.high:g} Hz")

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    @property
    def frequencies(self):
        if self.low is None:
            return [self.frequency]
        return [self.low, self.frequency, self.high]

    @property
    def centre(self):
        return 0 if self.low is None else 1

    def sweep(self):
        if self.low is None:
            return f"lin 1 {self.frequency:g} {self.frequency:g}"
        return f"lin 3 {self.low:g} {self.high:g}"


BAND_24 = Band(2.44e9)
BAND_5 = Band(5.50e9, 5.15e9, 5.85e9)

F0 = BAND_24.frequency
OMEGA0 = BAND_24.omega
RS = BAND_24.rs
COIL_Q = BAND_24.coil_q


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def kelvin(self):
        return self.temp + 273.15


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 27.0),
    "ss_hot": Corner("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 1.08, 85.0),
    "ss_cold": Corner("ss_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, -40.0),
    "ff_cold": Corner("ff_cold", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40.0),
}


def corner_header(corner):
    models = NGSPICE_KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {corner.mos}",
        f".lib {models}/cornerRES.lib {corner.res}",
        f".lib {models}/cornerCAP.lib {corner.cap}",
        f".temp {corner.temp:g}",
    ])


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((NGSPICE_KIT / "osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {NGSPICE_KIT / 'osdi'}")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(template_name, **values):
    text = (DECKS / template_name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ValueError(f"{template_name}: unfilled {sorted(set(leftover))}")
    return text


class Runner:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.decks = self.folder / "decks"
        self.decks.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.count = 0
        self.lock = threading.Lock()

    def run(self, name, text):
        deck = self.decks / f"{name}.cir"
        deck.write_text(text)
        for stale in self.decks.glob(f"{name}.*.raw"):
            stale.unlink()
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.decks, env=environment,
                                capture_output=True, text=True, timeout=300)
        with self.lock:
            self.count += 1
        log = result.stdout + result.stderr
        (self.decks / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
               or "no convergence" in line.lower() or "timestep too small" in line.lower()]
        # KLU gives wrong .noise results, so a run on it is refused
        bad += [line for line in log.splitlines() if "KLU" in line and "Direct Linear Solver" in line]
        if result.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed on {deck}: {bad[:3] or result.returncode}")
        return log

    def raw(self, name, tag):
        return read_raw(self.decks / f"{name}.{tag}.raw")


def read_raw(path):
    lines = Path(path).read_text().splitlines()
    index = 0
    header = {}
    while not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    complex_data = "complex" in header["Flags"]
    names = [lines[index + 1 + k].split()[1] for k in range(count)]
    index += count + 2
    tokens = " ".join(lines[index:]).split()
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    position = 0
    for point in range(points):
        position += 1
        for variable in range(count):
            token = tokens[position]
            position += 1
            if complex_data:
                real, imag = token.split(",")
                values[point, variable] = complex(float(real), float(imag))
            else:
                values[point, variable] = float(token)
    return {name: values[:, k] for k, name in enumerate(names)}


def echoed(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("@@"):
            _, key, value = line.split()[:3]
            found[key] = float(value)
    return found
