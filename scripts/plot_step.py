# Gain-4 step response

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import settle_time, step_windows  # noqa: E402
from record import read_table  # noqa: E402

GAIN = 4
WINDOW = 1.5e-6
LEAD = 0.2e-6
ERROR_SPAN_MV = 5


def read_model(path):
    """Model step record: comment lines, a header line naming time and the output, then two numbers a line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: model record not found")
    # Skip the comment lines at the top, such as the model bench's own title
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != 2:
        raise ValueError(f"{path}: line 1 must name two columns, time and the output")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not two numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: record has fewer than two samples")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase through the record")
    return table[:, 0], table[:, 1]


def step_edges(time, source, out, band):
    """[(name, edge time, settling seconds, final value)] for each edge of the source."""
    windows = step_windows(time, source)
    if len(windows) != 2 or windows[0][1] == windows[1][1]:
        raise ValueError(f"record has {len(windows)} input edges, the step bench gives a rise and a fall")
    found = []
    for edge, direction, end in windows:
        seconds, final = settle_time(time, out, edge, end, band)
        found.append(("rise" if direction > 0 else "fall", edge, seconds, final))
    return found


def model_final(time, out, edge, end):
    window = (time >= edge) & (time < end)
    if window.sum() < 20:
        raise ValueError(f"model record has too few samples between {edge:g} and {end:g} s")
    value = out[window]
    return value[-max(2, len(value) // 10):].mean()


def plot(time, source, out, edges, band, corner, output, model=None):
    vcm = (source.max() + source.min()) / 2
    ideal = vcm + GAIN * (source - vcm)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex="col",
                                gridspec_kw={"height_ratios": [3, 2]})

    for column, (name, edge, seconds, final) in enumerate(edges):
        upper, lower = axes[0][column], axes[1][column]
        start, stop = edge - LEAD, edge + WINDOW
        shown = (time >= start) & (time <= stop)
        t = (time[shown] - edge) * 1e6

        # Draw the output against four times the input
        upper.plot(t, ideal[shown], color="tab:gray", linewidth=1, linestyle="--", label="input x 4 about vcm")
        upper.plot(t, out[shown], color="tab:blue", linewidth=1.2, label="output, transistors")

        # Draw the error against the band
        lower.plot(t, (out[shown] - final) * 1e3, color="tab:blue", linewidth=1.2)
        lower.axhspan(-band * 1e3, band * 1e3, color="tab:green", alpha=0.15, label=f"{band * 1e3:g} mV band")
        lower.axvline(seconds * 1e6, color="tab:red", linewidth=0.8, linestyle=":")
        lower.text(seconds * 1e6, ERROR_SPAN_MV * 0.8, f" {seconds * 1e6:.3f} us", color="tab:red", fontsize=8)

        # Overlay the model
        if model is not None:
            model_time, model_out = model
            end = edges[column + 1][1] if column + 1 < len(edges) else model_time[-1] + 1
            reference = model_final(model_time, model_out, edge, end)
            within = (model_time >= start) & (model_time <= stop)
            if within.sum() < 2:
                raise ValueError(f"model record does not cover the {name} edge")
            mt = (model_time[within] - edge) * 1e6
            upper.plot(mt, model_out[within], color="tab:orange", linewidth=1, label="output, model")
            lower.plot(mt, (model_out[within] - reference) * 1e3, color="tab:orange", linewidth=1)

        upper.set_title(f"{name.capitalize()}, settled in {seconds * 1e6:.3f} us", fontsize=9)
        lower.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)
        lower.set_xlabel("Time from the input edge (us)")
        for panel in (upper, lower):
            panel.grid(True, linewidth=0.3)

    # Label the rows
    axes[0][0].set_ylabel("Voltage (V)")
    axes[1][0].set_ylabel("From final value (mV)")
    axes[0][0].legend(loc="center right", fontsize=7)
    axes[1][0].legend(loc="lower right", fontsize=7)
    figure.suptitle(f"1 V output step at gain 4 into 5 pF, {corner}, every block extracted", fontsize=10)
    figure.tight_layout()

    # Write the image
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the gain-4 step response")
    parser.add_argument("record", help="step_record.txt of the step bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True, help="corner named in the title")
    parser.add_argument("--model", help="model step record, columns time and out, on the bench's time base")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band in volts")
    arguments = parser.parse_args(argv)
    try:
        print(f"plot_step: reading {arguments.record}")
        table = read_table(arguments.record, ["v(sig)", "v(out)"])
        time, source, out = table["time"], table["v(sig)"], table["v(out)"]
        edges = step_edges(time, source, out, arguments.band)
        model = None
        if arguments.model:
            print(f"plot_step: reading the model record {arguments.model}")
            model = read_model(arguments.model)
        for name, _, seconds, _ in edges:
            print(f"plot_step: {name} settles in {seconds * 1e6:.4f} us")
        plot(time, source, out, edges, arguments.band, arguments.corner, arguments.output, model)
    except (OSError, ValueError) as error:
        print(f"plot_step: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_step: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
