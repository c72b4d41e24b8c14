import math
import re

import numpy as np
import pytest

from tests.conftest import ROOT
from thips import codetable, model, modelfit

F0 = 19.5e9


def synthetic(unit=0.042 * np.exp(-0.7j), units=codetable.HALF_GROUP_UNITS, residue=2e-4 * np.exp(0.3j)):
    """Parameters of an ideal path: each state's weight in units of the code table, a small cancel residue."""
    parameters = {
        "y_in": np.array([0.0111 + 0.0008j]),
        "h_i": np.array([0.89 * np.exp(-2.17j)]),
        "h_q": np.array([0.87 * np.exp(-0.58j)]),
        "gm_i": np.array([0.0125 * np.exp(-0.41j)]),
        "gm_q": np.array([0.0124 * np.exp(-0.42j)]),
        "y_array": np.array([0.0013 + 0.0127j]),
        "y_out": np.array([0.0092 + 0.0139j]),
        "y_couple": np.array([0.0033 + 0.2455j]),
        "y_pad": np.array([0.00003 + 0.00011j]),
        "y_dark": np.array([5e-6 - 7e-6j]),
    }
    weights = {}
    for array in modelfit.ARRAYS:
        for group, size in enumerate(units):
            dark = modelfit.dark_state(group)
            other = "outn" if dark == "outp" else "outp"
            for state, value in (("plus", size * unit), ("minus", -size * unit), (dark, 0), (other, residue)):
                weights[array, group, state] = np.array([complex(value)])
    parameters["weights"] = weights
    return parameters


def vectors(parameters, word_value, backward=False):
    """What the path deck would write for a word of the synthetic path, driven from the input or the output."""
    p = {key: value[0] for key, value in parameters.items() if key != "weights"}
    if backward:
        v_in, current = 0.0, 0.0
        # the loads' 1 V EMF, 50 ohm each side: a Norton current of 1/100 into rfout
        v_rf = (1 / 100) / (p["y_couple"] / 2 + p["y_pad"] + 1 / 100 - (p["y_couple"] / 2) ** 2 / (p["y_out"] + p["y_couple"] / 2))
        v_o = v_rf * (p["y_couple"] / 2) / (p["y_out"] + p["y_couple"] / 2)
        sources, loads = (0.0, 0.0), (0.5, -0.5)
    else:
        v_in = 1 / (1 + 100 * p["y_in"])
        current = modelfit.state_gain(parameters, 0, word_value) * v_in
        v_o, v_rf = modelfit.output_voltages(parameters, 0, np.array([current]))
        v_o, v_rf = v_o[0] if np.ndim(v_o) else v_o, v_rf[0] if np.ndim(v_rf) else v_rf
        sources, loads = (0.5, -0.5), (0.0, 0.0)
    i_di, i_dq = p["gm_i"] * p["h_i"] * v_in, p["gm_q"] * p["h_q"] * v_in
    i_core = current + 2 * p["y_array"] * v_o
    i_couple = p["y_couple"] * (v_o - v_rf)
    drop = i_couple / 2 * modelfit.CMIM_SERIES_OHM
    found = {
        "v(srcp)": sources[0], "v(srcn)": sources[1], "v(rfin_p)": v_in / 2, "v(rfin_n)": -v_in / 2,
        "v(ip)": p["h_i"] * v_in / 2, "v(in)": -p["h_i"] * v_in / 2, "v(qp)": p["h_q"] * v_in / 2, "v(qn)": -p["h_q"] * v_in / 2,
        "i(vbip)": -i_di / 2, "i(vbin)": i_di / 2, "i(vbqp)": -i_dq / 2, "i(vbqn)": i_dq / 2,
        "i(vcorep)": -i_core / 2, "i(vcoren)": i_core / 2,
        "v(outp)": v_o / 2, "v(outn)": -v_o / 2, "v(xload.xcp.1)": v_o / 2 - drop, "v(xload.xcn.1)": -v_o / 2 + drop,
        "v(rfout_p)": v_rf / 2, "v(rfout_n)": -v_rf / 2, "v(lp)": loads[0], "v(ln)": loads[1],
    }
    return {name: np.array([complex(value)]) for name, value in found.items()}


