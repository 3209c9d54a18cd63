# Trim search against a channel with known offsets

import pytest

from sinh_bandpass import tester


class Model:
    """Pins of a channel whose offsets move linearly with the codes. out and
    outref come from two followers with offsets of their own, and every
    voltage is referred to vref."""

    def __init__(self, vx_offset, vout_offset, gl_step=0.0005, gh_step=0.0005, main_offset=0.0,
                 replica_offset=0.0):
        self.vx_offset = vx_offset
        self.vout_offset = vout_offset
        self.gl_step = gl_step
        self.gh_step = gh_step
        self.main_offset = main_offset
        self.replica_offset = replica_offset
        self.codes = {"gl": 16, "gh": 16}
        self.probe = False
        self.probe_ref = False

    def write_code(self, trim, code):
        self.codes[trim] = code

    def pin(self, name, high):
        if name == "probe":
            self.probe = high
        elif name == "probe_ref":
            self.probe_ref = high

    def vout(self):
        return self.vout_offset + self.gh_step * (self.codes["gh"] - 15.5)

    def vx(self):
        return self.vout() + self.vx_offset - self.gl_step * (self.codes["gl"] - 15.5)

    def read(self):
        """out - outref: probe_ref puts vref on the main follower, else probe picks vx or vout."""
        if self.probe_ref:
            gate = 0.0
        elif self.probe:
            gate = self.vx()
        else:
            gate = self.vout()
        return gate + self.main_offset - self.replica_offset


@pytest.mark.parametrize("vx_offset, vout_offset", [(0.004, -0.003), (-0.004, 0.003), (0.0, 0.0)])
def test_search_nulls_both_offsets(vx_offset, vout_offset):
    channel = Model(vx_offset, vout_offset)
    gl_code, gh_code, untrimmed, residual = tester.trim(channel)
    print(f"offsets {vx_offset}, {vout_offset}: codes {gl_code}, {gh_code}, residual {residual}")
    assert untrimmed == pytest.approx(vout_offset + 0.00025)
    assert abs(residual) <= channel.gh_step
    assert abs(channel.read()) <= channel.gh_step

    # vx was nulled against vout, whatever gh_trim is
    channel.write_code("gh", 16)
    channel.pin("probe", True)
    vx = channel.read()
    channel.pin("probe", False)
    assert abs(vx - channel.read()) <= channel.gl_step


def test_search_finds_exact_codes():
    # vx - vout reads 4.85 mV - 0.5 mV x gl_trim during its search, so the
    # G_L search ends on 9, the last code above zero; vout reads -10.65 mV +
    # 0.5 mV x gh_trim, so 21 leaves -0.15 mV and 22 leaves 0.35 mV
    channel = Model(vx_offset=-0.0029, vout_offset=-0.0029)
    gl_code, gh_code, _, _ = tester.trim(channel)
    assert (gl_code, gh_code) == (9, 21)


@pytest.mark.parametrize("vout_offset, code, residual", [(-0.0012, 18, 0.00005), (-0.0008, 17, -0.00005)])
def test_search_keeps_the_nearer_code(vout_offset, code, residual):
    # the last code below zero reads -0.45 mV in the first case and -0.05 mV
    # in the second; the code above it reads 0.05 mV and 0.45 mV
    channel = Model(vx_offset=0.0, vout_offset=vout_offset)
    _, gh_code, _, result = tester.trim(channel)
    print(f"vout offset {vout_offset}: gh_trim {gh_code}, residual {result:.6f}")
    assert gh_code == code
    assert result == pytest.approx(residual, abs=1e-9)


def test_gl_search_ignores_the_vout_offset():
    # a search of vx against vref would take in the 6 mV of vout and end on 28
    channel = Model(vx_offset=0.0, vout_offset=0.006)
    gl_code, _, _, _ = tester.trim(channel)
    assert gl_code == 15


def test_gh_search_nulls_vout_against_vref_through_the_main_follower():
    # The followers differ by 6 mV. A search of out against outref would end
    # on gh_trim 9 and leave vout 6 mV below vref.
    channel = Model(vx_offset=0.002, vout_offset=-0.003, main_offset=0.004, replica_offset=-0.002)
    gl_code, gh_code, untrimmed, residual = tester.trim(channel)
    print(f"followers 4 mV and -2 mV: codes {gl_code}, {gh_code}, residual {residual}, vout {channel.vout()}")
    assert gh_code == 21
    assert abs(residual) <= channel.gh_step
    assert abs(channel.vout()) <= channel.gh_step
    assert abs(channel.vx() - channel.vout()) <= channel.gl_step

    # both selects are left low
    assert not channel.probe and not channel.probe_ref


def test_search_direction_matters():
    # a channel whose gh_trim works the other way is left further off
    channel = Model(0.0, 0.004, gh_step=-0.0005)
    _, _, untrimmed, residual = tester.trim(channel)
    assert abs(residual) > abs(untrimmed)


def test_code_range_is_checked():
    channel = tester.Channel(session=None, supply=1.8)
    with pytest.raises(tester.TesterError):
        channel.write_code("gl", 32)


def test_printed_value_is_read():
    lines = ["ngspice 12 -> print tester_value", "tester_value = -2.731e-04"]
    assert tester.Session.printed(lines, "v(out)") == pytest.approx(-2.731e-4)


@pytest.mark.parametrize("lines", [[], ["tester_value = nan-ish"], ["Error: no such vector out"],
                                   ["tester_value ="]])
def test_missing_or_garbled_value_fails(lines):
    with pytest.raises(tester.TesterError):
        tester.Session.printed(lines, "v(out)")


@pytest.mark.parametrize("line", ["Error: no such vector out", "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                                  "op simulation(s) aborted", "Note: Transient op started"])
def test_simulator_failures_are_recognised(line):
    assert tester.Session.FAILURES.match(line.strip())


@pytest.mark.parametrize("line", ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                                  "Warning: singular matrix:  check node x.gp",
                                  "Note: True gmin stepping completed"])
def test_ordinary_lines_are_not_failures(line):
    assert not tester.Session.FAILURES.match(line)


def test_node_voltages_read_nodes_and_inner_body_nodes():
    lines = ["ngspice 12 -> print all", "vout = 9.0000000000e-01", "xdut.xcore.xgh_gp = 8.99e-01",
             "m.xdut.x1.msky130_fd_pr__nfet_01v8#body = 1.2e-03", "vdd#branch = -9.7e-07"]
    voltages = tester.node_voltages(lines)
    assert voltages == {"vout": 0.9, "xdut.xcore.xgh_gp": 0.899, "m.xdut.x1.msky130_fd_pr__nfet_01v8#body": 0.0012}


@pytest.mark.parametrize("lines", [[], ["vdd#branch = -9.7e-07"], ["vout = 9.0e-01", "vx = nine"]])
def test_node_voltages_fail_on_missing_or_garbled_lines(lines):
    with pytest.raises(tester.TesterError):
        tester.node_voltages(lines)


def test_guess_keeps_the_channel_but_not_its_trim_dacs_or_the_bench():
    voltages = {"vout": 0.9, "signal": 0.9, "xdut.vout": 0.901, "xdut.xtrim_gh.bn0": 1.8,
                "m.xdut.xcore.x72.msky130_fd_pr__pfet_01v8#body": 0.9,
                "m.xdut.xtrim_gl.xm1.msky130_fd_pr__nfet_01v8#body": 0.0}
    assert tester.channel_nodes(voltages) == {"xdut.vout": 0.901,
                                              "m.xdut.xcore.x72.msky130_fd_pr__pfet_01v8#body": 0.9}
