"""Parameters of the Verilog-A model from the block runs, and the model card."""

import math
from pathlib import Path

import numpy as np

from thips import codetable

# the kit's cap_cmim has 55 mohm in series with its capacitance, so the drop across it
# gives the current of the output coupling, which the load block has no probe for
CMIM_SERIES_OHM = 0.055
PORT_OHM = 50.0

# two equal poles settle to 0.1% of a step after this many time constants
TWO_POLE_SETTLE = 9.2335

STATE_LINES = {"plus": codetable.PLUS, "minus": codetable.MINUS,
               "outp": codetable.CANCEL_OUTP, "outn": codetable.CANCEL_OUTN}
ARRAYS = ("i", "q")
HALF_GROUPS = len(codetable.HALF_GROUP_UNITS)

# vectors that the path deck writes for every word, complex
PATH_VECTORS = ("v(srcp)", "v(srcn)", "v(rfin_p)", "v(rfin_n)", "v(ip)", "v(in)", "v(qp)", "v(qn)",
                "i(vbip)", "i(vbin)", "i(vbqp)", "i(vbqn)", "i(vcorep)", "i(vcoren)",
                "v(outp)", "v(outn)", "v(xload.xcp.1)", "v(xload.xcn.1)", "v(rfout_p)", "v(rfout_n)",
                "v(lp)", "v(ln)")


def dark_state(group):
    """The state that the dark word (every unit cancelled) gives a half group."""
    return "outp" if group % 2 == 0 else "outn"


def word(states_i, states_q):
    """g[39:0] from the state names of the ten half groups of each array."""
    lines = [level for states in (states_i, states_q) for state in states for level in STATE_LINES[state]]
    return sum(level << index for index, level in enumerate(lines))


def dark_word():
    return word([dark_state(h) for h in range(HALF_GROUPS)], [dark_state(h) for h in range(HALF_GROUPS)])


def probe_words():
    """(name, word): the dark word, then each half group moved alone to each of its other states."""
    found = [("dark", dark_word())]
    for array in ARRAYS:
        for group in range(HALF_GROUPS):
            for state in STATE_LINES:
                if state == dark_state(group):
                    continue
                states = {name: [dark_state(h) for h in range(HALF_GROUPS)] for name in ARRAYS}
                states[array][group] = state
                found.append((f"{array}{group}_{state}", word(states["i"], states["q"])))
    return found