def write_table(path, values, frequency=F0):
    header = "frequency " + " ".join(f"{name} {name}" for name in modelfit.PATH_VECTORS)
    row = [frequency] + [part for name in modelfit.PATH_VECTORS for part in (values[name][0].real, values[name][0].imag)]
    path.write_text(header + "\n" + " ".join(f"{value:.15e}" for value in row) + "\n")


def extract(parameters, tmp_path=None):
    runs = {name: modelfit.path_signals(vectors(parameters, word)) for name, word in modelfit.probe_words()}
    found = modelfit.network(runs["dark"], modelfit.path_signals(vectors(parameters, modelfit.dark_word(), backward=True)))
    found["weights"] = modelfit.weights(runs, found["y_array"])
    return found


def test_probe_words_move_one_half_group_each():
    # a probe keeps the switches on at each buffer drain, though not the balance of the outputs
    found = modelfit.probe_words()
    assert len(found) == 1 + 2 * 10 * 3
    assert found[0] == ("dark", codetable.word(0, 0))
    dark = found[0][1]
    for name, value in found[1:]:
        array, group = name[0], int(name[1:].split("_")[0])
        first = (0 if array == "i" else codetable.LINES_PER_ARRAY) + 2 * group
        changed = value ^ dark
        assert changed and changed & ~(3 << first) == 0, name
        assert [count[:2] for count in codetable.on_counts(value)] == [count[:2] for count in codetable.on_counts(dark)]
    assert len({value for _, value in found}) == len(found)


def test_extraction_returns_the_parameters_of_a_known_path():
    parameters = synthetic()
    found = extract(parameters)
    for key in ("y_in", "h_i", "h_q", "gm_i", "gm_q", "y_array", "y_out", "y_couple", "y_pad", "y_dark"):
        assert found[key][0] == pytest.approx(parameters[key][0], rel=1e-9), key
    for key, value in parameters["weights"].items():
        assert found["weights"][key][0] == pytest.approx(value[0], rel=1e-9, abs=1e-15), key
    for code in (0, 5, 17):
        word = codetable.code_word(code)
        assert modelfit.transmission(found, 0, word) == pytest.approx(modelfit.transmission(parameters, 0, word), rel=1e-9)


def test_a_probe_of_the_wrong_sign_is_caught():
    parameters = synthetic()
    values = vectors(parameters, modelfit.dark_word())
    values["i(vbip)"], values["i(vbin)"] = values["i(vbin)"], values["i(vbip)"]
    gm = modelfit.network(modelfit.path_signals(values), modelfit.path_signals(vectors(parameters, 0, backward=True)))["gm_i"]
    assert gm[0] == pytest.approx(-parameters["gm_i"][0], rel=1e-9)


def test_transmission_of_code_0():
    parameters = synthetic()
    word = codetable.code_word(0)
    i_value, q_value = codetable.weights(0)
    p = {key: value[0] for key, value in parameters.items() if key != "weights"}
    unit = 0.042 * np.exp(-0.7j)
    # code 0: I at +15 units, Q cancelled; every cancelled half group sits in its dark state
    assert (i_value, q_value) == (15, 0)
    current = (p["y_dark"] + 15 * unit * p["gm_i"] * p["h_i"]) / (1 + 100 * p["y_in"])
    y_rf = p["y_pad"] + 1 / 100
    z = 1 / (p["y_out"] + 1 / (2 / p["y_couple"] + 1 / y_rf))
    v_o = -current / 2 * z
    v_rf = v_o * (p["y_couple"] / 2) / (p["y_couple"] / 2 + y_rf)
    assert modelfit.transmission(parameters, 0, word) == pytest.approx(2 * v_rf, rel=1e-12)


def test_weights_against_the_code_table():
    assert modelfit.weight_error_pct(synthetic()["weights"]) == pytest.approx(0.0, abs=1e-9)
    halved = list(codetable.HALF_GROUP_UNITS)
    halved[4] = halved[5] = 1
    found = synthetic(units=halved)["weights"]
    for group in range(10):
        for state in modelfit.STATE_LINES:
            found["q", group, state] = synthetic()["weights"]["q", group, state]
    unit = 38.5 / 42.5
    assert modelfit.weight_error_pct(found) == pytest.approx(abs(1 / unit - 2) / 15 * 100, rel=1e-9)
    assert modelfit.weight_error_pct(found) == pytest.approx(5.974, abs=0.001)


