"""Records written by the benches"""
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Return the rows of a whitespace table of `columns` numbers each, refusing any other line."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} numbers, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not a number")
    return table


def codes_from_bits(bits, threshold):
    """Return offset-binary codes from rows of bit voltages, most significant bit first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 5:
        raise ValueError("each sample needs five bit voltages")
    weights = 2 ** np.arange(4, -1, -1)
    return ((bits > threshold).astype(int) * weights).sum(axis=1)
