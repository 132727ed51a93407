import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError, read
from .transient import WaveformError, ring_decay

STEP_TIME = 5e-6


def arguments(words):
    parser = argparse.ArgumentParser(prog="python3 -m homeward_rail.ring")
    parser.add_argument("--raw", default="ring.raw", help="raw file in $SIGNOFF_DIR holding v(vout)")
    parser.add_argument("steps", nargs="*", type=float, default=[STEP_TIME], help="start of each load edge, in seconds")
    return parser.parse_args(words)


def main(words=None):
    chosen = arguments(sys.argv[1:] if words is None else words)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vectors = read(folder / chosen.raw, ["time", "v(vout)"])
        time, voltage = np.real(vectors["time"]), np.real(vectors["v(vout)"])
        decays = [ring_decay(time, voltage, step) for step in chosen.steps]
    except (RawFileError, WaveformError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    for number, decay in enumerate(decays, 1):
        if len(decays) > 1:
            print(f"edge{number}_ring_decay = {decay:.4f}")
    print(f"ring_decay = {max(decays):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
