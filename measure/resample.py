import numpy as np


def resample(time, values, grid):
    # cubic through the four nearest samples; linear interpolation loses about 1 %
    # of a tone's amplitude at the coarsest step the windows allow
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, values = time[keep], values[keep]
    if len(time) < 4:
        return np.interp(grid, time, values)

    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    x, y = time[nodes], values[nodes]
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= (grid - x[:, m]) / (x[:, j] - x[:, m])
        result += weight * y[:, j]
    return result
