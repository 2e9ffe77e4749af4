# Output spectrum plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thd import coherent_spectrum, harmonic_bins, read_record, thd_dbc  # noqa: E402

HARMONICS = 9
FLOOR_DBC = -200.0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        print("usage: plot_spectrum.py RECORD TONE OUT.png", file=sys.stderr)
        return 2
    record, output = Path(arguments[0]), Path(arguments[2])

    try:
        tone = float(arguments[1])
        if not tone > 0:
            raise ValueError(f"tone of {tone:g} Hz is not a positive frequency")

        # Transform the record
        print(f"plot_spectrum: reading {record}")
        time, value = read_record(record)
        power, periods = coherent_spectrum(time, value, tone)
        result = thd_dbc(power, periods, HARMONICS)
    except (OSError, ValueError) as error:
        print(f"plot_spectrum: error: {error}", file=sys.stderr)
        return 1

    # Scale to the fundamental
    frequency = np.arange(len(power)) * tone / periods
    level = 10 * np.log10(np.maximum(power / power[periods], 10 ** (FLOOR_DBC / 10)))
    bins = harmonic_bins(power, periods, HARMONICS)

    # Draw the spectrum
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.8, label="output")
    axes.plot(frequency[bins], level[bins], "o", color="tab:red", markersize=4, label=f"harmonics 2 to {len(bins) + 1}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Output spectrum, {tone:g} Hz tone, THD {result:.2f} dBc")
    axes.set_ylim(max(FLOOR_DBC, level[1:].min() - 10), 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()

    # Write the image
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    print(f"plot_spectrum: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
