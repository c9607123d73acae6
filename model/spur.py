import math
from dataclasses import dataclass

import numpy as np

LOBE = 4                    # half width of the Blackman-Harris main lobe, bins
MIN_SAMPLES = 1024


@dataclass
class Spur:
    frequency: float        # Hz offset from the carrier
    dbc: float              # each sideband against the carrier


@dataclass
class SpurScan:
    worst: Spur             # largest spur from low to high
    close: Spur | None      # largest spur below low, reported apart
    resolution: float       # Hz a bin
    samples: int


def blackman_harris(count):
    n = np.arange(count)
    a = [0.35875, 0.48829, 0.14128, 0.01168]
    return (a[0] - a[1] * np.cos(2 * np.pi * n / count) + a[2] * np.cos(4 * np.pi * n / count)
            - a[3] * np.cos(6 * np.pi * n / count))


def scan(phase_cycles, sample_rate, low=10e3, high=25e6):
    """Largest spur from low to high offset, and the largest below low.

    The phase is in cycles of the carrier. Its mean and linear trend are removed, so a
    static offset or a small frequency error is not a spur. Each tone's amplitude comes
    from the power of its whole main lobe, so it reads the same on and between bins. A
    sideband of phase modulation beta sin(w t) (radians) is 20 log10(beta / 2) dBc.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or phase.size < MIN_SAMPLES:
        raise ValueError(f"the phase record needs at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds a value that is not finite")
    if not (sample_rate > 0 and 0 < low < high):
        raise ValueError("the sample rate and the offset band must be positive and ordered")

    count = phase.size
    index = np.arange(count)
    slope, intercept = np.polyfit(index, phase, 1)
    residual = phase - (slope * index + intercept)

    window = blackman_harris(count)
    power = np.abs(np.fft.rfft(residual * window)) ** 2
    resolution = sample_rate / count
    scale = 4.0 / (count * np.sum(window ** 2))

    # A tone is a bin that tops its own main lobe, and it is placed at the lobe's centroid.
    tones = []
    for k in range(1, power.size - LOBE - 1):
        first = max(k - LOBE, 0)
        lobe = power[first:k + LOBE + 1]
        if power[k] < lobe.max() or power[k] <= 0.0 or power[k - 1] == power[k]:
            continue
        amplitude = math.sqrt(scale * lobe.sum())
        beta = 2 * math.pi * amplitude
        centroid = np.sum(np.arange(first, k + LOBE + 1) * lobe) / lobe.sum()
        tones.append(Spur(float(centroid * resolution), 20 * math.log10(beta / 2)))

    inside = [tone for tone in tones if low <= tone.frequency <= high]
    below = [tone for tone in tones if tone.frequency < low]
    if not inside:
        raise ValueError("no bin of the record lies inside the offset band")
    worst = max(inside, key=lambda tone: tone.dbc)
    close = max(below, key=lambda tone: tone.dbc) if below else None
    return SpurScan(worst, close, resolution, count)
