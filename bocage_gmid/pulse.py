import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loopcalc

CHARGES_FC = (5, 10, 20, 30, 40, 50)
LOG_NAME = "run.log"
PEAK_LINE = re.compile(r"^\s*peak_(\w+?)fc_mv\s*=(.*)$")
WAVEFORM_NAME = "pulse_50fc.txt"
WAVEFORM_HEADER = ("time", "excursion")
WAVEFORM_CHARGE_FC = 50
PEAK_TOLERANCE = 0.01             # relative, waveform's sampled peak against the log's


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


def read_waveform(text):
    """Times and values of the bench's difference waveform, as ngspice's wrdata writes it: a `time excursion`
    header, then one row of two numbers for each time point.

    No rows, a row that is not two finite numbers, fewer than three rows or times that do not rise fail."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PulseError("waveform file is empty")
    if tuple(lines[0]) != WAVEFORM_HEADER:
        raise PulseError(f"waveform header is '{' '.join(lines[0])}', expected '{' '.join(WAVEFORM_HEADER)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise PulseError(f"waveform line {number}: {len(fields)} fields, expected 2")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PulseError(f"waveform line {number}: cannot read '{' '.join(fields)}'") from None
        if not all(np.isfinite(row)):
            raise PulseError(f"waveform line {number}: not finite ('{' '.join(fields)}')")
        rows.append(row)
    if len(rows) < 3:
        raise PulseError(f"waveform has {len(rows)} time points, expected at least 3")
    times, values = np.array(rows).T
    if np.any(np.diff(times) <= 0):
        raise PulseError("waveform times do not rise")
    return times, values


def rebound(values):
    """Largest rebound of a pulse after its peak, over the peak, in percent, and the peak itself.

    The peak is the sample of largest magnitude, and the pulse is read in its direction. The rebound at a
    time after the peak is the pulse there less its least value between the peak and that time, so a
    monotonic decay gives zero and a return from an undershoot counts. A pulse of zero height or a peak at
    the window's end fails."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    peak = abs(values[index])
    if peak == 0:
        raise PulseError("waveform holds no pulse")
    if index == values.size - 1:
        raise PulseError("waveform peaks at the end of its window")
    after = np.sign(values[index]) * values[index:]
    return 100 * float(np.max(after - np.minimum.accumulate(after))) / peak, float(values[index])


def post(folder):
    folder = Path(folder)
    peaks = read_peaks((folder / LOG_NAME).read_text())
    percent, charge = nonlinearity(CHARGES_FC, peaks)

    # the waveform's sampled peak must agree with the vertex the deck printed for the same charge
    _, values = read_waveform((folder / WAVEFORM_NAME).read_text())
    ringing, peak_v = rebound(values)
    printed_mv = peaks[CHARGES_FC.index(WAVEFORM_CHARGE_FC)]
    if abs(1000 * abs(peak_v) / printed_mv - 1) > PEAK_TOLERANCE:
        raise PulseError(f"waveform peak {1000 * abs(peak_v):.6g} mV is not the log's "
                         f"peak_{WAVEFORM_CHARGE_FC}fc_mv = {printed_mv:.6g}")
    return {"inl_pct": percent, "inl_worst_fc": charge, "ringing_pct": ringing}


def main():
    """Post script of the pulse bench: reads the run's log and 50 fC waveform in $SIGNOFF_DIR and prints the
    nonlinearity and the ringing."""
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
    print(f"ringing_pct = {figures['ringing_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
