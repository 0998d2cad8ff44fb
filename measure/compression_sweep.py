import os

from measure import MeasureError, main, run_folder
from measure.compression import device_list, measure


def drive_list(value):
    try:
        drives = [int(field) for field in value.split(",")]
    except ValueError:
        raise MeasureError(f"--drives {value!r} is not a list of whole dBm")
    if any(later <= earlier for earlier, later in zip(drives, drives[1:])):
        raise MeasureError(f"--drives {value!r} does not rise")
    return drives


def sweep(folder, freq, cycles, small_dbm, drives, stress_dbm=None, devices=()):
    if stress_dbm is not None and stress_dbm not in drives:
        raise MeasureError(f"stress drive {stress_dbm} dBm is not one of the drives")
    small = os.path.join(folder, "small.dat")

    figures = {}
    for dbm in drives:
        named = devices if dbm == stress_dbm else ()
        result = measure(small, os.path.join(folder, f"large_{dbm}.dat"), freq, cycles,
                         small_dbm, dbm, named)
        figures.setdefault("gain_small_db", result["gain_small_db"])
        figures[f"gain_{dbm}dbm_db"] = result["gain_large_db"]
        figures[f"compression_{dbm}dbm_db"] = result["compression_db"]
        for name, value in result.items():
            if name.startswith("stress_"):
                figures[f"stress_{dbm}dbm_{name.removeprefix('stress_')}"] = value
    return figures


def parse(parser):
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--small-dbm", type=float, required=True)
    parser.add_argument("--drives", required=True, help="large drives in dBm, rising, with commas")
    parser.add_argument("--stress-dbm", type=int, help="the drive at which the devices are read")
    parser.add_argument("--devices", default="", help="devices whose terminal voltages are printed, with commas")
    return parser


def run(args):
    folder = run_folder(args.dir)
    devices = device_list(args.devices) if args.devices else ()
    if bool(devices) != (args.stress_dbm is not None):
        raise MeasureError("--stress-dbm and --devices go together")
    return sweep(folder, args.freq, args.cycles, args.small_dbm, drive_list(args.drives),
                 args.stress_dbm, devices)


if __name__ == "__main__":
    raise SystemExit(main("measure.compression_sweep", parse, run))
