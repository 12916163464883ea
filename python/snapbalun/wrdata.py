import os
import sys

import numpy as np


class ReadError(ValueError):
    pass


def read(path, names, complex_values):
    """Return the scale and one array per name, in the order written."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadError(f"{path}: {error}") from error
    width = 3 if complex_values else 2
    if table.shape[0] == 0 or table.shape[1] != width * len(names):
        raise ReadError(f"{path}: expected {width * len(names)} columns for {len(names)} vectors, "
                        f"found {table.shape[1] if table.size else 0}")
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: a value is not finite")
    scale = table[:, 0]
    for block in range(1, len(names)):
        if not np.allclose(table[:, width * block], scale, rtol=1e-9, atol=0):
            raise ReadError(f"{path}: the scale of {names[block]} differs from that of {names[0]}")
    if np.any(np.diff(scale) <= 0):
        raise ReadError(f"{path}: the scale does not rise")
    columns = {}
    for block, name in enumerate(names):
        first = width * block + 1
        if complex_values:
            columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            columns[name] = table[:, first]
    return scale, columns


def in_band(scale, low, high):
    """Mask of the points from low to high; the band must hold at least two."""
    mask = (scale >= low * (1 - 1e-9)) & (scale <= high * (1 + 1e-9))
    if np.count_nonzero(mask) < 2:
        raise ReadError(f"fewer than two points from {low:g} to {high:g}")
    return mask


def run_file(name):
    """A file of the simulation run, which signoff names in SIGNOFF_DIR."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def exit_with(main, label):
    """Run a post script's main; a missing or garbled input exits non-zero."""
    try:
        sys.exit(main())
    except (ReadError, ValueError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
