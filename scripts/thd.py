# THD by coherent FFT

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from record import check_operating_point, read_table

MINIMUM_SAMPLES = 16
GRID_TOLERANCE = 1e-3


def read_record(path, signal="v(out)", reference="v(vcm)"):
    table = read_table(path, [signal, reference])
    return table["time"], table[signal] - table[reference]


def coherent_spectrum(time, value, tone):
    samples = len(time)
    if samples < MINIMUM_SAMPLES + 1:
        raise ValueError(f"{samples} samples, at least {MINIMUM_SAMPLES + 1} are needed")
    span = time[-1] - time[0]
    step = span / (samples - 1)
    if not step > 0:
        raise ValueError("time does not increase through the record")

    # Widen the tolerance by the rounding of printed time stamps, which is up
    # to 5e-9 of their value at the nine digits ngspice prints by default.
    tolerance = GRID_TOLERANCE * step + 1e-8 * max(abs(time[0]), abs(time[-1]))

    # Check the time grid
    deviation = np.abs(time - (time[0] + step * np.arange(samples)))
    worst = int(np.argmax(deviation))
    if deviation[worst] > tolerance:
        raise ValueError(
            f"time grid is not uniform at sample {worst} "
            f"({deviation[worst]:.3g} s off a step of {step:.3g} s), linearize the record first"
        )

    # Count whole periods
    periods = round(span * tone)
    if periods < 1 or abs(span - periods / tone) > tolerance:
        raise ValueError(
            f"record spans {span * tone:.6f} periods of {tone:g} Hz, "
            f"not a whole number within {GRID_TOLERANCE:.1%} of a sample"
        )

    # Drop the closing sample, which repeats the phase of the first
    window = value[:-1] - np.mean(value[:-1])

    # Keep bins below Nyquist
    power = np.abs(np.fft.rfft(window)) ** 2
    power = power[: (len(window) + 1) // 2]
    if periods >= len(power):
        raise ValueError(f"{len(window) // periods} samples a period leave the tone above Nyquist")
    return power, periods


def harmonic_bins(power, periods, harmonics):
    return [order * periods for order in range(2, harmonics + 1) if order * periods < len(power)]


def thd_dbc(power, periods, harmonics=9):
    # Check the fundamental
    largest = 1 + int(np.argmax(power[1:]))
    if largest != periods:
        raise ValueError(f"largest bin is {largest}, not the fundamental at bin {periods}")
    if not power[periods] > 0:
        raise ValueError("record holds no signal at the tone")

    # Sum the harmonics
    bins = harmonic_bins(power, periods, harmonics)
    if not bins:
        raise ValueError("no harmonic lies below Nyquist")
    distortion = float(np.sum(power[bins]))
    if not distortion > 0:
        raise ValueError("harmonic power is zero")
    return 10 * math.log10(distortion / power[periods])


def default_record():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no --record given and SIGNOFF_DIR is not set")
    return Path(folder) / "thd_record.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a transient record by coherent FFT")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--record", help="wrdata file (default $SIGNOFF_DIR/thd_record.txt)")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic summed (default 9)")
    arguments = parser.parse_args(argv)

    try:
        if not (math.isfinite(arguments.tone) and arguments.tone > 0):
            raise ValueError(f"tone of {arguments.tone:g} Hz is not a positive frequency")
        if arguments.harmonics < 2:
            raise ValueError(f"--harmonics {arguments.harmonics} sums no harmonic")

        # Read the record
        if not arguments.record:
            check_operating_point(default_record().parent)
        record = arguments.record or default_record()
        print(f"thd: reading {record}")
        time, value = read_record(record)

        # Transform the whole periods
        power, periods = coherent_spectrum(time, value, arguments.tone)
        print(f"thd: {len(time) - 1} samples over {periods} periods of {arguments.tone:g} Hz")

        # Sum the harmonics
        result = thd_dbc(power, periods, arguments.harmonics)
        bins = harmonic_bins(power, periods, arguments.harmonics)
        left_out = arguments.harmonics - 1 - len(bins)
        print(f"thd: harmonics 2 to {len(bins) + 1} summed, {left_out} above Nyquist left out")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"thd: error: {error}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
