import os
import warnings

import numpy as np
import skrf

from measure import MeasureError, main, one_line, run_folder

CENTER = 2.45e9
BAND = (2.40e9, 2.50e9)
TOLERANCE = 1e3

# port numbers of the testbench, from zero
ANT, TX, RX = 0, 1, 2


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} does not exist")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {one_line(error)}")

    if network.nports != 3:
        raise MeasureError(f"{path} has {network.nports} ports, not 3")
    if len(network.f) == 0:
        raise MeasureError(f"{path} holds no frequency point")
    if not np.isfinite(network.s).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    if not np.allclose(network.z0, 50):
        raise MeasureError(f"{path} is not referred to 50 ohm")
    return network


def loss_db(path, label, s):
    magnitude = np.abs(s)
    if (magnitude == 0).any():
        raise MeasureError(f"{path}: {label} is zero at some point")
    return -20 * np.log10(magnitude)


def measure(path, mode):
    network = load(path)
    freq = network.f

    center = int(np.argmin(np.abs(freq - CENTER)))
    if abs(freq[center] - CENTER) > TOLERANCE:
        raise MeasureError(
            f"{path} has no point at 2.45 GHz, the nearest is {freq[center]:.9g} Hz")
    band = (freq >= BAND[0] - TOLERANCE) & (freq <= BAND[1] + TOLERANCE)

    s = network.s
    if mode == "tx":
        through = loss_db(path, "S(ant,tx)", s[:, ANT, TX])
        leak = loss_db(path, "S(rx,ant)", s[:, RX, ANT])
        return {
            "tx_il_db": through[center],
            "iso_ant_rx_db": leak[center],
            "tx_il_band_db": through[band].max(),
            "iso_band_db": leak[band].min(),
        }
    if mode == "rx":
        through = loss_db(path, "S(rx,ant)", s[:, RX, ANT])
        return {
            "rx_il_db": through[center],
            "rx_il_band_db": through[band].max(),
        }
    raise MeasureError(f"mode {mode!r} is not tx or rx")


def parse(parser):
    parser.add_argument("--mode", required=True, choices=["tx", "rx"])
    parser.add_argument("--file", help="Touchstone file, default tx.s3p or rx.s3p")
    return parser


def run(args):
    name = args.file or f"{args.mode}.s3p"
    return measure(os.path.join(run_folder(args.dir), name), args.mode)


if __name__ == "__main__":
    raise SystemExit(main("measure.sparams", parse, run))
