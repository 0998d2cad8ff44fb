import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, model

ROOT = Path(__file__).resolve().parents[1]
BAND = model.BAND
NETWORK = {
    "g_ant": 2e-4, "c_ant": 80e-15, "g_tx": 1.5e-4, "c_tx": 130e-15, "g_rx": 3e-4, "c_rx": 190e-15,
    "coff_txser": 125e-15, "coff_rxser": 85e-15,
    "ron_txser": 3.8, "ron_txsh": 7.6, "ron_rxser": 5.7, "ron_rxsh": 3.9,
}


def states(parameters):
    return {name: (BAND, model.model_y(parameters, BAND, () if name == "off" else (name,)))
            for name in ("off",) + model.ARMS}


def write_s(path, freq, s):
    columns = "frequency " + " ".join(f"S_{r}_{c} S_{r}_{c}" for r in (1, 2, 3) for c in (1, 2, 3))
    rows = [" ".join([f"{f:.12e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in point.reshape(-1)])
            for f, point in zip(freq, s)]
    path.write_text(columns + "\n" + "\n".join(rows) + "\n")


# network fit

def test_network_fit_returns_its_parameters():
    fitted = model.fit_network(states(NETWORK))
    for name, value in NETWORK.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name
    errors = model.residual(fitted, states(NETWORK))
    assert max(errors.values()) < 1e-9


def test_fit_parallel_known_answer():
    omega = 2 * np.pi * BAND
    g, c = model.fit_parallel(BAND, 2e-3 + 1j * omega * 50e-15)
    assert g == pytest.approx(2e-3) and c == pytest.approx(50e-15)


def test_negative_capacitance_fails():
    broken = dict(NETWORK, c_rx=-20e-15)
    with pytest.raises(MeasureError, match="c_rx"):
        model.fit_network(states(broken))


def test_residual_sees_a_through_conductance():
    measured = states(NETWORK)
    freq, y = measured["off"]
    leaky = y.copy()
    leaky[:, model.TX, model.ANT] -= 2e-3
    leaky[:, model.ANT, model.TX] -= 2e-3
    leaky[:, model.TX, model.TX] += 2e-3
    leaky[:, model.ANT, model.ANT] += 2e-3
    measured["off"] = (freq, leaky)
    errors = model.residual(model.fit_network(measured), measured)
    assert errors["off"] > model.S_BOUND
    assert max(value for name, value in errors.items() if name != "off") < model.S_BOUND


# conduction, shares and gates

def test_conduction_threshold_and_table():
    levels = np.linspace(0, 1.8, model.LEVELS)
    conductance = 1e-4 + 0.2 * np.maximum(levels - 0.5, 0)
    table, vth = model.fit_conduction("txsh", levels, conductance)
    assert vth == pytest.approx(0.5, abs=1e-9)
    assert table[0] == 0 and table[-1] == 1
    assert table[9] == pytest.approx((0.9 - 0.5) / 1.3)


def test_falling_conduction_fails():
    levels = np.linspace(0, 1.8, model.LEVELS)
    conductance = 0.2 * np.maximum(levels - 0.5, 0)
    conductance[12] = conductance[10]
    with pytest.raises(MeasureError, match="falls"):
        model.fit_conduction("txsh", levels, conductance)
    with pytest.raises(MeasureError, match="no more"):
        model.fit_conduction("txsh", levels, conductance[::-1])


@pytest.mark.parametrize("voltages", [[1.0, 0.6, 0.3, 0.0], [1.0, 0.7, 0.4, 0.0]])
def test_share_picks_the_largest_in_either_place(voltages):
    assert model.fit_share("txsh", np.array(voltages) * (0.2 - 0.1j)) == pytest.approx(0.4)


def test_share_of_a_stack_without_swing_fails():
    with pytest.raises(MeasureError):
        model.fit_share("rxser", [0.5, 0.5, 0.5, 0.5])


def test_gate_time_constant():
    freq = np.logspace(5, 10, 101)
    response = 1 / (1 + 2j * np.pi * freq * 8e-9)
    assert model.fit_gate("txsh", freq, response) == pytest.approx(8e-9, rel=1e-6)
    second_order = response / (1 + 2j * np.pi * freq * 4e-9)
    with pytest.raises(MeasureError, match="not first order"):
        model.fit_gate("txsh", freq, second_order)


# files

def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        model.read_s(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency S_1_1 S_1_1\n2.45e9 0.1 x\n")
    with pytest.raises(MeasureError):
        model.read_s(garbled)
    short = tmp_path / "short.dat"
    short.write_text("frequency S_1_1 S_1_1\n2.45e9 0.1 0.2\n")
    with pytest.raises(MeasureError, match="columns"):
        model.read_s(short)


def test_transistor_loss_reads_each_mode(tmp_path):
    tx = np.zeros((1, 3, 3), dtype=complex)
    tx[0, model.ANT, model.TX] = 0.9
    tx[0, model.RX, model.ANT] = 0.01
    rx = np.zeros((1, 3, 3), dtype=complex)
    rx[0, model.RX, model.ANT] = 0.8j
    rx[0, model.ANT, model.TX] = 0.5
    write_s(tmp_path / "mode_tx.dat", [2.45e9], tx)
    write_s(tmp_path / "mode_rx.dat", [2.45e9], rx)
    figures = model.transistor_loss(tmp_path)
    assert figures["tx_il_db"] == pytest.approx(-20 * math.log10(0.9))
    assert figures["rx_il_db"] == pytest.approx(-20 * math.log10(0.8))
    assert figures["iso_ant_rx_db"] == pytest.approx(40)


def test_model_output_must_be_whole():
    whole = "\n".join(f"{name} = 1.5" for name in model.MODEL_FIGURES)
    assert model.read_model(whole)["model_p1db_dbm"] == 1.5
    with pytest.raises(MeasureError, match="model_p1db_dbm"):
        model.read_model(whole.replace("model_p1db_dbm = 1.5", ""))
    with pytest.raises(MeasureError):
        model.read_model(whole.replace("= 1.5", "= nan?", 1))


def test_straps_must_be_four(tmp_path):
    straps = model.read_straps(ROOT / "cells" / "core_straps.spice")
    assert sorted(straps) == ["r_ant", "r_rx", "r_tx", "r_vss"]
    partial = tmp_path / "straps.spice"
    partial.write_text("rtx tx tx_core 0.05\nrant ant ant_core 0.3\n")
    with pytest.raises(MeasureError, match="four straps"):
        model.read_straps(partial)


# the sv model's own equations against closed forms

STRAPS = {"r_tx": 0.5, "r_ant": 1.5, "r_rx": 2.5, "r_vss": 0.0}


def simple_parameters(**changes):
    """a lossless, capacitance-free core: only the channels and the straps"""
    parameters = dict(NETWORK, g_ant=1e-12, c_ant=0, g_tx=1e-12, c_tx=0, g_rx=1e-12, c_rx=0,
                      coff_txser=0, coff_rxser=0, ron_txser=4.0, ron_rxser=10.0, ron_txsh=7.0, ron_rxsh=3.0)
    for arm in model.ARMS:
        # rx_series takes a hundredth of its swing, so it never reaches its top level here
        parameters[f"share_{arm}"] = {"txsh": 0.35, "rxser": 0.01}.get(arm, 1.0)
        parameters[f"body_n_{arm}"] = 1.2
        parameters[f"tau_ns_{arm}"] = 8.0
        for level in range(model.LEVELS):
            index = model.ARMS.index(arm) * model.LEVELS + level
            # only tx_shunt conducts below its top level, so it alone loads an off arm's node
            linear = level / (model.LEVELS - 1)
            parameters[f"conduction_{index}"] = linear if arm == "txsh" else float(level == model.LEVELS - 1)
        for level in range(model.DRAIN):
            parameters[f"drain_{model.ARMS.index(arm) * model.DRAIN + level}"] = 1.0
    parameters.update(changes)
    return parameters


def run_model(tmp_path, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    (tmp_path / "model.params").write_text(model.parameter_file(parameters, STRAPS, 1.8))
    model.run_model(str(tmp_path), 1.8, "curve.txt")
    figures = model.read_model((tmp_path / "model.log").read_text())
    curve = np.loadtxt(tmp_path / "curve.txt")
    return figures, curve


def curve_gain(curve, dbm):
    row = int(np.argmin(np.abs(curve[:, 0] - dbm)))
    assert curve[row, 0] == pytest.approx(dbm, abs=1e-6)
    return curve[row, 1]


# mean of |sin|^3 over a cycle
SIN_CUBED = 4 / (3 * math.pi)


def shunt_loaded_gain(dbm):
    """transmit gain with the off tx_shunt stack on a linear table at tx: the device carries
    n x^2 / (8 vdd share ron) for x = share v sin, whose fundamental is n share v / (3 pi vdd ron)
    while n share v / 2 stays below vdd"""
    a_tx = math.sqrt(100 * 1e-3 * 10 ** (dbm / 10))
    slope = 1.2 * 0.35 / (3 * math.pi * 1.8 * 7.0)
    linear = 1 / 50.5 + 1 / (50 + 1.5 + 4.0)
    injected = 2 * a_tx / 50.5
    swing = (-linear + math.sqrt(linear ** 2 + 4 * slope * injected)) / (2 * slope)
    assert 1.2 * 0.35 * swing / 2 < 1.8
    return 20 * math.log10(swing / (50 + 1.5 + 4.0) * 50 / a_tx)


def test_model_loss_and_compression_against_closed_forms(tmp_path):
    figures, curve = run_model(tmp_path, simple_parameters())

    # series channels between two 50 ohm ports, with the straps of both ends, and the off
    # tx_shunt stack at tx in transmit
    assert figures["model_tx_il_db"] == pytest.approx(-shunt_loaded_gain(-10), abs=1e-4)
    assert figures["model_rx_il_db"] == pytest.approx(
        20 * math.log10((100 + 1.5 + 2.5 + 10.0) / 100), abs=1e-4)

    # its conduction grows with the swing
    for dbm in (12.0, 20.0, 26.0):
        assert curve_gain(curve, dbm) == pytest.approx(shunt_loaded_gain(dbm), abs=2e-3)
    assert shunt_loaded_gain(-10) - shunt_loaded_gain(26) > 0.5

    # and the input P1dB is where the closed form has lost 1 dB from its small signal
    low, high = -10.0, 26.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if shunt_loaded_gain(-10) - shunt_loaded_gain(middle) < 1.0:
            low = middle
        else:
            high = middle
    assert figures["model_p1db_dbm"] == pytest.approx(low, abs=0.05)


def test_on_arm_follows_its_chord_conductance(tmp_path):
    # tx_series loses half its chord conductance per volt across it, tx_shunt never conducts
    changes = {f"conduction_{model.LEVELS + level}": float(level == model.LEVELS - 1)
               for level in range(model.LEVELS)}
    changes.update({f"drain_{level}": 1 - 0.5 * model.DRAIN_STEP * level for level in range(model.DRAIN)})
    figures, curve = run_model(tmp_path, simple_parameters(**changes))

    # g = (1 / ron) (1 - 0.5 x |sin|), so its fundamental is (1 / ron) (1 - x 4 / (3 pi))
    dbm = 20.0
    a_tx = math.sqrt(100 * 1e-3 * 10 ** (dbm / 10))
    low, high = 0.0, 2 * a_tx
    for _ in range(200):
        swing = 0.5 * (low + high)
        resistance = 4.0 / (1 - swing * SIN_CUBED)
        solved = 2 * a_tx * resistance / (50.5 + resistance + 1.5 + 50)
        low, high = (swing, high) if solved > swing else (low, swing)
    ant = 2 * a_tx * 50 / (50.5 + resistance + 1.5 + 50)
    assert curve_gain(curve, dbm) == pytest.approx(20 * math.log10(ant / a_tx), abs=2e-3)

    # a factor of two in the slope would move the gain by 0.03 dB
    doubled = 2 * a_tx * 50 / (50.5 + 4.0 / (1 - 2 * swing * SIN_CUBED) + 1.5 + 50)
    assert abs(20 * math.log10(doubled / ant)) > 0.02


# body factor and chord conductance

def exponential_table(levels):
    return np.minimum(1.0, 1e-4 * np.exp(np.asarray(levels) / 0.2))


@pytest.mark.parametrize("factor", [1.1, 1.4])
def test_body_factor_known_answer(factor):
    levels = np.linspace(0, 1.8, model.LEVELS)
    table = exponential_table(levels)
    lifted = exponential_table(levels - factor * model.LIFT)
    assert model.fit_body_factor("rxser", levels, table, lifted) == pytest.approx(factor, rel=0.02)


def test_body_factor_needs_lifted_levels():
    levels = np.linspace(0, 1.8, model.LEVELS)
    with pytest.raises(MeasureError, match="fewer than two"):
        model.fit_body_factor("rxser", levels, exponential_table(levels), np.zeros(model.LEVELS))


def test_drain_ratio_known_answer():
    levels = model.DRAIN_STEP * np.arange(model.DRAIN)
    current = levels / 4.0 * (1 - 0.3 * levels ** 2)
    ratio = model.fit_drain("txser", levels, -current)
    assert ratio == pytest.approx(1 - 0.3 * levels ** 2, abs=1e-6)


def test_drain_sweep_must_be_whole_and_falling():
    levels = model.DRAIN_STEP * np.arange(model.DRAIN)
    with pytest.raises(MeasureError, match="levels"):
        model.fit_drain("txser", levels[:-1], levels[:-1] / 4.0)
    with pytest.raises(MeasureError, match="rises"):
        model.fit_drain("txser", levels, levels / 4.0 * (1 + 0.3 * levels ** 2))
    with pytest.raises(MeasureError, match="no current"):
        model.fit_drain("txser", levels, np.zeros(model.DRAIN))


def test_drain_file_must_be_two_named_columns(tmp_path):
    good = tmp_path / "drain.dat"
    good.write_text(" v-sweep i(vant)\n0 0\n0.05 -0.0125\n")
    assert model.read_columns(good, 2)[1, 1] == pytest.approx(-0.0125)
    with pytest.raises(MeasureError, match="does not exist"):
        model.read_columns(tmp_path / "none.dat", 2)
    headless = tmp_path / "headless.dat"
    headless.write_text(" v-sweep\n0 0\n0.05 -0.0125\n")
    with pytest.raises(MeasureError, match="columns"):
        model.read_columns(headless, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" v-sweep i(vant)\n0 0\n0.05 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        model.read_columns(garbled, 2)
