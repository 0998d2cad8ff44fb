import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, compression, main, one_line, run_folder

ROOT = Path(__file__).resolve().parents[1]
Z0 = 50.0
CENTER = 2.45e9
BAND = np.linspace(2.40e9, 2.50e9, 11)
LEVELS = 19
DRIVER_OHMS = 200

# port numbers of the decks, from zero
ANT, TX, RX = 0, 1, 2
NODE_NAMES = ("ant", "tx", "rx")

# arms in the model's order, with the nodes that each joins (a shunt arm joins one node to vss)
ARMS = ("txser", "txsh", "rxser", "rxsh")
SERIES = {"txser": (TX, ANT), "rxser": (ANT, RX)}
SHUNT = {"txsh": TX, "rxsh": RX}
GATES = {
    "txser": ["xtxser_g1"],
    "txsh": ["xtxsh_g1", "xtxsh_g2", "xtxsh_g3"],
    "rxser": ["xrxser_g1", "xrxser_g2", "xrxser_g3"],
    "rxsh": ["xrxsh_g1"],
}

# stacks from the driven end down, for the share of the swing that each device takes
STACKS = {
    "txsh": ("tx", ["tx", "xcore.xtxsh_n2", "xcore.xtxsh_n1", "0"]),
    "rxser": ("ant", ["ant", "xcore.xrxser_n2", "xcore.xrxser_n1", "rx"]),
}

# the lift of the channel above the bodies for the body factor, and the conduction over which the
# factor is read; each shunt arm takes the factor of the series arm built of its own devices
LIFT = 0.2
LIFT_RANGE = (1e-3, 0.3)
BODY_FROM = {"txser": "txser", "txsh": "rxser", "rxser": "rxser", "rxsh": "txser"}

# the on arms' channel against its own swing: the near end's dc level in DRAIN_STEP steps, the
# gate at vdd above the mean of the channel's ends, as under a swing
DRAIN = 13
DRAIN_STEP = 0.05
DRAIN_SLIP = 1e-3

# fit bounds: largest error of any s-parameter of a fit state, largest error of a gate's
# first-order response where it is above 0.3, and the conduction a table may lose with level
S_BOUND = 0.01
GATE_BOUND = 0.05
TABLE_SLIP = 1e-3

# the transistors' compression that the model is held to, from a transient of the drawn core
SMALL_DBM = -10
COMPARED_DBM = 20
SMALL_NS = 15
LARGE_NS = 40
CYCLES = 20

FIGURE = re.compile(r"^(\w+) = (\S+)$")


EVERY_S = " ".join(f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))


