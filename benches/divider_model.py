import math

from loopdeck import SimulationFailed

# STATE NUMBERS
COUNTING = 0                      # count after the edge, window not armed
ARMED = 100                       # count just reloaded, window armed
FIRST_RUN = 200                   # counting down to the first arming, divider output low
MODULI = range(8, 16)


def state_count(state):
    return state % 100


def next_state(state, modulus):
    """State after a ckn rising edge. The edge that ends a count arms the window and reloads the
    count with the modulus present then, as the transistor divider does."""
    if modulus not in MODULI:
        raise SimulationFailed(f"modulus {modulus} is outside 8 to 15")
    kind, count = state - state_count(state), state_count(state)
    if count == 1:
        return ARMED + modulus
    return (FIRST_RUN if kind == FIRST_RUN else COUNTING) + count - 1


def state_outputs(state):
    """(armed, divider output) of a state. The output rises with the arming and falls when the
    count reaches 4, so it stays low until the first arming."""
    kind, count = state - state_count(state), state_count(state)
    return int(kind == ARMED), int(kind != FIRST_RUN and count >= 5)


def states(first):
    if not 1 <= first < 100:
        raise SimulationFailed(f"the first arming after {first} ckn edges is out of reach")
    return ([COUNTING + count for count in range(1, max(MODULI))] + [ARMED + modulus for modulus in MODULI]
            + [FIRST_RUN + count for count in range(1, first + 1)])


def state_table(first):
    """The d_state table of the divider, inputs m0 m1 m2, outputs armed and divider output."""
    lines = []
    for state in states(first):
        armed, output = state_outputs(state)
        for modulus in MODULI:
            bits = " ".join(str((modulus - 8) >> bit & 1) for bit in range(3))
            head = f"{state} {armed}s {output}s " if modulus == MODULI[0] else "    "
            lines.append(f"{head}{bits} -> {next_state(state, modulus)}")
    return "\n".join(lines) + "\n"


def arming_edges(first, moduli, edges):
    """Indices of the ckn edges, counted from one, that arm a window, with moduli[k] present at
    the k-th arming. A check of the table against the divider's rule."""
    state, armed, found = FIRST_RUN + first, 0, []
    for edge in range(1, edges + 1):
        modulus = moduli[min(armed, len(moduli) - 1)]
        state = next_state(state, modulus)
        if state_outputs(state)[0]:
            found.append(edge)
            armed += 1
    return found


def release_time(frequency, phase0, offset, earliest=20e-12):
    """Middle of the first stretch, no sooner than `earliest`, in which a ring node with this start
    phase and offset is low. The node's low stretch is centred three quarters of a cycle after its
    rising edge."""
    cycles = math.ceil(frequency * earliest + phase0 - offset + 0.25)
    return (cycles - 0.25 - phase0 + offset) / frequency


def first_count(frequency, arming, phase0, offset, since=0.0):
    """ckn edges after `since` up to the one at or before `arming` on a ring of this frequency,
    start phase and node offset."""
    count = (math.floor(frequency * arming + phase0 - offset + 1e-6)
             - math.floor(frequency * since + phase0 - offset))
    if count < 1:
        raise SimulationFailed("the first window would be armed before the first ckn edge")
    return count
