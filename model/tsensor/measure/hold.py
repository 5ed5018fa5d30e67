"""Figures of the first integrator's hold bench: plate margin and charge lost."""

import numpy as np

from . import waveform

NAMES = ["p1e", "p2e", "b_p", "x_p", "b_n", "x_n", "out_p", "out_n", "int_reset", "dp_src"]


class HoldError(ValueError):
    pass


def drift_per_cycle(t, value, ends):
    """Mean change of value from one sample time to the next."""
    samples = waveform.sample(t, value, ends)
    if len(samples) < 2:
        raise HoldError("at least two sample times are needed for a drift")
    return float(np.mean(np.diff(samples)))


def plate_leak(t, plate, out, starts, ends, c2, pieces=8):
    """Charge that leaves a floating plate in each window, from the second half of it.

    While the plate floats it follows its output through C2, less a small share
    k of the output's own movement (the plate's wiring to ground). Each window's
    second half is cut into pieces, and the drop of plate - out in each piece is
    fitted as -k times the output's movement less the leak current over C2. The
    result is the leak current times the window's length, in coulombs, positive
    when charge leaves the plate.
    """
    starts = np.asarray(starts, float)
    ends = np.asarray(ends, float)
    if starts.shape != ends.shape or len(starts) == 0 or np.any(ends <= starts):
        raise HoldError("plate windows must be given in pairs that end after they start")
    if pieces < 2:
        raise HoldError("the fit needs at least two pieces a window")
    rows, drops = [], []
    for start, end in zip(starts, ends):
        edges = np.linspace(start + 0.5 * (end - start), end, pieces + 1)
        across = waveform.sample(t, np.asarray(plate) - np.asarray(out), edges)
        moved = waveform.sample(t, out, edges)
        for i in range(pieces):
            rows.append([-(moved[i + 1] - moved[i]), -(edges[i + 1] - edges[i]) / c2])
            drops.append(across[i + 1] - across[i])
    (_, current), *_ = np.linalg.lstsq(np.array(rows), np.array(drops), rcond=None)
    return float(current * np.mean(ends - starts))


def figures(data, c2, skip=2, hold=6, settle=2):
    missing = [name for name in NAMES if name not in data]
    if missing:
        raise HoldError(f"the record has no {', '.join(missing)}")
    if c2 <= 0:
        raise HoldError("the integrating capacitor must be positive")
    t = data["scale"]
    level = 0.5 * max(data["p1e"].max(), data["p2e"].max())

    # PLATE MARGIN IN RESET PHASES
    rise2, fall2 = waveform.phases(t, data["p2e"], level)
    rise2, fall2 = rise2[skip:], fall2[skip:]
    if len(rise2) < hold + 2:
        raise HoldError(f"only {len(rise2)} reset phases after the first {skip}")
    settle_time = 0.1 * (fall2 - rise2)
    margins = [waveform.window_min(t, data[f"b_{half}"] - data[f"x_{half}"], rise2 + settle_time, fall2)
               for half in ("p", "n")]

    # LOWEST SUMMING NODE AFTER START-UP
    after = t >= rise2[0]
    summing_low = float(min(data["x_p"][after].min(), data["x_n"][after].min()))

    # WINDOWS: ZERO STATE, THEN THE HELD STATE
    _, fall1 = waveform.phases(t, data["p1e"], level)
    released = waveform.crossings(t, data["int_reset"], level, -1)
    if len(released) == 0:
        raise HoldError("int_reset never fell")
    plate = data["dp_src"]
    late = plate[t > released[0]]
    middle = 0.5 * (late.max() + late.min())
    moves = np.concatenate([waveform.crossings(t, plate, middle, direction) for direction in (1, -1)])
    moves = moves[moves > released[0]]
    if len(moves) == 0:
        raise HoldError("the input plates never move after int_reset")
    zero = fall1[(fall1 > released[0]) & (fall1 < moves.min())][settle:] - 2e-9
    if len(zero) < 3:
        raise HoldError(f"only {len(zero)} integrating phases hold the zero state")
    held = fall1[fall1 > moves.max()] - 2e-9
    if len(held) < hold + 1:
        raise HoldError(f"only {len(held)} integrating phases after the input, {hold + 1} needed")
    held = held[-(hold + 1):]

    # CHARGE LOST
    vd = data["out_p"] - data["out_n"]
    steps = np.diff(waveform.sample(t, vd, held))
    lost = c2 * np.mean(np.abs(steps)) / 2
    offset = c2 * drift_per_cycle(t, vd, zero) / 2

    # EACH FLOATING PLATE
    inside = (rise2 > held[0]) & (fall2 < held[-1])
    leaks = {half: plate_leak(t, data[f"b_{half}"], data[f"out_{half}"], rise2[inside], fall2[inside], c2)
             for half in ("p", "n")}

    return {
        "plate_margin_v": float(min(np.min(m) for m in margins)),
        "charge_lost_fc": lost * 1e15,
        "offset_lost_fc": abs(offset) * 1e15,
        "plate_leak_p_fc": leaks["p"] * 1e15,
        "plate_leak_n_fc": leaks["n"] * 1e15,
        "summing_low_v": summing_low,
    }