def deck_frame(title, header, netlist, core):
    """the lines of a deck up to its control block: the core on its ports, controls on the drivers' resistance"""
    lines = [title, f".include {header}", f".include {netlist}"]
    if core == "straps":
        lines.append(f".include {ROOT / 'cells' / 'core_straps.spice'}")
    lines += [".option klu", "vvdd vdd 0 {vdd}"]
    for arm in ARMS:
        lines.append(f"v{arm} ctl_{arm}_src 0 0")
        lines.append(f"r{arm} ctl_{arm}_src ctl_{arm} {DRIVER_OHMS}")
    if core == "straps":
        lines += ["xstraps tx ant rx 0 tx_core ant_core rx_core vss_core core_straps",
                  "xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core"]
    else:
        lines.append("xcore ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd 0 switch_core")
    lines += [
        "vant ant 0 dc 0 ac 1 portnum 1 z0 50",
        "vtx tx 0 dc 0 ac 1 portnum 2 z0 50",
        "vrx rx 0 dc 0 ac 1 portnum 3 z0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    return lines


def deck(header, netlist, vdd):
    lines = deck_frame("gleam_antenna model fit: the drawn core in states that are neither mode",
                       header, netlist, "alone")
    band = f"sp lin {len(BAND)} {BAND[0]:.6g} {BAND[-1]:.6g}"

    # every arm off, then each arm on alone
    lines += [band, f"wrdata state_off.dat {EVERY_S}"]
    for arm in ARMS:
        lines += [f"alter @v{arm}[dc] = {vdd}", band, f"wrdata state_{arm}.dat {EVERY_S}",
                  f"alter @v{arm}[dc] = 0"]

    # conduction against the control level, one arm at a time
    for arm in ARMS:
        for level in range(LEVELS):
            lines += [f"alter @v{arm}[dc] = {vdd * level / (LEVELS - 1):.6g}",
                      f"sp lin 1 {CENTER:.6g} {CENTER:.6g}",
                      f"wrdata level_{arm}_{level:02d}.dat {EVERY_S}"]
        lines.append(f"alter @v{arm}[dc] = 0")

    # body factor: the series arms' conduction again with both their ends lifted above the
    # bodies, which stay on their resistors to vss
    for arm, (near, far) in SERIES.items():
        ends = [f"v{NODE_NAMES[near]}", f"v{NODE_NAMES[far]}"]
        lines += [f"alter @{end}[dc] = {LIFT}" for end in ends]
        for level in range(LEVELS):
            lines += [f"alter @v{arm}[dc] = {vdd * level / (LEVELS - 1):.6g}",
                      f"sp lin 1 {CENTER:.6g} {CENTER:.6g}",
                      f"wrdata lift_{arm}_{level:02d}.dat {EVERY_S}"]
        lines.append(f"alter @v{arm}[dc] = 0")
        lines += [f"alter @{end}[dc] = 0" for end in ends]

    # shares of the off stacks, each driven from its top end alone
    for arm, (port, nodes) in STACKS.items():
        for source in ("vant", "vtx", "vrx"):
            lines.append(f"alter @{source}[acmag] = {1 if source == 'v' + port else 0}")
        lines += [f"ac lin 1 {CENTER:.6g} {CENTER:.6g}",
                  f"wrdata share_{arm}.dat " + " ".join(f"v({node})" for node in nodes if node != "0")]
    for source in ("vant", "vtx", "vrx"):
        lines.append(f"alter @{source}[acmag] = 0")

    # gate response from the control source with the arm on, where the gate sees its whole channel;
    # off, the gates couple to the floating bodies and inner nodes and are not first order
    for arm in ARMS:
        probes = " ".join(f"v(xcore.{gate})" for gate in GATES[arm])
        lines += [f"alter @v{arm}[acmag] = 1", f"alter @v{arm}[dc] = {vdd}", "ac dec 20 1e5 1e10",
                  f"wrdata gate_{arm}.dat {probes}", f"alter @v{arm}[dc] = 0", f"alter @v{arm}[acmag] = 0"]

    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(header, netlist, vdd):
    """each series arm on, its near end raised in dc steps and its far end held at 0 V"""
    lines = ["gleam_antenna model fit: the on series arms against the level across them",
             f".include {header}", f".include {netlist}", f"vvdd vdd 0 {vdd}"]
    for arm in ARMS:
        if arm in SERIES:
            # the gate rides on the mean of the two ends, as under a swing
            ends = " + ".join(f"v({NODE_NAMES[node]})" for node in SERIES[arm])
            lines.append(f"v{arm} ctl_{arm}_level 0 0")
            lines.append(f"b{arm} ctl_{arm}_src 0 v = v(ctl_{arm}_level) + 0.5 * ({ends})")
        else:
            lines.append(f"v{arm} ctl_{arm}_src 0 0")
        lines.append(f"r{arm} ctl_{arm}_src ctl_{arm} {DRIVER_OHMS}")
    lines += ["xcore ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd 0 switch_core",
              "vant ant 0 0", "vtx tx 0 0", "vrx rx 0 0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    stop = DRAIN_STEP * (DRAIN - 1)
    for arm, (near, far) in SERIES.items():
        near_name, far_name = NODE_NAMES[near], NODE_NAMES[far]
        lines += [f"alter @v{arm}[dc] = {vdd}",
                  f"dc v{near_name} 0 {stop:.6g} {DRAIN_STEP:.6g}",
                  f"wrdata drain_{arm}.dat i(v{far_name})",
                  f"alter @v{arm}[dc] = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(header, netlist, vdd):
    lines = deck_frame("gleam_antenna model reference: the drawn core with its straps in transmit and receive",
                       header, netlist, "straps")
    for mode, on in (("tx", ("txser", "rxsh")), ("rx", ("rxser", "txsh"))):
        lines += [f"alter @v{arm}[dc] = {vdd if arm in on else 0}" for arm in ARMS]
        lines += [f"sp lin 1 {CENTER:.6g} {CENTER:.6g}", f"wrdata mode_{mode}.dat {EVERY_S}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compression_deck(header, netlist, vdd):
    """the drawn core with its straps in transmit, fed from 50 ohm at the small drive and at COMPARED_DBM"""
    lines = ["gleam_antenna model reference: transmit compression of the drawn core with its straps",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'core_straps.spice'}",
             ".option sparse", f"vvdd vdd 0 {vdd}"]
    for arm in ARMS:
        lines += [f"v{arm} ctl_{arm}_src 0 {vdd if arm in ('txser', 'rxsh') else 0}",
                  f"r{arm} ctl_{arm}_src ctl_{arm} {DRIVER_OHMS}"]
    lines += [
        "xstraps tx ant rx 0 tx_core ant_core rx_core vss_core core_straps",
        "xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core",
        f"vsrc src 0 dc 0 sin(0 {compression.drive_amplitude(SMALL_DBM):.9g} {CENTER:.6g} 0 0 0)",
        "rsrc src tx 50", "rant ant 0 50", "rrx rx 0 50",
        ".control", "set num_threads=1", "save src ant", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=15",
        # the steps of the compression bench; nothing settles at the small drive, so its run is short
        f"tran 2p {SMALL_NS}n 0 0.1p", "let out = v(ant)", "wrdata small.dat src out",
        f"alter @vsrc[sin] = [ 0 {compression.drive_amplitude(COMPARED_DBM):.9g} {CENTER:.6g} 0 0 0 ]",
        f"tran 2p {LARGE_NS}n 0 0.1p", "let out = v(ant)", "wrdata large.dat src out",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# simulation results

def read_columns(path, columns):
    """a table of numbers under a header of one name a column"""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} does not exist")
    try:
        with open(path) as handle:
            head = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"cannot read {path}: {one_line(error)}")
    if data.shape[1] != columns or len(head) != data.shape[1]:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {columns}")
    if len(data) == 0 or not np.isfinite(data).all():
        raise MeasureError(f"{path} holds no data or a value that is not finite")
    return data


def read_table(path, columns):
    """frequency or time, then columns complex values as real and imaginary pairs"""
    data = read_columns(path, 1 + 2 * columns)
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def read_s(path):
    freq, values = read_table(path, 9)
    return freq, values.reshape(-1, 3, 3)


def to_y(s):
    unit = np.eye(3)
    return np.array([(unit - point) @ np.linalg.inv(unit + point) / Z0 for point in s])


def to_s(y):
    unit = np.eye(3)
    return np.array([(unit - Z0 * point) @ np.linalg.inv(unit + Z0 * point) for point in y])


def through(y, nodes):
    near, far = nodes
    return -0.5 * (y[:, near, far] + y[:, far, near])


def to_ground(y):
    return y.sum(axis=2)


# fits

def fit_parallel(freq, admittance):
    """g + jwc over the band, by least squares on each part"""
    omega = 2 * np.pi * freq
    g = float(np.mean(admittance.real))
    c = float(np.sum(admittance.imag * omega) / np.sum(omega * omega))
    return g, c


def positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"fitted {name} is {value:.6g}, not positive")
    return value


def fit_network(states):
    """node admittances, off capacitances and on resistances from the fit states"""
    freq, y_off = states["off"]
    parameters = {}
    ground = to_ground(y_off)
    for node, name in enumerate(NODE_NAMES):
        g, c = fit_parallel(freq, ground[:, node])
        parameters[f"g_{name}"] = positive(f"g_{name}", g)
        parameters[f"c_{name}"] = positive(f"c_{name}", c)

    for arm, nodes in SERIES.items():
        _, c = fit_parallel(freq, through(y_off, nodes))
        parameters[f"coff_{arm}"] = positive(f"coff_{arm}", c)
        g, _ = fit_parallel(freq, through(states[arm][1], nodes))
        parameters[f"ron_{arm}"] = 1 / positive(f"on conductance of {arm}", g)
    for arm, node in SHUNT.items():
        g, _ = fit_parallel(freq, to_ground(states[arm][1])[:, node] - ground[:, node])
        parameters[f"ron_{arm}"] = 1 / positive(f"on conductance of {arm}", g)
    return parameters


def model_y(parameters, freq, on=()):
    """the model's admittance matrix of the core alone, with the arms in on fully on"""
    omega = 2 * np.pi * freq
    y = np.zeros((len(freq), 3, 3), dtype=complex)
    for node, name in enumerate(NODE_NAMES):
        y[:, node, node] += parameters[f"g_{name}"] + 1j * omega * parameters[f"c_{name}"]
    for arm, (near, far) in SERIES.items():
        branch = 1j * omega * parameters[f"coff_{arm}"] + (1 / parameters[f"ron_{arm}"] if arm in on else 0)
        y[:, near, near] += branch
        y[:, far, far] += branch
        y[:, near, far] -= branch
        y[:, far, near] -= branch
    for arm, node in SHUNT.items():
        if arm in on:
            y[:, node, node] += 1 / parameters[f"ron_{arm}"]
    return y


def residual(parameters, states):
    """largest s-parameter error of the model in each fit state"""
    errors = {}
    for state, (freq, y) in states.items():
        on = () if state == "off" else (state,)
        errors[state] = float(np.max(np.abs(to_s(model_y(parameters, freq, on)) - to_s(y))))
    return errors


def arm_conductance(arm, y):
    if arm in SERIES:
        return float(through(y, SERIES[arm]).real[0])
    return float(to_ground(y)[0, SHUNT[arm]].real)


def fit_conduction(arm, levels, conductance):
    """conduction table (0 off, 1 on) and the threshold by linear extrapolation at the steepest rise"""
    conductance = np.asarray(conductance, dtype=float)
    span = conductance[-1] - conductance[0]
    if not span > 0:
        raise MeasureError(f"{arm} conducts no more on than off")
    table = (conductance - conductance[0]) / span
    slips = np.diff(table)
    if slips.min() < -TABLE_SLIP:
        at = int(np.argmin(slips))
        raise MeasureError(f"{arm} conduction falls by {-slips.min():.3g} between levels {at} and {at + 1}")
    table = np.maximum.accumulate(np.clip(table, 0, 1))

    slope = np.diff(conductance) / np.diff(levels)
    steepest = int(np.argmax(slope))
    middle = 0.5 * (levels[steepest] + levels[steepest + 1])
    height = 0.5 * (conductance[steepest] + conductance[steepest + 1]) - conductance[0]
    vth = middle - height / slope[steepest]
    return table, positive(f"vth_{arm}", vth)


def fit_body_factor(arm, levels, table, lifted):
    """n from the gate voltage that a lifted channel loses: lifted(L) = table(L - n lift)"""
    levels = np.asarray(levels, dtype=float)
    table = np.asarray(table, dtype=float)
    rising = np.concatenate([[True], np.diff(table) > 0])
    factors = []
    for level, value in zip(levels, lifted):
        if not LIFT_RANGE[0] <= value <= LIFT_RANGE[1] or not table[rising][-1] >= value:
            continue
        below = np.interp(value, table[rising], levels[rising])
        factors.append((level - below) / LIFT)
    if len(factors) < 2:
        raise MeasureError(f"{arm} has {len(factors)} lifted levels inside {LIFT_RANGE}, fewer than two")
    return positive(f"body factor of {arm}", float(np.median(factors)))


def fit_drain(arm, levels, current):
    """chord conductance of an on arm against the level across it, 1 at no level"""
    levels = np.asarray(levels, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if len(levels) != DRAIN or not np.allclose(levels, DRAIN_STEP * np.arange(DRAIN), rtol=0, atol=1e-9):
        raise MeasureError(f"{arm} drain sweep is not {DRAIN} levels {DRAIN_STEP} V apart")
    chord = current[1:] / levels[1:]
    if not chord[0] > 0:
        raise MeasureError(f"{arm} carries no current at {levels[1]:.3g} V")

    # the chord is even in the level, so its value at no level comes from the first two by Richardson
    start = (4 * chord[0] - chord[1]) / 3
    ratio = np.concatenate([[1.0], chord / start])
    if np.diff(ratio).max() > DRAIN_SLIP:
        at = int(np.argmax(np.diff(ratio)))
        raise MeasureError(f"{arm} chord conductance rises by {np.diff(ratio).max():.3g} between levels {at} and {at + 1}")
    return ratio


def fit_share(arm, voltages):
    """largest share of the swing across one device of a stack, voltages from the top end down"""
    voltages = np.asarray(voltages, dtype=complex)
    total = abs(voltages[0] - voltages[-1])
    if not total > 0:
        raise MeasureError(f"no swing across {arm}")
    shares = np.abs(np.diff(voltages)) / total
    return positive(f"share_{arm}", float(shares.max()))


def fit_gate(arm, freq, response):
    """first-order time constant of a gate from its response to the control source"""
    response = np.asarray(response, dtype=complex)
    omega = 2 * np.pi * np.asarray(freq)
    used = np.abs(response) >= 0.3
    if used.sum() < 3:
        raise MeasureError(f"{arm} gate response has fewer than three points above 0.3")
    excess = (1 / response[used] - 1).imag
    tau = float(np.sum(excess * omega[used]) / np.sum(omega[used] ** 2))
    tau = positive(f"gate time constant of {arm}", tau)
    error = float(np.max(np.abs(1 / (1 + 1j * omega[used] * tau) - response[used])))
    if error > GATE_BOUND:
        raise MeasureError(f"{arm} gate is not first order: error {error:.3g} over {GATE_BOUND}")
    return tau


def read_straps(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("rtx", "rant", "rrx", "rvss"):
            values["r_" + words[0][1:].lower()] = positive(words[0], float(words[3]))
    if len(values) != 4:
        raise MeasureError(f"{path} gives {sorted(values)}, not the four straps")
    return values


def fit(folder, vdd):
    states = {name: read_s(os.path.join(folder, f"state_{name}.dat")) for name in ("off",) + ARMS}
    states = {name: (freq, to_y(s)) for name, (freq, s) in states.items()}
    for name, (freq, _) in states.items():
        if len(freq) != len(BAND) or not np.allclose(freq, BAND, rtol=0, atol=1e3):
            raise MeasureError(f"state {name} is not on the band's {len(BAND)} points")

    parameters = fit_network(states)
    errors = residual(parameters, states)
    worst = max(errors, key=errors.get)
    if errors[worst] > S_BOUND:
        raise MeasureError(f"the model misses state {worst} by {errors[worst]:.4g} in s, over {S_BOUND}")

    levels = vdd * np.arange(LEVELS) / (LEVELS - 1)
    factors = {}
    for index, arm in enumerate(ARMS):
        conductance = []
        for level in range(LEVELS):
            _, s = read_s(os.path.join(folder, f"level_{arm}_{level:02d}.dat"))
            conductance.append(arm_conductance(arm, to_y(s)))
        table, vth = fit_conduction(arm, levels, conductance)
        parameters[f"vth_{arm}"] = vth
        if arm in SERIES:
            lifted = []
            for level in range(LEVELS):
                _, s = read_s(os.path.join(folder, f"lift_{arm}_{level:02d}.dat"))
                lifted.append(arm_conductance(arm, to_y(s)))
            span = conductance[-1] - conductance[0]
            factors[arm] = fit_body_factor(arm, levels, table, (np.asarray(lifted) - conductance[0]) / span)
        for level, value in enumerate(table):
            parameters[f"conduction_{index * LEVELS + level}"] = float(value)

        if arm in STACKS:
            nodes = STACKS[arm][1]
            probed = [node for node in nodes if node != "0"]
            _, voltages = read_table(os.path.join(folder, f"share_{arm}.dat"), len(probed))
            by_node = dict(zip(probed, voltages[0]))
            parameters[f"share_{arm}"] = fit_share(arm, [by_node.get(node, 0) for node in nodes])
        else:
            parameters[f"share_{arm}"] = 1.0

        freq, responses = read_table(os.path.join(folder, f"gate_{arm}.dat"), len(GATES[arm]))
        taus = [fit_gate(arm, freq, responses[:, gate]) for gate in range(len(GATES[arm]))]
        parameters[f"tau_ns_{arm}"] = 1e9 * max(taus)

    drains = {}
    for arm in SERIES:
        path = os.path.join(folder, f"drain_{arm}.dat")
        data = read_columns(path, 2)
        drains[arm] = fit_drain(arm, data[:, 0], data[:, 1])
    for index, arm in enumerate(ARMS):
        parameters[f"body_n_{arm}"] = factors[BODY_FROM[arm]]
        for level, value in enumerate(drains[BODY_FROM[arm]]):
            parameters[f"drain_{index * DRAIN + level}"] = float(value)
    return parameters, errors


# the sv model reads arms by index
def parameter_file(parameters, straps, vdd):
    lines = [f"freq {CENTER:.9g}", f"z0 {Z0:.9g}", f"vdd_fit {vdd:.9g}"]
    lines += [f"{name} {value:.9g}" for name, value in straps.items()]
    for name in NODE_NAMES:
        lines += [f"g_{name} {parameters['g_' + name]:.9g}", f"c_{name} {parameters['c_' + name]:.9g}"]
    for index, arm in enumerate(ARMS):
        lines += [f"ron_{index} {parameters['ron_' + arm]:.9g}",
                  f"coff_{index} {parameters.get('coff_' + arm, 0.0):.9g}",
                  f"share_{index} {parameters['share_' + arm]:.9g}",
                  f"body_n_{index} {parameters['body_n_' + arm]:.9g}",
                  f"tau_ns_{index} {parameters['tau_ns_' + arm]:.9g}"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items() if name.startswith("conduction_")]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items() if name.startswith("drain_")]
    return "\n".join(lines) + "\n"


def transistor_loss(folder):
    figures = {}
    for mode in ("tx", "rx"):
        freq, s = read_s(os.path.join(folder, f"mode_{mode}.dat"))
        if len(freq) != 1 or abs(freq[0] - CENTER) > 1e3:
            raise MeasureError(f"mode_{mode}.dat is not at 2.45 GHz")
        if mode == "tx":
            figures["tx_il_db"] = -20 * np.log10(abs(s[0, ANT, TX]))
            figures["iso_ant_rx_db"] = -20 * np.log10(abs(s[0, RX, ANT]))
        else:
            figures["rx_il_db"] = -20 * np.log10(abs(s[0, RX, ANT]))
    return figures


MODEL_FIGURES = ("model_tx_il_db", "model_iso_ant_rx_db", "model_rx_il_db",
                 "model_compression_12dbm_db", "model_compression_20dbm_db", "model_p1db_dbm")


def transistor_compression(folder):
    figures = compression.measure(os.path.join(folder, "small.dat"), os.path.join(folder, "large.dat"),
                                  CENTER, CYCLES, SMALL_DBM, COMPARED_DBM)
    return figures["compression_db"]


def read_model(output):
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found and found.group(1) in MODEL_FIGURES:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"model printed {line.strip()!r}")
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"model printed no {', '.join(missing)}")
    return figures


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(folder, log).read_text().splitlines()[-5:]
        raise MeasureError(f"{command[0]} failed ({done.returncode}): {' | '.join(tail)}")


