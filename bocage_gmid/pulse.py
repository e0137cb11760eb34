import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loopcalc

CHARGES_FC = (5, 10, 20, 30, 40, 50)
LOG_NAME = "run.log"
PEAK_LINE = re.compile(r"^\s*peak_(\w+?)fc_mv\s*=(.*)$")


class PulseError(Exception):
    pass


def read_peaks(text, charges_fc=CHARGES_FC):
    """Peak magnitude in mV for each charge, from the bench's `peak_<charge>fc_mv = value` lines.

    A charge with no line or more than one, a value that is not a finite positive number, or a line for a
    charge outside charges_fc fails."""
    found = {}
    for line in text.splitlines():
        match = PEAK_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2).strip())
    expected = {f"{charge:g}" for charge in charges_fc}
    unknown = sorted(set(found) - expected)
    if unknown:
        raise PulseError(f"peak lines for charges not measured: {', '.join(unknown)}")
    names = [f"peak_{charge:g}fc_mv" for charge in charges_fc]
    try:
        figures = loopcalc.read_figures(text, names)
    except loopcalc.LoopCalcError as error:
        raise PulseError(str(error)) from None
    peaks = [figures[name] for name in names]
    for charge, value in zip(charges_fc, peaks):
        if value <= 0:
            raise PulseError(f"peak at {charge:g} fC is not a positive number ({value:g})")
    return peaks

def nonlinearity(charges_fc, peaks_mv):
    """Largest deviation of the peaks from the least-squares line through the origin, over the fitted peak at
    the largest charge, in percent, and the charge where it falls."""
    charges = np.asarray(charges_fc, dtype=float)
    peaks = np.asarray(peaks_mv, dtype=float)
    if charges.ndim != 1 or charges.shape != peaks.shape:
        raise PulseError(f"{charges.size} charges against {peaks.size} peaks")
    if charges.size < 2 or len(set(charges.tolist())) != charges.size:
        raise PulseError("the fit needs at least two distinct charges")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise PulseError("a charge or a peak is not finite")
    if np.any(charges <= 0) or np.any(peaks <= 0):
        raise PulseError("charges and peaks must be positive")
    slope = float(charges @ peaks / (charges @ charges))
    deviations = peaks - slope * charges
    worst = int(np.argmax(np.abs(deviations)))
    return 100 * abs(deviations[worst]) / (slope * charges.max()), float(charges[worst])


def post(folder):
    text = (Path(folder) / LOG_NAME).read_text()
    percent, charge = nonlinearity(CHARGES_FC, read_peaks(text))
    return {"inl_pct": percent, "inl_worst_fc": charge}


def main():
    """Post script of the pulse bench: reads the run's log in $SIGNOFF_DIR and prints the nonlinearity."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PulseError("SIGNOFF_DIR is not set")
        figures = post(folder)
    except (OSError, UnicodeDecodeError, PulseError) as error:
        print(f"pulse post script: {error}", file=sys.stderr)
        return 1
    print(f"inl_pct = {figures['inl_pct']:.6g}")
    print(f"inl_worst_fc = {figures['inl_worst_fc']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
