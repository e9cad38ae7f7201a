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
