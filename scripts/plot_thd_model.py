# Plot of the model's THD sweeps

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^corner (\w+)\s+(\d+)\s+(.*)$")
TONES = re.compile(r"^corner (\w+) gain((?:\s+[\d.]+k)+)\s*$")
TRANSISTORS = re.compile(r"^corner (\w+) gain 4 ([\d.]+) kHz(?: \(fitted\))?: .*extracted transistors (-?[\d.]+) dBc$")


def read_sweeps(path):
    """{corner: (tones in Hz, {gain: [dBc or None]})} from the record."""
    sweeps = {}
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            header = TONES.match(line)
            if header:
                tones = [float(field.rstrip("k")) * 1e3 for field in header.group(2).split()]
                sweeps[header.group(1)] = (tones, {})
                continue
            row = ROW.match(line)
            if row and row.group(1) in sweeps:
                tones, gains = sweeps[row.group(1)]
                fields = row.group(3).split()
                if len(fields) != len(tones):
                    raise ValueError(f"{path}: row {line!r} has {len(fields)} values for {len(tones)} tones")
                gains[int(row.group(2))] = [None if field == "failed" else float(field) for field in fields]
    if not sweeps:
        raise ValueError(f"{path}: no sweep found")
    return sweeps


def read_transistors(path):
    """{corner: [(tone in Hz, dBc)]} of the transistors at gain 4."""
    points = {}
    with open(path) as handle:
        for line in handle:
            found = TRANSISTORS.match(line.rstrip("\n"))
            if found:
                points.setdefault(found.group(1), []).append((float(found.group(2)) * 1e3, float(found.group(3))))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot THD against frequency from the model's record")
    parser.add_argument("record")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        sweeps = read_sweeps(arguments.record)
        transistors = read_transistors(arguments.record)
    except (OSError, ValueError) as error:
        print(f"plot_thd_model: error: {error}", file=sys.stderr)
        return 1

    # One panel a corner, one curve a gain
    figure, axes = plt.subplots(1, len(sweeps), figsize=(4 * len(sweeps), 3.6), sharey=True, squeeze=False)
    for axis, (corner, (tones, gains)) in zip(axes[0], sweeps.items()):
        for gain, values in sorted(gains.items()):
            points = [(tone, value) for tone, value in zip(tones, values) if value is not None]
            if points:
                axis.semilogx(*zip(*points), marker="o", markersize=3, label=f"gain {gain}, {1 if gain == 1 else 2} Vpp")
        if transistors.get(corner):
            axis.semilogx(*zip(*transistors[corner]), linestyle="none", marker="x", markersize=7, color="black",
                          label="transistors, gain 4")
        axis.set_title(f"model, {corner}")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("THD (dBc)")
    axes[0][-1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    print(f"plot_thd_model: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
