import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from cuarzo import boxtc

BAND = (10.0, 100e3)  # Hz
POINTS_PER_DECADE = 10  # the bench writes 20
EDGE_TOLERANCE = 1e-9  # wrdata prints 11 digits, so 100 kHz can come back as 9.9999999999e+04


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    return boxtc.read_pairs(path, ("a frequency", "a noise density"), SpectrumError)


def band_rms(freqs, densities, band=BAND):
    freqs = np.asarray(freqs, dtype=float)
    densities = np.asarray(densities, dtype=float)

    # SPECTRUM CHECKS
    if freqs.shape != densities.shape or freqs.ndim != 1:
        raise SpectrumError("frequency and density columns differ in shape")
    if freqs.size < 2:
        raise SpectrumError(f"{freqs.size} point(s), the integral needs at least two")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(densities))):
        raise SpectrumError("the spectrum holds a non-finite value")
    if np.any(freqs <= 0):
        raise SpectrumError("the spectrum holds a frequency at or below 0 Hz")
    if np.any(densities < 0):
        raise SpectrumError("the spectrum holds a negative density")
    order = np.argsort(freqs)
    freqs = freqs[order]
    power = densities[order] ** 2
    if np.any(np.diff(freqs) == 0):
        raise SpectrumError("the spectrum repeats a frequency")
    low, high = band
    if freqs[0] > low * (1 + EDGE_TOLERANCE) or freqs[-1] < high * (1 - EDGE_TOLERANCE):
        raise SpectrumError(f"the spectrum spans {freqs[0]:g} to {freqs[-1]:g} Hz, not {low:g} to {high:g} Hz")

    # BAND EDGES
    # Points beyond the band are cut off at its edges, where the squared density is taken on the
    # straight line between its neighbours, as the trapezoid assumes anyway.
    start = max(low, freqs[0])
    stop = min(high, freqs[-1])
    inside = (freqs > start) & (freqs < stop)
    edges = np.interp([start, stop], freqs, power)
    freqs = np.concatenate(([start], freqs[inside], [stop]))
    power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    needed = math.floor(POINTS_PER_DECADE * math.log10(stop / start)) + 1
    if freqs.size < needed:
        raise SpectrumError(f"{freqs.size} points in the band, fewer than {POINTS_PER_DECADE} a decade")

    # TRAPEZOID
    # The chords lie above a falling density, while ngspice's onoise_total integrates each noise
    # source as a power law between the points. On a 1/f density this figure therefore reads
    # h^2/12 high in rms, with h the natural log of the point ratio (0.1% at 20 points a decade),
    # and more where the pin filter makes the density fall faster.
    total = np.sum(np.diff(freqs) * (power[1:] + power[:-1]) / 2)
    return float(math.sqrt(total))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.noise", description="Output noise in the 10 Hz to 100 kHz band from the noise bench's spectrum.")
    parser.add_argument("spectrum", nargs="?", type=Path, help="two columns, Hz and V/sqrt(Hz) (default $SIGNOFF_DIR/noise_spectrum.txt)")
    args = parser.parse_args(argv)

    path = args.spectrum
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            sys.exit("noise: no spectrum given and SIGNOFF_DIR is not set")
        path = Path(os.environ["SIGNOFF_DIR"]) / "noise_spectrum.txt"

    try:
        vn = band_rms(*read_spectrum(path))
    except (OSError, SpectrumError) as error:
        sys.exit(f"noise: {error}")

    print(f"vn_model_uvrms = {vn * 1e6:.6g}")


if __name__ == "__main__":
    main()
