# Production trim program

import argparse
import os
import re
import subprocess
import sys

BITS = 5
MIDSCALE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
TRIM_TEMP = 27.0
SETTLE_PULSE = 5e-3
# settle falls as from a register; on a 10 us ramp the phase driver's first
# inverter sits in its linear region for microseconds at 1.62 V and 0 C, and
# ngspice stopped there with a time step too small in some mismatch samples
SETTLE_EDGE = 100e-9
RELEASED_FROM = 9e-3
RELEASED_TO = 10e-3
RELTOL = 1e-3
READ_RELTOL = 2e-4


class TesterError(RuntimeError):
    pass


def successive_approximation(write, read, rising, nearest=False):
    """Finds the code whose reading is nearest zero from below (rising) or
    above, or with nearest the code nearest zero from either side.

    write(code) sets the code, read() returns the reading in volts. With
    rising true a higher code gives a higher reading, otherwise a lower one.
    With nearest the next code is read too and the nearer of the two kept,
    so that the residual is at most half a step either way.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        write(trial)
        reading = read()
        if (reading < 0) == rising:
            code = trial
    write(code)
    if nearest and code < TOP_CODE:
        last = read()
        write(code + 1)
        if abs(read()) < abs(last):
            return code + 1
        write(code)
    return code


class Channel:
    """The channel's pins as a tester sees them, on a simulator session."""

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply

    def write_code(self, trim, code):
        if not 0 <= code < (1 << BITS):
            raise TesterError(f"{trim} code {code} out of range")
        for bit in range(BITS):
            level = self.supply if code >> bit & 1 else 0.0
            self.session.command(f"alter v{trim}{bit} dc={level:.6g}")

    def pin(self, name, high):
        self.session.command(f"alter v{name} dc={self.supply if high else 0.0:.6g}")

    def read(self):
        """out - outref with settle high, so each gate sits on its node.

        The reading runs at five times ngspice's default tolerance, because
        from the session's starting guess Newton otherwise stops about 20 uV
        short of the solution that gmin stepping finds."""
        self.pin("settle", True)
        self.session.command(f"option reltol={READ_RELTOL}")
        try:
            return self.session.value("v(out) - v(outref)")
        except TesterError:
            # retry from gmin stepping at the default tolerance
            # Now and then, at 0 C, neither Newton from the guess nor the
            # fallbacks reach the tighter tolerance.
            self.session.command(f"option reltol={RELTOL} noopiter")
            try:
                return self.session.value("v(out) - v(outref)")
            finally:
                self.session.command("option noopiter=0")

    def read_released(self, expression):
        """An expression at the operating point with the gates released.

        The reading runs on Sparse 1.3 at a gmin of 2e-13 S, as the
        benches' f0 search does, where KLU and Sparse 1.3 at 1e-13 S each miss
        this operating point in some mismatch samples at 0 C. The benches'
        settings come back after it.
        """
        self.session.command(f"option sparse gmin=2e-13 reltol={RELTOL}")
        self.pin("settle", False)
        try:
            return self.session.value(expression)
        finally:
            self.pin("settle", True)
            self.session.command("option klu gmin=1e-13")

    def node(self, expression):
        return self.session.value(expression)


def trim(channel):
    """Runs the production search and returns the codes, the untrimmed
    offset and the residual of vout against vref."""
    channel.write_code("gl", MIDSCALE)
    channel.write_code("gh", MIDSCALE)
    channel.pin("probe", False)
    channel.pin("probe_ref", False)
    untrimmed = channel.read()

    # null vx against vout with gl_trim; a higher code lowers vx - vout
    # Both are read through the same follower, so its offset drops out. vout
    # does not move with gl_trim, so its reading at mid-scale serves for the
    # whole search.
    channel.pin("probe", True)
    gl_code = successive_approximation(lambda code: channel.write_code("gl", code),
                                       lambda: channel.read() - untrimmed, rising=False)

    # null vout against vref with gh_trim; a higher code raises vout
    # Both are read through the main follower, so the replica's mismatch to it
    # stays out of vout. vref does not move with gh_trim, so one reading of it
    # serves for the whole search.
    channel.pin("probe", False)
    vref_reading = reference_reading(channel)
    gh_code = successive_approximation(lambda code: channel.write_code("gh", code),
                                       lambda: channel.read() - vref_reading, rising=True, nearest=True)
    residual = channel.read() - vref_reading
    return gl_code, gh_code, untrimmed, residual


