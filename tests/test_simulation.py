# ngspice batch runs and the reading of their outputs

import numpy as np
import pytest

from sinh_bandpass import measure, simulation

def test_subcircuit_joins_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n"
                       ".subckt core vx vout vss params: w=1\n"
                       "X2 gate vss sky130_fd_pr__cap_mim_m3_1\n+ l=2.24 w=2.24\n"
                       ".ends core\n")
    ports, body = simulation.subcircuit(str(netlist), "core")
    assert ports == ["vx", "vout", "vss", "params:"]
    assert body == ["X2 gate vss sky130_fd_pr__cap_mim_m3_1  l=2.24 w=2.24"]


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(simulation.SimulationError):
        simulation.subcircuit(str(netlist), "core")


def test_unterminated_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nR1 a b 1k\n")
    with pytest.raises(simulation.SimulationError):
        simulation.subcircuit(str(netlist), "core")


@pytest.mark.parametrize("text", [".subckt core a b\n.subckt inner c\n.ends\n.ends\n",
                                  ".subckt core a b\n.ends\n.ends\n"])
def test_nested_or_stray_subcircuit_lines_fail(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(simulation.SimulationError):
        simulation.subcircuits(str(netlist))


def test_the_first_of_two_definitions_counts(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt Unit a b\nR1 a b 1k\n.ends\n.subckt unit a b\nR1 a b 2k\n.ends\n")
    assert simulation.subcircuit(str(netlist), "unit") == (["a", "b"], ["R1 a b 1k"])


def test_printed_takes_the_one_value():
    assert simulation.printed(["gain = 2.5e-3", "other = 1"], "gain") == 2.5e-3


@pytest.mark.parametrize("lines", [[], ["gain = 1", "gain = 2"], ["gain = nan"], ["gain = x"]])
def test_printed_fails_on_missing_repeated_or_garbled_values(lines):
    with pytest.raises(measure.MeasurementError):
        simulation.printed(lines, "gain")


def test_read_vectors_keeps_the_last_of_repeated_times(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, [[0, 1, 10], [1e-3, 2, 20], [1e-3, 3, 30], [2e-3, 4, 40]])
    columns = simulation.read_vectors(str(path), ["a", "b"])
    assert list(columns["time"]) == [0, 1e-3, 2e-3]
    assert list(columns["a"]) == [1, 3, 4]
    assert list(columns["b"]) == [10, 30, 40]


def test_read_vectors_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, [[0, 1], [1e-3, 2]])
    with pytest.raises(measure.MeasurementError):
        simulation.read_vectors(str(path), ["a", "b"])


def test_simulate_returns_the_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    lines = simulation.simulate(str(deck), str(tmp_path))
    assert simulation.printed(lines, "vb") == pytest.approx(1.5)


def test_simulate_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas dc x find v(nowhere) at=1\n.endc\n.end\n")
    with pytest.raises(simulation.SimulationError):
        simulation.simulate(str(deck), str(tmp_path))