def test_missing_probe_run_fails():
    parameters = synthetic()
    runs = {name: modelfit.path_signals(vectors(parameters, word)) for name, word in modelfit.probe_words()}
    del runs["q3_plus"]
    with pytest.raises(ValueError, match="q3"):
        modelfit.weights(runs, parameters["y_array"])


def law(amplitudes, dark=-0.011, gain=1300.0, knee=0.016, order=2.5):
    p = np.asarray(amplitudes) ** 2
    return dark + gain * p / (1 + (p / knee**2) ** order)


def test_detector_law_of_known_readings():
    amplitudes = np.array([0, 1, 2, 3.5, 5, 7, 9.6, 12]) * 1e-3
    dark, gain, knee, order = modelfit.detector_law(amplitudes, law(amplitudes))
    assert dark == pytest.approx(-0.011)
    assert gain == pytest.approx(1300.0, rel=1e-3)
    assert knee == pytest.approx(0.016, rel=1e-2)
    assert order == pytest.approx(2.5, abs=0.02)


def test_detector_law_without_compression():
    amplitudes = np.array([0, 1, 2, 4, 8]) * 1e-3
    dark, gain, knee, order = modelfit.detector_law(amplitudes, 0.002 + 900.0 * amplitudes**2)
    assert (dark, gain) == pytest.approx((0.002, 900.0))
    assert knee == modelfit.NO_KNEE_V


def test_garbled_detector_readings_fail():
    amplitudes = np.array([0, 1, 2, 3.5, 5]) * 1e-3
    readings = law(amplitudes)
    with pytest.raises(ValueError):
        modelfit.detector_law(amplitudes, np.where(amplitudes == 2e-3, readings[0] - 1e-4, readings))
    with pytest.raises(ValueError):
        modelfit.detector_law(amplitudes + 1e-3, readings)
    with pytest.raises(ValueError):
        modelfit.detector_law(amplitudes, np.where(amplitudes == 2e-3, np.nan, readings))


def test_settling_of_two_poles():
    tau, period = 0.1e-9, 1 / F0
    times = np.linspace(0, 3e-9, 30001)
    start = 1e-9
    x = np.clip(times - start, 0, None) / tau
    response = 0.2 - 0.15 * (1 - (1 + x) * np.exp(-x))
    settle = modelfit.settle_time(times, response, start, 3e-9, period)
    assert settle == pytest.approx(modelfit.TWO_POLE_SETTLE * tau + period / 2, abs=period / 8)


def test_path_table_must_be_whole(tmp_path):
    values = vectors(synthetic(), modelfit.dark_word())
    path = tmp_path / "path_dark.txt"
    write_table(path, values)
    frequencies, found = modelfit.read_table(path, modelfit.PATH_VECTORS)
    assert frequencies[0] == F0
    assert found["v(ip)"][0] == pytest.approx(values["v(ip)"][0])
    with pytest.raises(FileNotFoundError):
        modelfit.read_table(tmp_path / "path_none.txt", modelfit.PATH_VECTORS)
    text = path.read_text()
    path.write_text(text.replace("v(ip) v(ip)", "v(qp) v(qp)", 1))
    with pytest.raises(ValueError):
        modelfit.read_table(path, modelfit.PATH_VECTORS)
    path.write_text(text.replace(text.split()[-1], "nan"))
    with pytest.raises(ValueError):
        modelfit.read_table(path, modelfit.PATH_VECTORS)


def card_parameters(parameters):
    extra = {"v1db_i": 0.69, "v1db_q": 0.69, "det_ref_v": 0.9, "det_dark_v": -0.011, "det_gain": 1300.0, "det_knee_v": 0.016,
             "det_order": 2.5, "det_tau": 0.1e-9, "det_r_out": 800.0, "det_r_ref": 1000.0}
    return {**parameters, **extra}


