import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError, read
from .transient import WaveformError, ring_decay

STEP_TIME = 5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vectors = read(folder / "ring.raw", ["time", "v(vout)"])
        decay = ring_decay(np.real(vectors["time"]), np.real(vectors["v(vout)"]), STEP_TIME)
    except (RawFileError, WaveformError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"ring_decay = {decay:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
