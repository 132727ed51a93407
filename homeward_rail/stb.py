import os
import sys
from pathlib import Path

import numpy as np

from .loop import LoopError, margins
from .raw import RawFileError, read


def loop_gain(path):
    """Return ratio through the break: the injection drives fbin, and fb is what comes back."""
    vectors = read(path, ["frequency", "v(fb)", "v(fbin)"])
    return np.real(vectors["frequency"]), -vectors["v(fb)"] / vectors["v(fbin)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, gain = loop_gain(folder / "stb.raw")
        found = margins(frequency, gain)
    except (RawFileError, LoopError) as error:
        print(f"stb: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {found.phase_margin_deg:.3f}")
    print(f"gm_db = {found.gain_margin_db:.3f}")
    print(f"unity_hz = {found.unity_hz:.6g}")
    print(f"dc_gain_db = {found.dc_gain_db:.3f}")
    print(f"gain_1k_db = {20 * np.log10(abs(np.interp(np.log10(1e3), np.log10(frequency), np.abs(gain)))):.3f}")
    print(f"crossings = {len(found.crossings_hz)}")
    for number, (place, margin) in enumerate(zip(found.crossings_hz, found.crossing_margins_deg), 1):
        print(f"crossing{number}_hz = {place:.6g}")
        print(f"crossing{number}_pm_deg = {margin:.3f}")
    print(f"failing_points = {len(found.failing_hz)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
