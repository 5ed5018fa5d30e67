"""Reading the files that ngspice's wrdata command writes."""

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read(path, names, minimum_rows=3, complex_values=False):
    """Named vectors from a wrdata file.

    wrdata writes the scale before every vector, so a row holds pairs of
    scale and value, or triples of scale, real and imaginary part. A missing
    file, an empty or short file, a row of the wrong width and a value that
    is not a finite number all raise WrdataError.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: file not found")
    rows = []
    step = 3 if complex_values else 2
    width = step * len(names)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: expected {width} fields, found {len(fields)}")
        try:
            values = [float(x) for x in fields]
        except ValueError as exc:
            raise WrdataError(f"{path}:{number}: {exc}") from exc
        if not all(math.isfinite(v) for v in values):
            raise WrdataError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise WrdataError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    out = {"scale": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, step * i + 1]
        if complex_values:
            out[name] = out[name] + 1j * data[:, step * i + 2]
    return out
