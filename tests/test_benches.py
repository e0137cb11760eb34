import tomllib
from pathlib import Path

import pytest

from bocage_gmid import benchcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIGNOFF_BENCHES = ("loop.sp", "pulse.sp", "supply.sp")
# every bench that signoff runs; benches/enc.sp is the calibration's deck of the bare CSA, not a bench of the channel
CONFIG = tomllib.loads((ROOT / "signoff" / "csa_channel.toml").read_text())
BENCHES = sorted(ROOT / bench["deck"] for bench in CONFIG.get("bench", []) if "deck" in bench)

# case deck and the finding it must give
FAILING_CASES = {
    "bench_vref_csa_source.sp": "vrefcsa connects to vref_csa",
    "bench_vref_sh_resistor.sp": "rhold connects to vref_sh",
    "bench_vref_sh_sensed.sp": "ecopy connects to vref_sh",
    "bench_loop_no_reference.sp": "vref_csa is driven by 0 instances of csa_reference",
    "bench_loop_reference_loaded.sp": "chold connects to vref_csa",
    "bench_loop_two_references.sp": "vref_csa is driven by 2 instances of csa_reference",
    "bench_front_outer_reference.sp": "xref connects to vref_csa (pin vref_csa of csa_reference)",
}


# BENCHES OF THE PROJECT

def test_benches_are_found():
    names = {path.name for path in BENCHES}
    assert set(SIGNOFF_BENCHES) <= names
    assert all(path.is_file() for path in BENCHES)


@pytest.mark.parametrize("deck", BENCHES, ids=[path.name for path in BENCHES])
def test_bench_leaves_reference_pins_alone(deck):
    assert benchcheck.check_deck(deck) == []


# CASES

def test_reference_alone_passes():
    assert benchcheck.check_deck(CASES / "bench_loop_reference.sp") == []


@pytest.mark.parametrize("case", FAILING_CASES)
def test_case_fails_naming_the_element(case):
    findings = benchcheck.check_deck(CASES / case)
    print(findings)
    assert len(findings) == 1
    assert FAILING_CASES[case] in findings[0]


def test_garbled_instance_fails():
    with pytest.raises(benchcheck.BenchCheckError, match="instance xdut of front has 11 nodes, front has 12 ports"):
        benchcheck.check_deck(CASES / "bench_garbled_instance.sp")


def test_missing_deck_fails():
    with pytest.raises(benchcheck.BenchCheckError, match="deck not found"):
        benchcheck.check_deck(CASES / "bench_not_written.sp")


def test_missing_template_fails(tmp_path):
    with pytest.raises(benchcheck.BenchCheckError, match="no template for front"):
        benchcheck.check_deck(ROOT / "benches" / "supply.sp", templates=tmp_path)


# LINES

@pytest.mark.parametrize("line, message", [
    ("ydev a b 1", "of an unknown kind"),
    ("rload vref_csa", "fewer than 2 nodes"),
    ("eamp out 0 vref_sh", "fewer than 4 nodes"),
    ("xdut front", "no nodes or no subcircuit"),
])
def test_garbled_element_line_fails(line, message):
    with pytest.raises(benchcheck.BenchCheckError, match=message):
        benchcheck.element_nets(3, line)


@pytest.mark.parametrize("line, nets", [
    ("xref vref_csa ibias vdd vss csa_reference", ["vref_csa", "ibias", "vdd", "vss"]),
    ("xsw a b sw_cell w=1 l=2", ["a", "b"]),
    ("xsw a b sw_cell params: w=1 l=2", ["a", "b"]),
    ("ecopy copy 0 vref_sh 0 1", ["copy", "0", "vref_sh", "0"]),
    ("ecopy copy 0 vol='v(vref_sh)*2'", ["copy", "0", "vref_sh"]),
    ("bread copy 0 v=v(vref_csa, vss)", ["copy", "0", "vref_csa", "vss"]),
    ("vdd vdd 0 {vdd}", ["vdd", "0"]),
])
def test_element_nets(line, nets):
    assert benchcheck.element_nets(3, line)[2] == nets


def test_lines_after_end_are_not_read():
    assert benchcheck.check_deck(CASES / "bench_source_after_end.sp") == []


def test_deck_that_reads_another_file_fails():
    with pytest.raises(benchcheck.BenchCheckError, match="reads another file"):
        benchcheck.check_deck(CASES / "bench_reads_include.sp")
