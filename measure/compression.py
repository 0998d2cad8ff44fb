import math
import os
import re

import numpy as np

from measure import MeasureError, main, run_folder, waveform

TERMINAL = re.compile(r"^(?P<stack>.*\D)(?P<index>[1-9]\d*)_(?P<terminal>[dgsb])$")
DEVICE = re.compile(r"^[a-z]\w*$")
SOURCE_OHM = 50
DRIVE_TOLERANCE = 0.01
STRESS = ("vgs", "vgd", "vds")


def last_cycles(path, time, freq, cycles):
    stop = time[-1]
    start = stop - cycles / freq
    if start < time[0]:
        raise MeasureError(f"{path} is shorter than {cycles} cycles of {freq:.6g} Hz")
    return start, stop


def drive_amplitude(dbm):
    return 2 * math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def gain(path, record, freq, start, stop, dbm):
    source, output = (
        waveform.tone_amplitudes(record["time"], record[name], freq, start, stop)[0]
        for name in ("src", "out"))

    # a lost alter in the deck would leave both records at the small drive
    expected = drive_amplitude(dbm)
    if not abs(source / expected - 1) <= DRIVE_TOLERANCE:
        raise MeasureError(
            f"{path}: src holds {source:.4g} V at {freq:.6g} Hz, not the {expected:.4g} V "
            f"of {dbm:.6g} dBm available (within {DRIVE_TOLERANCE:.0%})")
    if not output > 0:
        raise MeasureError(f"{path}: out holds no tone at {freq:.6g} Hz")
    return output / source


def find_stacks(path, names):
    found = {}
    for name in names:
        match = TERMINAL.match(name)
        if match:
            devices = found.setdefault(match["stack"], {})
            devices.setdefault(int(match["index"]), set()).add(match["terminal"])

    for stack, devices in found.items():
        count = len(devices)
        if sorted(devices) != list(range(1, count + 1)):
            raise MeasureError(
                f"{path}: stack {stack} has devices {sorted(devices)}, not 1 to {count}")
        for index, terminals in devices.items():
            for terminal in "dgsb":
                if terminal not in terminals:
                    raise MeasureError(f"{path} has no column {stack}{index}_{terminal}")
    return {stack: len(devices) for stack, devices in sorted(found.items())}


def time_mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])


def stack_figures(path, record, stack, count, window):
    time = record["time"][window]

    def node(index, terminal):
        return record[f"{stack}{index}_{terminal}"][window]

    # swings about their means, because the inner nodes of an off stack still carry a
    # settling dc offset at the end of the record
    def swing(values):
        return np.abs(values - time_mean(time, values)).max()

    stack_swing = swing(node(count, "d") - node(1, "s"))
    if not stack_swing > 0:
        raise MeasureError(f"{path}: stack {stack} sees no swing")

    figures = {}
    shares = []
    forward = []
    for index in range(1, count + 1):
        device = f"{stack}{index}"
        drain, gate, source, body = (node(index, terminal) for terminal in "dgsb")

        # peaks stay absolute, since a gate or junction turns on at its own voltage
        figures[f"{device}_vgs_peak"] = (gate - source).max()
        figures[f"{device}_vgd_peak"] = (gate - drain).max()
        figures[f"{device}_vbs_peak"] = (body - source).max()
        figures[f"{device}_vbd_peak"] = (body - drain).max()

        share = swing(drain - source) / stack_swing
        figures[f"{device}_share"] = share
        shares.append(share)
        forward.append(max(figures[f"{device}_vbs_peak"], figures[f"{device}_vbd_peak"]))
    figures[f"{stack}_worst_share"] = max(shares)
    figures[f"{stack}_worst_body_forward_v"] = max(forward)
    return figures


def device_stress(path, record, devices, window):
    if len(set(devices)) != len(devices):
        raise MeasureError(f"a device is named twice in {', '.join(devices)}")

    figures = {}
    for device in devices:
        if not DEVICE.match(device):
            raise MeasureError(f"{device!r} is not a device name")
        missing = [f"{device}_{terminal}" for terminal in "dgsb" if f"{device}_{terminal}" not in record]
        if missing:
            raise MeasureError(f"{path} has no column {', '.join(missing)}")
        drain, gate, source = (record[f"{device}_{terminal}"][window] for terminal in "dgs")
        peaks = {"vgs": np.abs(gate - source).max(),
                 "vgd": np.abs(gate - drain).max(),
                 "vds": np.abs(drain - source).max()}
        for kind in STRESS:
            figures[f"stress_{device}_{kind}_v"] = peaks[kind]
    for kind in STRESS:
        figures[f"stress_worst_{kind}_v"] = max(figures[f"stress_{device}_{kind}_v"] for device in devices)
    return figures


def measure(small_path, large_path, freq, cycles, small_dbm, large_dbm, devices=()):
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    small = waveform.read(small_path, ("src", "out"))
    large = waveform.read(large_path, ("src", "out"))

    # gains over the last whole cycles
    gain_small = gain(small_path, small, freq,
                      *last_cycles(small_path, small["time"], freq, cycles), small_dbm)
    start, stop = last_cycles(large_path, large["time"], freq, cycles)
    gain_large = gain(large_path, large, freq, start, stop, large_dbm)
    figures = {
        "compression_db": 20 * math.log10(gain_small / gain_large),
        "gain_small_db": 20 * math.log10(2 * gain_small),
        "gain_large_db": 20 * math.log10(2 * gain_large),
    }

    # stacked devices over the same window
    window = (large["time"] >= start) & (large["time"] <= stop)
    for stack, count in find_stacks(large_path, large).items():
        figures.update(stack_figures(large_path, large, stack, count, window))

    # terminal voltages of every named device over the same window
    if devices:
        figures.update(device_stress(large_path, large, devices, window))
    return figures


def device_list(value):
    devices = [name.strip() for name in value.split(",")]
    if not all(devices):
        raise MeasureError(f"--devices {value!r} holds an empty name")
    return devices


def parse(parser):
    parser.add_argument("--small", default="small.dat")
    parser.add_argument("--large", default="large.dat")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--small-dbm", type=float, required=True)
    parser.add_argument("--large-dbm", type=float, required=True)
    parser.add_argument("--devices", default="", help="devices whose terminal voltages are printed, with commas")
    return parser


def run(args):
    folder = run_folder(args.dir)
    devices = device_list(args.devices) if args.devices else ()
    return measure(os.path.join(folder, args.small), os.path.join(folder, args.large),
                   args.freq, args.cycles, args.small_dbm, args.large_dbm, devices)


if __name__ == "__main__":
    raise SystemExit(main("measure.compression", parse, run))
