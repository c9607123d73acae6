import numpy as np

import pllmeas


def _edges(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges")
    if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be finite and strictly increasing")
    return array


def sampled_edges(dtc_edges, ring_edges):
    """The ring edge nearest each DTC edge, as its index in ring_edges."""
    dtc = _edges(dtc_edges, "dtc_edges")
    ring = _edges(ring_edges, "ring_edges", minimum=2)
    after = np.clip(np.searchsorted(ring, dtc), 1, ring.size - 1)
    nearer = np.where(np.abs(dtc - ring[after - 1]) <= np.abs(ring[after] - dtc), after - 1, after)
    if np.any(np.diff(nearer) <= 0):
        raise ValueError("two DTC edges share one ring edge")
    return nearer


def cycle_frequencies(dtc_edges, ring_edges):
    """The ring's mean frequency from each sampled edge to the next, one fewer than the DTC edges."""
    ring = _edges(ring_edges, "ring_edges", minimum=2)
    index = sampled_edges(dtc_edges, ring)
    return np.diff(index) / np.diff(ring[index])


def frequency_between(ring_edges, start, stop):
    """The ring's mean frequency over its edges from start to stop."""
    ring = _edges(ring_edges, "ring_edges", minimum=2)
    if not stop > start:
        raise ValueError("the span must have positive length")
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 2:
        raise ValueError(f"fewer than two ring edges between {start:.4e} and {stop:.4e} s")
    return pllmeas.mean_frequency(inside)


def pulse_steps(time, vctrl, dtc_edges, period, before, after):
    """The step of vctrl across each DTC edge's pulse, and vctrl at each edge. A line is fitted to vctrl
    over the span `before` the edge and another over the span `after` it, each a pair of offsets from
    the edge, so that the drain of C2 through R is followed. The lines are fitted to vctrl averaged
    over one ring period, which takes out the ring's ripple, and they are read where that average
    crosses their mean, the middle of the pulse."""
    time = _edges(time, "time", minimum=2)
    vctrl = np.asarray(vctrl, dtype=float)
    dtc = _edges(dtc_edges, "dtc_edges")
    if vctrl.shape != time.shape or not np.all(np.isfinite(vctrl)):
        raise ValueError("vctrl must be finite and on the time grid")
    if not (before[0] < before[1] < after[0] < after[1]) or not period > 0:
        raise ValueError("the spans must follow each other and the period must be positive")
    if dtc[0] + before[0] - period / 2 < time[0] or dtc[-1] + after[1] + period / 2 > time[-1]:
        raise ValueError("a pulse lies outside the data")
    step = period / 64
    steps, levels = [], []
    for edge in dtc:
        grid = np.arange(edge + before[0] - period, edge + after[1] + period, step)
        smooth = np.convolve(np.interp(grid, time, vctrl), np.ones(64) / 64, mode="same")
        inside = (grid >= edge + before[0]) & (grid <= edge + after[1])
        grid, smooth = grid[inside] - edge, smooth[inside]
        early = grid <= before[1]
        late = grid >= after[0]
        line_before = np.polyfit(grid[early], smooth[early], 1)
        line_after = np.polyfit(grid[late], smooth[late], 1)
        gap = np.flatnonzero(~early & ~late)
        middle = (np.polyval(line_before, grid[gap]) + np.polyval(line_after, grid[gap])) / 2
        side = np.sign(smooth[gap] - middle)
        turn = np.flatnonzero(side[1:] != side[:-1])
        centre = grid[gap[turn[0]]] if turn.size else (before[1] + after[0]) / 2
        steps.append(np.polyval(line_after, centre) - np.polyval(line_before, centre))
        levels.append(np.polyval(line_before, 0.0))
    return np.array(steps), np.array(levels)


def reference_edges(reference_rises, dtc_edges, longest):
    """The reference edge at the pad that launched each DTC edge, the last one before it."""
    rises = _edges(reference_rises, "reference_rises")
    dtc = _edges(dtc_edges, "dtc_edges")
    index = np.searchsorted(rises, dtc) - 1
    if np.any(index < 0) or np.any(dtc - rises[np.clip(index, 0, None)] > longest):
        raise ValueError("a DTC edge has no reference edge within the DTC's range before it")
    if np.any(np.diff(index) != 1):
        raise ValueError("the DTC edges do not follow consecutive reference edges")
    return rises[index]


def largest_step(dtc_edges, moduli, period):
    """Largest step of the sampled error from one cycle to the next that a ring running exactly at
    1 / period would see, as a share of the period. That is the departure of each DTC interval
    from the modulus issued for it, which takes out the loop's own correction."""
    dtc = _edges(dtc_edges, "dtc_edges", minimum=2)
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size not in (dtc.size - 1, dtc.size):
        raise ValueError("moduli must have one entry per cycle")
    if not period > 0:
        raise ValueError("period must be positive")
    steps = np.diff(dtc) / period - moduli[:dtc.size - 1]
    return float(steps[np.argmax(np.abs(steps))])
