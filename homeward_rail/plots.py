import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .raw import read
from .stb import loop_gain as return_ratio

BUILD = Path("build/signoff")
CORNERS = ["tt", "slow_cold", "fast_hot"]
SOURCE = "extracted core, signoff sim runs of `make plots`"


def run_folder(bench, point):
    folders = sorted(BUILD.glob(f"homeward_rail.sim.{bench}/spec/{bench}/{point}"))
    if len(folders) != 1:
        raise FileNotFoundError(f"expected one run folder for {bench} {point}, found {len(folders)}")
    return folders[0]


def finish(figure, path):
    figure.text(0.01, 0.005, SOURCE, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def loop_gain(folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for load in ["0", "0.1m", "1m", "10m"]:
        frequency, gain = return_ratio(run_folder("stb", f"tt_cdomain_0.0_iload_{load}") / "stb.raw")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{load}A".replace("0A", "0 A"))
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain through the fb/fbin break, tt, current-sink loads")
    magnitude.legend(title="load")
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    finish(figure, folder / "loop_gain.png")


def load_step(folder):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        vectors = read(run_folder("loadstep", f"{corner}_cdomain_0.0_ihigh_10m_ilow_0.1m_tedge_1u") / "loadstep.raw", ["time", "v(vout)"])
        time = np.real(vectors["time"])
        axis.plot(time * 1e6, np.real(vectors["v(vout)"]), label=corner)
    axis.set_xlim(5, 45)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Load step 0.1 to 10 mA at 10 us and back at 30 us, 1 us edges")
    axis.legend()
    axis.grid(True, alpha=0.3)
    finish(figure, folder / "load_step.png")


def wake_up(folder):
    figure, (output, good) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        vectors = read(run_folder("wakeup", f"{corner}_cdomain_0.0_iload_1m") / "wakeup.raw", ["time", "v(vout)", "v(pg)", "v(en)"])
        time, enable = np.real(vectors["time"]), np.real(vectors["v(en)"])
        edge = time[np.argmax(enable > enable.max() / 2)]
        output.plot((time - edge) * 1e6, np.real(vectors["v(vout)"]), label=corner)
        good.plot((time - edge) * 1e6, np.real(vectors["v(pg)"]), label=corner)
    output.set_xlim(-1, 10)
    output.set_ylabel("VOUT (V)")
    good.set_ylabel("PG (V)")
    good.set_xlabel("time from EN rising (us)")
    output.set_title("Wake-up at 1 mA")
    output.legend()
    output.grid(True, alpha=0.3)
    good.grid(True, alpha=0.3)
    finish(figure, folder / "wake_up.png")


def supply_rejection(folder):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        vectors = read(run_folder("psr", f"{corner}_iload_10m") / "psr.raw", ["frequency", "v(vout)", "v(vin)"])
        ratio = vectors["v(vout)"] / vectors["v(vin)"]
        axis.semilogx(np.real(vectors["frequency"]), 20 * np.log10(np.abs(ratio)), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_title("Supply rejection at 10 mA into 120 Ohm, quiet reference")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, folder / "psr.png")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "doc")
    for plot in (loop_gain, load_step, wake_up, supply_rejection):
        plot(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
