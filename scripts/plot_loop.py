# Loop gain and phase at every gain

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import phase_margin, read_tian  # noqa: E402

GAINS = [1, 2, 4, 8, 16]


def loop_phase_deg(loop):
    """Unwrapped phase in degrees, taken as phase_margin takes it."""
    phase = np.unwrap(np.angle(loop))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    return np.degrees(phase)


def read_loops(folder, gains):
    """{gain: (frequency, loop gain, crossover, margin)} from the loop bench's records."""
    loops = {}
    for gain in gains:
        frequency, loop = read_tian(Path(folder) / f"loop_g{gain}.txt")
        margin, crossover = phase_margin(frequency, loop)
        loops[gain] = (frequency, loop, crossover, margin)
    return loops


def plot(loops, corner, output):
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    # Draw each gain with its crossover
    for colour, (gain, (frequency, loop, crossover, margin)) in zip(colours, loops.items()):
        label = f"gain {gain}: {crossover / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=colour, linewidth=1, label=label)
        phase_axes.semilogx(frequency, loop_phase_deg(loop), color=colour, linewidth=1)
        magnitude_axes.plot(crossover, 0, "o", color=colour, markersize=4)
        phase_axes.plot(crossover, margin - 180, "o", color=colour, markersize=4)
        phase_axes.vlines(crossover, -180, margin - 180, color=colour, linewidth=0.8, linestyle=":")

    # Label the axes
    magnitude_axes.axhline(0, color="black", linewidth=0.5)
    phase_axes.axhline(-180, color="black", linewidth=0.5)
    magnitude_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_ylim(-270, 30)
    phase_axes.set_yticks([-270, -180, -90, 0])
    magnitude_axes.set_title(f"Loop gain with 5 pF, {corner}, every block extracted", fontsize=10)
    magnitude_axes.legend(loc="lower left", fontsize=7, title="crossover, phase margin", title_fontsize=7)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()

    # Write the image
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot loop gain and phase at every gain")
    parser.add_argument("folder", help="run folder of the loop bench, with loop_g1.txt to loop_g16.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True, help="corner named in the title")
    parser.add_argument("--gains", type=int, nargs="+", default=GAINS)
    arguments = parser.parse_args(argv)
    try:
        print(f"plot_loop: reading {arguments.folder}")
        loops = read_loops(arguments.folder, arguments.gains)
    except (OSError, ValueError) as error:
        print(f"plot_loop: error: {error}", file=sys.stderr)
        return 1
    for gain, (_, _, crossover, margin) in loops.items():
        print(f"plot_loop: gain {gain} crossover {crossover / 1e6:.3f} MHz, margin {margin:.2f} deg")
    plot(loops, arguments.corner, arguments.output)
    print(f"plot_loop: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
