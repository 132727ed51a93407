from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def read(path, names):
    """The named vectors of an ngspice raw file, as numpy arrays, with the sweep under its own name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RawFileError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        vectors = {}
        for name in names:
            if name.lower() not in found:
                raise RawFileError(f"{path}: no vector {name} (has {', '.join(found)})")
            vectors[name] = np.asarray(raw.get_trace(found[name.lower()]).get_wave())
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    lengths = {len(vector) for vector in vectors.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise RawFileError(f"{path}: vectors of unequal or too short length")
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{path}: {name} holds a value that is not finite")
    return vectors
