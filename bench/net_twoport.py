"""Two-port of pa_net from the net bench's ac runs, written as a Touchstone file."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from simulation.waves import numeric_rows, text_lines

PORT_FILES = ("net_port1.dat", "net_port2.dat")
VECTORS = ("v(drain)", "v(rf_out)")
Z0_OHM = 50.0


def read_port(path):
    """Frequencies and the complex port voltages of one run with 1 A into one port."""
    path = Path(path)
    lines = text_lines(path)

    # ngspice names a complex vector twice, over its real and imaginary columns
    expected = ["frequency"] + [name for name in VECTORS for _ in range(2)]
    header = [name.lower() for name in lines[0].split()]
    if header != expected:
        raise ValueError(f"{path}: header {' '.join(header)}, expected {' '.join(expected)}")

    data = numeric_rows(path, lines[1:], len(expected))
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increase")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def two_port(run_dir, band=None):
    """Network of Z-parameters from the runs in run_dir, over band (f_min, f_max) in Hz if given."""
    frequency, z11, z21 = read_port(Path(run_dir) / PORT_FILES[0])
    frequency_2, z12, z22 = read_port(Path(run_dir) / PORT_FILES[1])
    if frequency.shape != frequency_2.shape or not np.allclose(frequency, frequency_2, rtol=1e-9, atol=0):
        raise ValueError(f"{run_dir}: the two port runs lie at different frequencies")

    z = np.empty((frequency.size, 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1] = z11, z12, z21, z22
    if band is not None:
        f_min, f_max = band
        slack = 1e-9 * f_max
        keep = (frequency >= f_min - slack) & (frequency <= f_max + slack)
        if frequency[0] > f_min + slack or frequency[-1] < f_max - slack or np.count_nonzero(keep) < 2:
            raise ValueError(f"{run_dir}: runs span {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                             f"not {f_min:.4g} to {f_max:.4g} Hz")
        frequency, z = frequency[keep], z[keep]
    return skrf.Network.from_z(z, frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=Z0_OHM,
                               name="pa_net")


def write(run_dir, path, band=None, comment=""):
    """Write the .s2p file at path, which must end in .s2p."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file must end in .s2p")
    network = two_port(run_dir, band)
    network.comments = comment
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path.with_suffix(""), form="ri")
    return network


def drain_impedance(network, load_ohm=Z0_OHM):
    """Port 1 impedance with load_ohm on port 2."""
    z = network.z
    return z[:, 0, 0] - z[:, 0, 1] * z[:, 1, 0] / (z[:, 1, 1] + load_ohm)


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # skrf raises several kinds on a garbled file
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2 or network.f.size < 2:
        raise ValueError(f"{path}: {network.nports} port(s) at {network.f.size} point(s), not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: NaN or infinite value")
    return network


def impedance_at(network, frequencies, load_ohm=Z0_OHM):
    """Port 1 impedance at each frequency, each of which must be a point of the sweep."""
    z = drain_impedance(network, load_ohm)
    values = []
    for frequency in frequencies:
        index = int(np.argmin(np.abs(network.f - frequency)))
        if abs(network.f[index] - frequency) > 1e-6 * frequency:
            raise ValueError(f"sweep has no point at {frequency:.6g} Hz")
        values.append(z[index])
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="net bench run folder holding net_port1.dat and net_port2.dat")
    parser.add_argument("output", help="the .s2p file")
    parser.add_argument("--band", nargs=2, type=float, metavar=("F_MIN", "F_MAX"), help="in Hz")
    parser.add_argument("--comment", default="")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.run_dir, arguments.output, arguments.band, arguments.comment)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
