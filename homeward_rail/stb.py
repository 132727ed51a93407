import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .loop import LoopError, margins
from .raw import RawFileError, read


def loop_gain(path, returned="v(fb)", injected="v(fbin)"):
    """Return ratio through the break: the injection drives the injected side, and the returned side is what comes back."""
    vectors = read(path, ["frequency", returned, injected])
    return np.real(vectors["frequency"]), -vectors[returned] / vectors[injected]


def arguments(words):
    parser = argparse.ArgumentParser(prog="python3 -m homeward_rail.stb")
    parser.add_argument("--raw", default="stb.raw", help="raw file in $SIGNOFF_DIR")
    parser.add_argument("--returned", default="v(fb)", help="vector on the loop side of the break")
    parser.add_argument("--injected", default="v(fbin)", help="vector on the injection side of the break")
    parser.add_argument("--coupling", default="dc", choices=["dc", "ac"], help="ac for a loop closed through a capacitor")
    return parser.parse_args(words)


def main(words=None):
    chosen = arguments(sys.argv[1:] if words is None else words)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, gain = loop_gain(folder / chosen.raw, chosen.returned, chosen.injected)
        found = margins(frequency, gain, chosen.coupling)
    except (RawFileError, LoopError) as error:
        print(f"stb: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {found.phase_margin_deg:.3f}")
    print(f"gm_db = {found.gain_margin_db:.3f}")
    print(f"unity_hz = {found.unity_hz:.6g}")
    print(f"dc_gain_db = {found.dc_gain_db:.3f}")
    print(f"peak_gain_db = {found.peak_gain_db:.3f}")
    print(f"gain_1k_db = {20 * np.log10(abs(np.interp(np.log10(1e3), np.log10(frequency), np.abs(gain)))):.3f}")
    print(f"crossings = {len(found.crossings_hz)}")
    for number, (place, margin) in enumerate(zip(found.crossings_hz, found.crossing_margins_deg), 1):
        print(f"crossing{number}_hz = {place:.6g}")
        print(f"crossing{number}_pm_deg = {margin:.3f}")
    print(f"failing_points = {len(found.failing_hz)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
