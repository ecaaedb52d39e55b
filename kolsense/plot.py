"""VOUT and inductor current of a converter run, as a PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kolsense import measure


def plot(data_path, png_path, title):
    data = measure.read_wrdata(data_path, ["vo", "il"])
    time_us = 1e6 * data["time"]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.plot(time_us, data["vo"], linewidth=0.8)
    upper.axhspan(3.3 * 0.97, 3.3 * 1.03, color="tab:green", alpha=0.15, label="3.3 V +-3 %")
    upper.set_ylabel("VOUT (V)")
    upper.legend(loc="lower right")
    upper.set_title(title)
    lower.plot(time_us, 1e3 * data["il"], linewidth=0.5, color="tab:red")
    lower.set_ylabel("inductor current (mA)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m kolsense.plot DATA PNG TITLE", file=sys.stderr)
        sys.exit(2)
    try:
        plot(*sys.argv[1:])
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
