import os
import subprocess
import sys
from pathlib import Path

# one BLAS thread, set before numpy loads, because extra OpenBLAS threads only spin on
# these small fits (the module subprocesses inherit it)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# garbled noise files, which both noise scripts must refuse
GARBLED_NOISE_FILES = [
    "",
    " frequency       inoise_spectrum onoise_spectrum\n",
    " 2.44000000e+09  1.40609094e-09  4.97127836e-10\n",
    " frequency       inoise_spectrum onoise_spectrum\n 5.15e9 1e-9\n",
    " frequency       inoise_spectrum onoise_spectrum\n 2.44000000e+09  1.4060x094e-09  4.9e-10\n",
    " frequency       inoise_spectrum onoise_spectrum\n 5.15e9 1.4x-09 1e-9\n",
    " frequency       onoise_spectrum\n 2.44000000e+09  4.97127836e-10\n",
    " frequency       onoise_spectrum\n 5.15e9 1e-9\n 5.5e9 1e-9\n 5.85e9 1e-9\n",
]


def rollett(ports):
    s11, s21, s12, s22 = (np.asarray(ports[key]) for key in ("s11", "s21", "s12", "s22"))
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    return k, delta


def parse_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_main(main, capsys, *args):
    code = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return parse_figures(captured.out)


def assert_refused(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in result.stderr
    return result.stderr


def format_wrdata(names, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    header = []
    fields = []
    for name, values in zip(names, columns):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    for row in zip(*fields):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata():
    def write(path, names, columns):
        path = Path(path)
        path.write_text(format_wrdata(names, columns))
        return path
    return write


@pytest.fixture
def run_module():
    def run(module, *args, env=None):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", f"measure.{module}", *map(str, args)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return run