def reference_reading(channel):
    """out - outref with vref on the main follower's gate."""
    channel.pin("probe_ref", True)
    try:
        return channel.read()
    finally:
        channel.pin("probe_ref", False)


class Session:
    """An interactive ngspice process driven through its pipe."""

    MARK = "@@tester-done@@"
    # A transient operating point is no DC reading, so its fallback fails too.
    FAILURES = re.compile(r"^(Error|ERROR|.*[Ff]atal|.*simulation\(s\) aborted|.*Timestep too small"
                          r"|.*could not be simulated|.*Transient op started)")

    def __init__(self, deck, log):
        self.log = log
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text):
        """Sends one command and returns what ngspice printed for it."""
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TesterError(f"ngspice ended during '{text}'")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        for line in lines:
            if self.FAILURES.match(line.strip()):
                raise TesterError(f"ngspice failed on '{text}': {line.strip()}")
        return lines

    def value(self, expression):
        """Runs an operating point and returns one expression of it."""
        self.command("op")
        return self.evaluate(expression)

    def evaluate(self, expression):
        """One expression of the vectors that the last analysis left."""
        lines = self.command(f"let tester_value = {expression}")
        return self.printed(lines + self.command("print tester_value"), expression)

    def script(self, path, variables):
        """Sends the commands of a control file, after setting its variables."""
        for name, value in variables.items():
            self.command(f"set {name} = {value}")
        with open(path) as handle:
            for line in handle:
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())

    @staticmethod
    def printed(lines, expression):
        """The number that 'print tester_value' wrote."""
        for line in lines:
            match = re.match(r"\s*tester_value\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    break
        raise TesterError(f"no value of {expression}: {lines}")

    def transient(self, arguments, expressions):
        """Runs a transient that keeps only the node voltages that the
        expressions read, and saves every vector again after it. With eight
        runs on the machine a tone runs about a fifth faster that way."""
        nodes = sorted({node for expression in expressions for node in re.findall(r"v\([^()]+\)", expression)})
        if not nodes:
            raise TesterError(f"no node voltage to keep in {expressions}")
        self.command(f"save {' '.join(nodes)}")
        try:
            self.command(f"tran {arguments}")
        finally:
            self.command("delete all")

    def averages(self, expressions, start, stop):
        """Runs the settle pulse's transient on Sparse 1.3 and returns the mean
        of each expression. KLU stalled at steps of a few ns after the release
        in one ss_cold sample at 70 C."""
        self.command("option sparse")
        try:
            self.transient(f"20u {stop:g} 0 50u", expressions)
        finally:
            self.command("option klu")
        means = []
        for expression in expressions:
            self.command(f"let tester_wave = {expression}")
            self.command("unlet tester_value")
            lines = self.command(f"meas tran tester_value avg tester_wave from={start:g} to={stop:g}")
            means.append(self.printed(lines + self.command("print tester_value"), expression))
        return means

    def node_voltages(self):
        """Every node voltage of the last operating point by name, the
        devices' inner body nodes included."""
        return node_voltages(self.command("print all"))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


def subcircuits(path):
    """Names of the subcircuits that a SPICE file defines."""
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def fixture_lines(root, netlist):
    """The bench fixture around the cells of the netlist. The fixture's own
    includes of cells that the netlist brings are left out, so the drawn core
    is the extracted one."""
    cells = subcircuits(netlist)
    with open(os.path.join(root, "benches", "channel.inc")) as handle:
        lines = handle.read().replace("$ROOT", root).splitlines()
    kept = []
    for line in lines:
        if line.startswith(".include ") and subcircuits(line.split(None, 1)[1]) <= cells:
            continue
        kept.append(line)
    return kept


def write_deck(path, root, header, netlist, nodesets=None, stimulus=("vsignal signal 0 0.9",),
               title="production trim of sinh_bandpass"):
    """A deck of the channel: the fixture, settle high, vin on vref unless
    another stimulus is given, and a starting guess for every node where one
    is given."""
    with open(path, "w") as handle:
        handle.write(f"{title}\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write("\n".join(fixture_lines(root, netlist)) + "\n")
        handle.write(f"vsettle settle 0 dc {{vdd}} pwl(0 {{vdd}} {SETTLE_PULSE:g} {{vdd}} "
                     f"{SETTLE_PULSE + SETTLE_EDGE:g} 0)\n")
        handle.write("\n".join(stimulus) + "\n")
        for node, voltage in sorted((nodesets or {}).items()):
            handle.write(f".nodeset v({node})={voltage:.12g}\n")
        handle.write(".end\n")


def node_voltages(lines):
    """Node voltages by name from the lines of 'print all', branch currents
    left out."""
    voltages = {}
    for line in lines:
        match = re.match(r"\s*(?:v\()?([^\s()=]+)\)?\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).endswith("#branch") or match.group(1) == "ngspice":
            continue
        try:
            voltages[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise TesterError(f"unreadable node voltage: {line!r}") from error
    if not voltages:
        raise TesterError("the operating point printed no node voltage")
    return voltages


def channel_nodes(voltages):
    """The nodes inside the channel, its inner body nodes included, but for
    the trim DACs'."""
    return {node: voltage for node, voltage in voltages.items()
            if node.split(".")[1 if node.startswith("m.") else 0] == "xdut" and ".xtrim_" not in node}


def starting_guess(deck, log, temp):
    """Node voltages inside the channel at mid-scale codes with settle high,
    found once by gmin stepping. The bench's own nodes are left out, because
    KLU cannot hold a node that only a voltage source drives, and so are the
    trim DACs': their bit lines swing from rail to rail between codes, and a
    guess that holds them at mid-scale keeps Newton from converging."""
    session = Session(deck, log)
    try:
        session.command(f"option temp={temp}")
        session.command("op")
        voltages = session.node_voltages()
    finally:
        session.close()
    return channel_nodes(voltages)


def guessed_session(deck, log, root, header, netlist, temp, **deck_options):
    """A session on the deck rewritten with the starting guess, in which every
    operating point starts from that guess."""
    write_deck(deck, root, header, netlist, **deck_options)
    guess_log = os.path.splitext(log.name)[0] + "_guess.log"
    with open(guess_log, "w") as handle:
        guess = starting_guess(deck, handle, temp)
    write_deck(deck, root, header, netlist, guess, **deck_options)
    session = Session(deck, log)
    session.command(f"option temp={temp} noopiter=0")
    return session, len(guess)


def bench_parser(description):
    """The arguments of a bench run, which signoff gives in SIGNOFF_* variables."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    return parser


def bench_arguments(parser):
    args = parser.parse_args()
    if not args.header or not args.netlist or args.vdd != args.vdd or args.temp != args.temp:
        parser.error("needs the header, netlist, supply and temperature (SIGNOFF_* variables)")
    return args


def main():
    args = bench_arguments(bench_parser("Trims one channel on its pins and reports the offsets."))

    root = os.path.abspath(args.root)
    deck = os.path.join(args.folder, "trim.sp")
    print(f"trim: {args.vdd} V, trimmed at {TRIM_TEMP} C, read at {args.temp} C", flush=True)

    # start every operating point from the first one
    # From no guess each operating point takes about a thousand iterations
    # of gmin stepping; from the mid-scale solution, the devices' inner body
    # nodes included, Newton converges directly in ten or twenty.
    with open(os.path.join(args.folder, "trim.log"), "w") as log:
        session, guessed = guessed_session(deck, log, root, args.header, args.netlist, TRIM_TEMP)
        print(f"trim: starting guess for {guessed} nodes", flush=True)
        try:
            channel = Channel(session, args.vdd)
            gl_code, gh_code, untrimmed, residual = trim(channel)
            follower = reference_reading(channel)
            print(f"trim: gl_trim {gl_code}, gh_trim {gh_code}", flush=True)

            # read at the run's temperature: the operating point with the gates
            # released, which the gates drift to, then 4 ms after a settle pulse
            session.command(f"option temp={args.temp}")
            vref_reading = reference_reading(channel)
            settled = channel.read_released("v(xdut.vout) - v(vref)")
            released, pins = session.averages(["v(xdut.vout) - v(vref)", "v(out) - v(outref)"],
                                              RELEASED_FROM, RELEASED_TO)
        finally:
            session.close()

    print(f"gl_code = {gl_code}")
    print(f"gh_code = {gh_code}")
    print(f"code_margin = {min(gl_code, gh_code, TOP_CODE - gl_code, TOP_CODE - gh_code)}")
    print(f"untrimmed_mv = {1000 * untrimmed:.4f}")
    print(f"residual_pins_mv = {1000 * residual:.4f}")
    print(f"follower_mismatch_mv = {1000 * follower:.4f}")
    print(f"released_pins_mv = {1000 * pins:.4f}")
    print(f"released_follower_mv = {1000 * (pins - vref_reading):.4f}")
    print(f"released_mv = {1000 * released:.4f}")
    print(f"settled_mv = {1000 * settled:.4f}")
    print(f"offset_mv = {1000 * max(abs(released), abs(settled)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
