import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_tuning(path):
    """Return (band, f_low, f_high) lists from the bench's wrdata file.

    wrdata writes the band code as a scale column before each vector, so a
    row holds band, f_low, band, f_high.
    """
    bands, f_low, f_high = [], [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: expected 4 columns, got {len(fields)}: {line!r}")
        values = [float(x) for x in fields]
        if values[0] != values[2]:
            raise ValueError(f"{path}: band columns disagree: {line!r}")
        bands.append(int(round(values[0])))
        f_low.append(values[1])
        f_high.append(values[3])
    if len(bands) != 64 or bands != list(range(64)):
        raise ValueError(f"{path}: expected bands 0 to 63 in order, got {len(bands)} rows")
    if min(f_low) <= 0 or min(f_high) <= 0:
        raise ValueError(f"{path}: a band has no measured frequency")
    return bands, f_low, f_high


def plot(bands, f_low, f_high, corner, output):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.vlines(bands, f_low, f_high, color="tab:blue", linewidth=2.5,
              label="vctrl 0.45 to 1.15 V")
    ax.axhspan(450, 700, color="tab:green", alpha=0.12, label="450 to 700 MHz")
    ax.set_xlabel("band code")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Ring tuning range per band, vco bench, schematic, {corner}")
    ax.set_xlim(-1, 64)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the tuning range of every band from the vco bench.")
    parser.add_argument("data", help="vco_tuning.txt written by benches/vco.sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/plots/vco_tuning.png")
    args = parser.parse_args(argv)
    bands, f_low, f_high = read_tuning(args.data)
    plot(bands, f_low, f_high, args.corner, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
