import re
from pathlib import Path

import pytest

from bocage_gmid import kit, loopcalc, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
KIT = "sky130A"
VDD_V = 1.8
FREQUENCY_HZ = 100e3
FIGURES = ("pgate_ripple", "pbias_ripple")
# the filtered gate must follow the supply within this much at 100 kHz
FOLLOW_MIN = 0.95
CBIAS_LINE = re.compile(r"^(Xcbias\S*\s+pgate\s+)vdd(\s)", re.IGNORECASE | re.MULTILINE)


def amplifier_text():
    path = CELLS / "csa_amp.spice"
    if not path.is_file():
        pytest.fail(f"netlist of csa_amp missing ({path}); run `make netlists`")
    return path.read_text()


def ripple_deck(amplifier):
    return f"""Supply ripple at the filtered gates of m5 and m7 in csa_amp, tt
{kit.lib_line(KIT, "tt")}
.temp 27
{amplifier}
* DEVICE UNDER TEST
xamp in vref_csa out ibias vdd vss csa_amp
* SOURCES
vdd vdd 0 dc {VDD_V} ac 1
vss vss 0 0
iref vdd ibias 2u
vref vref_csa 0 0.19
vin in 0 0.19
* ANALYSIS
.control
op
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let pgate_ripple = mag(v(xamp.pgate))
let pbias_ripple = mag(v(xamp.pbias))
echo "pgate_ripple = $&pgate_ripple"
echo "pbias_ripple = $&pbias_ripple"
.endc
.end
"""


def ripple(amplifier, folder):
    log = ngspice.run(ripple_deck(amplifier), folder, "ripple")
    return loopcalc.read_figures(log, FIGURES)


@pytest.mark.ngspice
def test_filtered_gate_follows_the_supply(tmp_path):
    figures = ripple(amplifier_text(), tmp_path)
    print(figures)
    assert figures["pgate_ripple"] >= FOLLOW_MIN


@pytest.mark.ngspice
def test_filter_returned_to_vss_is_caught(tmp_path):
    # cbias moved to vss holds the gate still while the pfets' sources move with the supply
    text, count = CBIAS_LINE.subn(r"\1vss\2", amplifier_text())
    assert count >= 1, "no cbias line with its bottom plate on vdd"
    figures = ripple(text, tmp_path)
    print(figures)
    assert figures["pgate_ripple"] < FOLLOW_MIN
