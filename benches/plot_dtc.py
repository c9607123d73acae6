import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 128


def read_delays(path):
    """Return the delay in ns of codes 0 to 127 from the bench's wrdata file."""
    codes, delays = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: expected 2 columns, got {len(fields)}: {line!r}")
        code, delay = (float(x) for x in fields)
        codes.append(int(round(code)))
        delays.append(delay)
    if codes != list(range(CODES)):
        raise ValueError(f"{path}: expected codes 0 to {CODES - 1} in order, got {len(codes)} rows")
    if min(delays) <= 0:
        raise ValueError(f"{path}: a code has no positive delay")
    return delays


def end_point_inl(delays):
    """Return the mean step in ns and each code's distance from the end-point line in steps."""
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    if step <= 0:
        raise ValueError("delay does not rise from code 0 to the last code")
    return step, [(d - delays[0] - k * step) / step for k, d in enumerate(delays)]


def plot(delays, corner, output):
    step, inl = end_point_inl(delays)
    codes = range(len(delays))
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(codes, delays, color="tab:blue", linewidth=1.5)
    top.set_ylabel("delay (ns)")
    top.set_title(f"DTC delay per code, dtc bench, schematic, {corner}")
    top.grid(True, alpha=0.3)
    top.text(0.02, 0.92, f"t0 {delays[0]:.3f} ns, LSB {step * 1e3:.2f} ps",
             transform=top.transAxes, fontsize=8, va="top")
    bottom.plot(codes, inl, color="tab:red", linewidth=1.2)
    bottom.axhline(0, color="black", linewidth=0.6)
    limit = 0.003 * (len(delays) - 1)
    bottom.axhline(limit, color="tab:gray", linestyle="--", linewidth=0.8, label="0.3 % of range")
    bottom.axhline(-limit, color="tab:gray", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlim(0, len(delays) - 1)
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the delay and INL of every code from the dtc bench.")
    parser.add_argument("data", help="dtc_delay.txt written by benches/dtc.sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/plots/dtc_delay.png")
    args = parser.parse_args(argv)
    plot(read_delays(args.data), args.corner, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
