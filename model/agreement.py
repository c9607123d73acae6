import numpy as np

AFTER_STEP = 25


def _errors(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def step_error_pct(transistor, model, step, cycles=AFTER_STEP):
    """Largest difference between MODEL and TRANSISTOR in the per-cycle correction e[k+1] - e[k]
    over CYCLES corrections from sample STEP on (the first sample that carries the step), as a
    percentage of the transistors' first correction, e[STEP + 1] - e[STEP].

    Both sequences hold the sampled error of the same cycles in the same unit and must reach
    STEP + CYCLES."""
    transistor = _errors(transistor, "transistor")
    model = _errors(model, "model")
    if not isinstance(step, (int, np.integer)) or step < 0:
        raise ValueError("step must be a sample index")
    if cycles < 1:
        raise ValueError("cycles must be positive")
    need = step + cycles + 1
    for name, array in (("transistor", transistor), ("model", model)):
        if array.size < need:
            raise ValueError(f"{name} has {array.size} samples, the comparison needs {need}")

    span = slice(step, step + cycles + 1)
    reference = np.diff(transistor[span])
    candidate = np.diff(model[span])
    first = reference[0]
    if first == 0:
        raise ValueError("the transistors show no correction after the step")
    return float(100 * np.max(np.abs(candidate - reference)) / abs(first))