def simulate(folder, header, netlist, vdd):
    for name, text in (("fit.sp", deck(header, netlist, vdd)), ("drain.sp", drain_deck(header, netlist, vdd)),
                       ("reference.sp", reference_deck(header, netlist, vdd)),
                       ("compression.sp", compression_deck(header, netlist, vdd))):
        Path(folder, name).write_text(text)
        run(["ngspice", "-b", name], folder, name.replace(".sp", ".log"))
        log = Path(folder, name.replace(".sp", ".log")).read_text()
        if re.search(r"^\s*error", log, re.I | re.M):
            raise MeasureError(f"ngspice reported an error in {name}")


def run_model(folder, vdd, curve=None):
    sources = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "gleam_antenna.sv", ROOT / "rtl" / "seq.sv"]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb", "-o", "model.vvp",
         *map(str, sources)], folder, "iverilog.log")
    arguments = ["vvp", "-n", "model.vvp", f"+gleam_params=model.params", f"+vdd={vdd}"]
    if curve:
        arguments.append(f"+curve={curve}")
    run(arguments, folder, "model.log")
    return read_model(Path(folder, "model.log").read_text())


def parse(parser):
    parser.add_argument("--vdd", type=float, help="supply, default $SIGNOFF_VDD")
    parser.add_argument("--curve", help="file for the model's transmit power sweep")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit and run the model on the simulations already in the folder")
    return parser


