# Strike bench logs written as the deck writes them

import math

from vigillatch.benches import strike

VDD = 3.3
BIT = strike.Target(nodes=("a", "b"), storage=("a", "b", "xa"), hold={"WL": "0", "BL": "b"}, output="Q")
NETS = ["a", "b", "xa"]
LEAKAGE = 1e-12


def held(state=1):
    """Held levels of the test bit with a at state."""
    return {"a": state * VDD, "b": (1 - state) * VDD, "xa": 0.83 * VDD * state, "q": state * VDD,
            "leakage": LEAKAGE}


def after(state=1, upset=False, extreme=None):
    """Levels at the check: the held ones, or every node flipped."""
    levels = held(1 - state if upset else state)
    return {"a": levels["a"], "b": levels["b"], "xa": levels["xa"], "q": levels["q"], "idd": 3e-9,
            "state_idd": LEAKAGE, "extreme": -0.1 if extreme is None else extreme}


def search(threshold, state=1, stall=None, extreme=None):
    """The rounds of a search whose bit upsets from threshold in fC, as the deck runs
    them: [(charge, upset, ended, after)]. None never upsets. stall is a round whose
    transient ended early."""
    low, high = strike.LEAST, strike.MOST
    lines = []
    for number in range(strike.rounds()):
        charge = high if number == 0 else low if number == 1 else math.sqrt(low * high)
        upset = threshold is not None and charge >= threshold
        ended = strike.CHECK / 2 if number == stall else strike.CHECK + strike.TAIL
        lines.append((float(f"{charge:.6g}"), upset, ended, after(state, upset, extreme)))
        if upset:
            high = charge
        else:
            low = charge
        if (number == 0 and not upset) or (number == 1 and upset):
            break
    return lines


def log(searches, states):
    """Log text of several searches, each printed after its held line."""
    lines = []
    for number, (rounds, state) in enumerate(zip(searches, states)):
        values = held(state)
        lines.append(f"held {number} " + " ".join(f"{values[key]:.6g}" for key in strike.held_keys(NETS)))
        for count, (charge, upset, ended, levels) in enumerate(rounds):
            lines.append(f"search {number} round {count} charge {charge:.6g} upset {int(upset)} ended {ended:.6g} "
                         + " ".join(f"{levels[key]:.6g}" for key in strike.round_keys(NETS)))
    return "\n".join(lines) + "\n"