def read_table(path, names):
    """Complex vectors against frequency from a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (frequencies, {name: complex array}). The header must name exactly the vectors asked for.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no table")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    expected = ["frequency"] + [part for name in names for part in (name, name)]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise ValueError(f"{path}: columns {header[:6]}... are not {expected[:6]}...")
    try:
        table = np.atleast_2d(np.loadtxt(lines[1:]))
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != len(expected) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {len(expected)} finite columns, found {table.shape[1]}")
    values = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return table[:, 0], values


def path_signals(vectors):
    """Differential signals of one run of the path deck: voltages, and currents as p minus n."""
    v = vectors
    signals = {
        "v_in": v["v(rfin_p)"] - v["v(rfin_n)"],
        "i_in": ((v["v(srcp)"] - v["v(rfin_p)"]) - (v["v(srcn)"] - v["v(rfin_n)"])) / PORT_OHM,
        "v_gi": v["v(ip)"] - v["v(in)"],
        "v_gq": v["v(qp)"] - v["v(qn)"],
        # the probes run from the buffer drains to the arrays, and from the arrays to outp, outn
        "i_di": -(v["i(vbip)"] - v["i(vbin)"]),
        "i_dq": -(v["i(vbqp)"] - v["i(vbqn)"]),
        "i_core": -(v["i(vcorep)"] - v["i(vcoren)"]),
        "v_o": v["v(outp)"] - v["v(outn)"],
        "i_couple": ((v["v(outp)"] - v["v(xload.xcp.1)"]) - (v["v(outn)"] - v["v(xload.xcn.1)"])) / CMIM_SERIES_OHM,
        "v_rf": v["v(rfout_p)"] - v["v(rfout_n)"],
        "i_port": ((v["v(rfout_p)"] - v["v(lp)"]) - (v["v(rfout_n)"] - v["v(ln)"])) / PORT_OHM,
    }
    for name, value in signals.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not finite")
    return signals


def network(forward, backward):
    """The word-independent parameters from the dark word driven from the input and from the output.

    Admittances are differential (a branch between p and n, or each side's series coupling);
    transfers take differences of voltages and of currents.
    """
    for name in ("v_in", "v_gi", "v_gq", "v_o"):
        if np.any(forward[name] == 0):
            raise ValueError(f"{name} of the forward run is zero")
    if np.any(backward["v_o"] == 0):
        raise ValueError("no signal at the outputs in the backward run")
    y_array = backward["i_core"] / (2 * backward["v_o"])
    return {
        "y_in": forward["i_in"] / (2 * forward["v_in"]),
        "h_i": forward["v_gi"] / forward["v_in"],
        "h_q": forward["v_gq"] / forward["v_in"],
        "gm_i": forward["i_di"] / forward["v_gi"],
        "gm_q": forward["i_dq"] / forward["v_gq"],
        "y_array": y_array,
        "y_out": y_array - (forward["i_core"] + forward["i_couple"]) / (2 * forward["v_o"]),
        "y_couple": forward["i_couple"] / (forward["v_o"] - forward["v_rf"]),
        "y_pad": (forward["i_couple"] - forward["i_port"]) / (2 * forward["v_rf"]),
        "y_dark": norton(forward, y_array) / forward["v_in"],
    }


def norton(signals, y_array):
    """Current difference that the arrays' own sources sink, with their output admittance taken off."""
    return signals["i_core"] - 2 * y_array * signals["v_o"]


def weights(runs, y_array):
    """{(array, group, state): complex weight} from the runs of probe_words, as changes from the dark word.

    A weight is the change of the arrays' current difference against the drain current
    difference of its own array, so the dark state of each half group weighs zero.
    """
    dark = norton(runs["dark"], y_array)
    found = {}
    for array in ARRAYS:
        for group in range(HALF_GROUPS):
            for state in STATE_LINES:
                if state == dark_state(group):
                    found[array, group, state] = np.zeros_like(dark)
                    continue
                run = runs.get(f"{array}{group}_{state}")
                if run is None:
                    raise ValueError(f"no run of half group {array}{group} in state {state}")
                found[array, group, state] = (norton(run, y_array) - dark) / run[f"i_d{array}"]
    return found


def state_gain(parameters, index, word_value):
    """Current difference at the outputs against the input voltage for a word, by the model's sums."""
    total = parameters["y_dark"][index]
    for array in ARRAYS:
        chain = parameters[f"h_{array}"][index] * parameters[f"gm_{array}"][index]
        offset = 0 if array == "i" else codetable.LINES_PER_ARRAY
        for group in range(HALF_GROUPS):
            pair = (word_value >> (offset + 2 * group) & 1, word_value >> (offset + 2 * group + 1) & 1)
            state = next(name for name, lines in STATE_LINES.items() if lines == pair)
            total = total + chain * parameters["weights"][array, group, state][index]
    return total


def output_voltages(parameters, index, current):
    """(v_o, v_rf) for a current difference sunk at the core outputs, with 50 ohm on each side of rfout."""
    y_out, y_couple, y_pad = (parameters[key][index] for key in ("y_out", "y_couple", "y_pad"))
    share = (y_couple / 2) / (y_couple / 2 + y_pad + 1 / (2 * PORT_OHM))
    v_o = -current / 2 / (y_out + y_couple / 2 * (1 - share))
    return v_o, share * v_o


def transmission(parameters, index, word_value):
    """Sdd21 of a word, from a 50 ohm source on each side of rfin to 50 ohm loads."""
    v_in = 1 / (1 + 2 * PORT_OHM * parameters["y_in"][index])
    _, v_rf = output_voltages(parameters, index, state_gain(parameters, index, word_value) * v_in)
    return 2 * v_rf


def unit_weights(found, array, index=0):
    """Weight of each magnitude half group in units of the code table, and the fitted weight of one unit.

    The plus and minus states are halved apart, which takes out what the cancelled state leaves.
    """
    groups = range(8)
    swing = np.array([(found[array, g, "plus"][index] - found[array, g, "minus"][index]) / 2 for g in groups])
    units = np.array(codetable.HALF_GROUP_UNITS[:8], dtype=float)
    unit = complex(np.sum(swing * units) / np.sum(units ** 2))
    if unit == 0:
        raise ValueError(f"array {array}: every weight is zero")
    return swing / unit, unit


def weight_error_pct(found, index=0):
    """Largest departure of a magnitude half group's weight from its units, in % of the full scale of 15 units."""
    worst = 0.0
    for array in ARRAYS:
        ratio, _ = unit_weights(found, array, index)
        departure = np.abs(ratio - np.array(codetable.HALF_GROUP_UNITS[:8])) / codetable.FULL_SCALE * 100
        worst = max(worst, float(np.max(departure)))
    return worst


ORDERS = np.round(np.arange(1.0, 4.001, 0.01), 2)
# the knee given to a detector that does not compress within the sweep
NO_KNEE_V = 10.0


def detector_law(amplitudes, readings):
    """(dark, gain, knee, order) of reading = dark + gain p / (1 + (p / knee^2)^order), p = amplitude^2.

    The first amplitude must be zero (the dark reading). For each order of ORDERS, 1/(reading - dark)
    is linear in 1/p and p^(order-1), and the order with the least relative error is kept. Readings
    that do not compress give a square law with the knee at NO_KNEE_V.
    """
    a, r = np.asarray(amplitudes, dtype=float), np.asarray(readings, dtype=float)
    if len(a) < 4 or len(a) != len(r) or a[0] != 0 or np.any(np.diff(a) <= 0) or not np.all(np.isfinite(r)):
        raise ValueError("the law needs a dark reading and at least three rising amplitudes")
    dark = r[0]
    above = r[1:] - dark
    if np.any(above <= 0):
        raise ValueError("a reading at or below the dark reading")
    p = a[1:] ** 2
    gain = float(np.sum(above * p) / np.sum(p * p))
    best = (float(np.max(np.abs(gain * p / above - 1))), gain, NO_KNEE_V, 1.0)
    for order in ORDERS:
        basis = np.column_stack([1 / p, p ** (order - 1)]) * above[:, None]
        (inverse_gain, knee_term), *_ = np.linalg.lstsq(basis, np.ones_like(p), rcond=None)
        if inverse_gain <= 0 or knee_term <= 0:
            continue
        gain = 1 / inverse_gain
        error = float(np.max(np.abs(gain * p / (1 + knee_term * gain * p ** order) / above - 1)))
        if error < best[0]:
            best = (error, gain, (knee_term * gain) ** (-1 / (2 * order)), float(order))
    if best[1] <= 0:
        raise ValueError("the reading does not rise with the amplitude")
    return float(dark), float(best[1]), float(best[2]), best[3]


def settle_time(times, values, start, stop, period, tolerance=1e-3):
    """Time after start at which one-period averages last leave the final value by tolerance of the step."""
    t, v = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    grid = np.arange(start + period, stop, period / 32)
    fine = np.arange(start, stop + period / 64, period / 64)
    level = np.interp(fine, t, v)
    cumulative = np.concatenate([[0.0], np.cumsum((level[1:] + level[:-1]) / 2) * (period / 64)])
    averages = (np.interp(grid, fine, cumulative) - np.interp(grid - period, fine, cumulative)) / period
    final, before = averages[-1], float(np.interp(start, t, v))
    step = final - before
    if step == 0:
        raise ValueError("no step to settle")
    outside = np.flatnonzero(np.abs(averages - final) > abs(step) * tolerance)
    return float(grid[outside[-1]] - start) if len(outside) else float(period)


def complex_parameters(name, value):
    return {f"{name}_re": float(np.real(value)), f"{name}_im": float(np.imag(value))}


def card(name, frequency, parameters, index=0):
    """A .model card for one frequency of the sweep."""
    values = {"f0": frequency}
    for key in ("y_in", "h_i", "h_q", "gm_i", "gm_q", "y_dark", "y_out", "y_couple", "y_pad"):
        values.update(complex_parameters(key, parameters[key][index]))
    values["v1db_i"] = parameters["v1db_i"]
    values["v1db_q"] = parameters["v1db_q"]
    for (array, group, state), weight in parameters["weights"].items():
        values.update(complex_parameters(f"{array}{group}_{state}", weight[index]))
    for key in ("det_ref_v", "det_dark_v", "det_gain", "det_knee_v", "det_order", "det_tau", "det_r_out", "det_r_ref"):
        values[key] = parameters[key]
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
    # the model makes these capacitances, which must not be negative in a transient;
    # an inductive y_in or y_out is an inductor
    for key in ("y_couple", "y_pad"):
        if values[f"{key}_im"] < 0:
            raise ValueError(f"{key} is inductive, which the model can't make")
    lines = [f".model {name} thips_model"] + [f"+ {key}={value:.10g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
