"""Lock transient of the transistor loop: control voltage and sampled error per reference cycle."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.load(source)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    start = data["dtc"][0]

    upper.plot((data["time"] - start) * 1e9, data["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)

    lower.plot((data["dtc"] - start) * 1e9, 100 * data["errors"], ".-", markersize=3, linewidth=0.6)
    lower.axhline(0, color="grey", linestyle=":")
    lower.set_ylabel("sampled error (% of T)")
    lower.set_xlabel("time from the first reference edge (ns)")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOCK.npz OUT.png")
    main(sys.argv[1], sys.argv[2])
