import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

from coupling import NetlistError, coupling, farads  # noqa: E402

SOURCES, TARGETS = ["GP", "GN"], ["OUTP", "OUTN"]


def run_command(netlist, *more):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "coupling.py"), str(netlist), "--cell", "lna",
                           "--from", *SOURCES, "--to", *TARGETS, *more], capture_output=True, text=True, timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# VALUES
@pytest.mark.parametrize("word, value", [
    ("1.5f", 1.5e-15), ("0.2p", 2e-13), ("3e-15", 3e-15), ("250a", 2.5e-16), ("12.5fF", 1.25e-14),
    ("2FF", 2e-15), (".5f", 5e-16), ("1meg", 1e6), ("7E-16", 7e-16),
])
def test_values(word, value):
    assert farads(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["1..5f", "1.5x", "fF", "-2f", "nan", ""])
def test_garbled_values_fail(word):
    with pytest.raises(NetlistError):
        farads(word)


# KNOWN NETLIST
def test_known_coupling():
    totals = coupling((CASES / "coupling_known.spice").read_text(), "lna", SOURCES, TARGETS)
    femtofarads = {pair: value * 1e15 for pair, value in totals.items()}
    assert femtofarads == pytest.approx({("gp", "outp"): 0.25, ("gp", "outn"): 2.0,
                                         ("gn", "outp"): 3.0, ("gn", "outn"): 0.7})


def test_pair_order_does_not_matter():
    text = (CASES / "coupling_known.spice").read_text()
    forward = coupling(text, "lna", SOURCES, TARGETS)
    backward = coupling(text, "lna", TARGETS, SOURCES)
    assert all(backward[target, source] == forward[source, target] for source, target in forward)


def test_resistance_pieces_count_as_their_net():
    text = ".subckt lna GP OUTN\nCw0 GP__3 OUTN 1f\nCw1 OUTN__12 GP 2f\nCw2 GPX OUTN 4f\n.ends lna\n"
    assert coupling(text, "lna", ["GP"], ["OUTN"])["gp", "outn"] == pytest.approx(3e-15)


def test_multiplier():
    text = ".subckt lna GP OUTN\nCw0 GP OUTN 1f m=3\n.ends lna\n"
    assert coupling(text, "lna", ["GP"], ["OUTN"])["gp", "outn"] == pytest.approx(3e-15)


# COMMAND LINE
def test_command_prints_figures():
    done = run_command(CASES / "coupling_known.spice")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"coupling_gp_outp_ff": 0.25, "coupling_gp_outn_ff": 2.0,
                                    "coupling_gn_outp_ff": 3.0, "coupling_gn_outn_ff": 0.7}


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "No such file"),
    ("coupling_garbled.spice", "not a capacitance"),
    ("coupling_no_value.spice", "has no value"),
    ("coupling_no_gp.spice", "net gp is not in"),
])
def test_command_fails(case, message):
    done = run_command(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_missing_cell_fails():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "coupling.py"), str(CASES / "coupling_known.spice"),
                           "--cell", "ota", "--from", "GP", "--to", "OUTN"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""


def test_netlist_that_reads_another_file_fails(tmp_path):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(f".include {CASES / 'coupling_known.spice'}\n.subckt lna GP GN OUTP OUTN\n.ends lna\n")
    done = run_command(netlist)
    assert done.returncode != 0 and done.stdout == ""


# SCHEMATIC
def test_schematic_fails_by_default():
    done = run_command(CASES / "coupling_schematic.spice")
    assert done.returncode != 0
    assert done.stdout == ""


def test_schematic_prints_nothing_when_allowed():
    done = run_command(CASES / "coupling_schematic.spice", "--allow-schematic")
    assert done.returncode == 0
    assert done.stdout == ""
    assert "schematic" in done.stderr


def test_extraction_is_not_taken_for_a_schematic():
    done = run_command(CASES / "coupling_known.spice", "--allow-schematic")
    assert done.returncode == 0
    assert len(figures(done.stdout)) == 4
