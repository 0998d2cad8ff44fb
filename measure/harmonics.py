import math
import os

from measure import MeasureError, main, run_folder, waveform
from measure.compression import drive_amplitude, last_cycles

DRIVE_TOLERANCE = 0.01
ORDERS = (2, 3)


def levels(path, record, freq, start, stop):
    amplitudes = waveform.tone_amplitudes(
        record["time"], record["out"], [freq * order for order in (1, *ORDERS)], start, stop)
    if not amplitudes[0] > 0:
        raise MeasureError(f"{path}: out holds no tone at {freq:.6g} Hz")

    found = {}
    for order, amplitude in zip(ORDERS, amplitudes[1:]):
        if not amplitude > 0:
            raise MeasureError(f"{path}: out holds no harmonic {order}")
        found[order] = 20 * math.log10(amplitude / amplitudes[0])
    return found


def check_drive(path, record, freq, start, stop, dbm):
    source = waveform.tone_amplitudes(record["time"], record["src"], freq, start, stop)[0]
    expected = drive_amplitude(dbm)
    if not abs(source / expected - 1) <= DRIVE_TOLERANCE:
        raise MeasureError(
            f"{path}: src holds {source:.4g} V at {freq:.6g} Hz, not the {expected:.4g} V "
            f"of {dbm:.6g} dBm available (within {DRIVE_TOLERANCE:.0%})")


def harmonics(path, freq, cycles, dbm, settle_db):
    record = waveform.read(path, ("src", "out"))

    # the last cycles, and the same number before them to show the record has settled
    start, stop = last_cycles(path, record["time"], freq, 2 * cycles)
    middle = stop - cycles / freq
    check_drive(path, record, freq, middle, stop, dbm)
    last = levels(path, record, freq, middle, stop)
    before = levels(path, record, freq, start, middle)
    for order in ORDERS:
        if not abs(last[order] - before[order]) <= settle_db:
            raise MeasureError(
                f"{path}: harmonic {order} reads {before[order]:.2f} dBc and then "
                f"{last[order]:.2f} dBc, more than {settle_db:g} dB apart")
    return last


def measure(high_path, low_path, freq, cycles, dbm, low_dbm, settle_db):
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    if not dbm > low_dbm:
        raise MeasureError(f"drive {dbm:g} dBm is not above the lower drive {low_dbm:g} dBm")
    high = harmonics(high_path, freq, cycles, dbm, settle_db)
    low = harmonics(low_path, freq, cycles, low_dbm, settle_db)

    figures = {f"h{order}_dbc": high[order] for order in ORDERS}
    figures.update({f"h{order}_low_dbc": low[order] for order in ORDERS})

    # dBc per dB of drive: 1 for a second-order product, 2 for a third
    for order in ORDERS:
        figures[f"h{order}_slope"] = (high[order] - low[order]) / (dbm - low_dbm)
    return figures


def parse(parser):
    parser.add_argument("--high", default="high.dat")
    parser.add_argument("--low", default="low.dat")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--dbm", type=float, required=True)
    parser.add_argument("--low-dbm", type=float, required=True)
    parser.add_argument("--settle-db", type=float, default=0.5)
    return parser


def run(args):
    folder = run_folder(args.dir)
    return measure(os.path.join(folder, args.high), os.path.join(folder, args.low),
                   args.freq, args.cycles, args.dbm, args.low_dbm, args.settle_db)


if __name__ == "__main__":
    raise SystemExit(main("measure.harmonics", parse, run))