def measure(args):
    folder = run_folder(args.dir)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError("no supply given and SIGNOFF_VDD is not set")
    if not args.fit_only:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the core")
        simulate(folder, header, netlist, vdd)

    parameters, errors = fit(folder, vdd)
    straps = read_straps(ROOT / "cells" / "core_straps.spice")
    Path(folder, "model.params").write_text(parameter_file(parameters, straps, vdd))
    model = run_model(folder, vdd, args.curve)
    transistors = transistor_loss(folder)
    transistors["compression_db"] = transistor_compression(folder)

    figures = {
        "tx_il_delta_db": model["model_tx_il_db"] - transistors["tx_il_db"],
        "rx_il_delta_db": model["model_rx_il_db"] - transistors["rx_il_db"],
        "p1db_dbm": model["model_p1db_dbm"],
        "model_tx_il_db": model["model_tx_il_db"],
        "model_rx_il_db": model["model_rx_il_db"],
        "transistor_tx_il_db": transistors["tx_il_db"],
        "transistor_rx_il_db": transistors["rx_il_db"],
        "model_iso_ant_rx_db": model["model_iso_ant_rx_db"],
        "transistor_iso_ant_rx_db": transistors["iso_ant_rx_db"],
        "model_compression_12dbm_db": model["model_compression_12dbm_db"],
        "compression_20_delta_db": model["model_compression_20dbm_db"] - transistors["compression_db"],
        "model_compression_20dbm_db": model["model_compression_20dbm_db"],
        "transistor_compression_20dbm_db": transistors["compression_db"],
        "fit_residual_s": max(errors.values()),
    }
    for arm in ARMS:
        figures[f"ron_{arm}_ohm"] = parameters[f"ron_{arm}"]
        figures[f"vth_{arm}_v"] = parameters[f"vth_{arm}"]
        if arm in STACKS:
            figures[f"share_{arm}"] = parameters[f"share_{arm}"]
        figures[f"tau_{arm}_ns"] = parameters[f"tau_ns_{arm}"]
        figures[f"body_n_{arm}"] = parameters[f"body_n_{arm}"]
    return figures


if __name__ == "__main__":
    raise SystemExit(main("measure.model", parse, measure))