def test_card_sets_every_parameter_of_the_model():
    text = modelfit.card("c", F0, card_parameters(synthetic()))
    written = set(re.findall(r"^\+ (\w+)=", text, re.M))
    source = (ROOT / "model" / "thips.va").read_text()
    declared = {name for line in re.findall(r"parameter real ([^;]+);", source) for name in re.findall(r"(\w+)\s*=", line)}
    assert written == declared - {"gate_width"}


def test_card_refuses_a_missing_number():
    parameters = card_parameters(synthetic())
    parameters["det_gain"] = math.nan
    with pytest.raises(ValueError):
        modelfit.card("c", F0, parameters)


def states(errors_deg, gain_db=-17.0, offset_deg=40.0, sense=1):
    angles = np.radians(offset_deg + sense * codetable.STEP_DEG * np.arange(32) + errors_deg)
    return 10 ** (gain_db / 20) * np.exp(1j * angles)


def test_comparison_of_known_states():
    errors = np.tile([1.0, -1.0], 16)
    transistors = states(errors)
    figures = model.comparison(states(2 * errors, offset_deg=40.5, gain_db=-16.9), transistors)
    assert figures["transistor_phase_rms_deg"] == pytest.approx(1.0, abs=1e-9)
    assert figures["model_phase_rms_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["phase_rms_delta_deg"] == pytest.approx(1.0, abs=1e-9)
    assert figures["state_phase_offset_deg"] == pytest.approx(0.5, abs=1e-9)
    assert figures["state_phase_spread_deg"] == pytest.approx(1.0, abs=1e-9)
    assert figures["model_gain_mean_db"] - figures["transistor_gain_mean_db"] == pytest.approx(0.1, abs=1e-9)
    assert model.comparison(transistors, states(2 * errors))["phase_rms_delta_deg"] == pytest.approx(1.0, abs=1e-9)


def test_comparison_catches_a_swapped_q_sign_and_refuses_missing_states():
    transistors = states(np.zeros(32))
    assert model.comparison(states(np.zeros(32), sense=-1), transistors)["phase_rms_delta_deg"] > 8.0
    with pytest.raises(ValueError):
        model.comparison(transistors[:31], transistors[:31])
    with pytest.raises(ValueError):
        model.comparison(np.where(np.arange(32) == 3, 0, transistors), transistors)


def test_card_refuses_an_inductive_output():
    parameters = card_parameters(synthetic())
    parameters["y_couple"] = np.array([0.003 - 0.2j])
    with pytest.raises(ValueError, match="y_couple"):
        modelfit.card("c", F0, parameters)


def test_compression_of_a_known_path(tmp_path):
    gain, cubic = 0.07, 0.005
    step = model.COMPRESSION_STEP_S
    times = np.arange(0, model.COMPRESSION_SETTLE_S + len(model.COMPRESSION_POWERS_DBM) * step + 2 / F0, 1 / (128 * F0))
    index = np.clip(((times - model.COMPRESSION_SETTLE_S) // step).astype(int), 0, len(model.COMPRESSION_POWERS_DBM) - 1)
    levels = np.array([p1db_amplitude(power) for power in model.COMPRESSION_POWERS_DBM])[index]
    emf = levels * np.sin(2 * np.pi * F0 * times)
    output = gain * emf - cubic * emf**3
    np.savetxt(tmp_path / "compression.txt", np.column_stack([times, emf, times, output]))
    parameters = synthetic()
    found = model.compression_parameters(tmp_path, parameters, 0)
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * gain / cubic)
    assert found["path_p1db_dbm"] == pytest.approx(10 * math.log10(amplitude**2 / 800 / 1e-3), abs=0.15)
    v_in = abs(1 / (1 + 100 * parameters["y_in"][0])) * p1db_amplitude(found["path_p1db_dbm"])
    assert found["v1db_i"] == pytest.approx(abs(parameters["h_i"][0]) * v_in, rel=1e-9)
    np.savetxt(tmp_path / "compression.txt", np.column_stack([times, emf, times, gain * emf]))
    with pytest.raises(ValueError, match="not 1 dB compressed"):
        model.compression_parameters(tmp_path, parameters, 0)


def p1db_amplitude(power):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (power / 10))
