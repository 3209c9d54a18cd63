# Levels bench: compression and distortion at f0

import os
import sys
import time

import numpy as np

from sinh_bandpass import measure, tester
from sinh_bandpass.simulation import read_vectors
from sinh_bandpass.tester import SETTLE_EDGE

VREF = 0.9
SMALL_VPP = 0.005
LARGE_VPP = 0.5
# held-state tones: the small one needs only its fundamental; the large
# one is read after 15 periods, where vout's mean stands within about
# 0.1 mV of a 40-period read at ff_hot, whose stacks still move it
SMALL_PERIODS = 10
SMALL_POINTS = 64
SETTLE_PERIODS = 15
READ_PERIODS = 10
LARGE_PERIODS = SETTLE_PERIODS + READ_PERIODS
LARGE_POINTS = 96
# the release: the tone starts 0.5 ms before settle falls, so the input
# switch must keep it off the gates, and HD2 is read over periods 10 to 20
# after the release
TONE_LEAD = 0.5e-3
RELEASE_READ = (10, 20)
RELEASE_POINTS = 96

COLUMNS = ("v(out)-v(outref)", "v(xdut.vout)")
STIMULUS = (
    "vamplitude amplitude 0 0.0025",
    "vfrequency frequency 0 1000",
    "vstart start 0 0",
    "bsignal tone 0 v = 0.9 + v(amplitude) * sin(2 * pi * v(frequency) * max(time - v(start), 0))",
    "* AC stimulus in series with the tone",
    "vsignal signal tone dc 0 ac 1",
)


def window(time, value, begin, end):
    """The trace up to end, which harmonics() reads over its last periods,
    checked to reach back to begin."""
    if begin < time[0] or end > time[-1] + 1e-9:
        raise measure.MeasurementError(f"window {begin:g} to {end:g} s is outside the trace")
    keep = time <= end + 1e-9
    return time[keep], value[keep]


def find_f0(session, root, supply, temp):
    """f0 and the gain there at the run's temperature with the gates
    released, as every deck finds it; the tone source is set to f0."""
    session.command(f"option temp={temp} reltol={tester.RELTOL}")
    session.script(os.path.join(root, "benches", "f0.ctl"), {"supply": f"{supply:g}"})
    f0 = session.evaluate("f0_hz")
    gain_db = session.evaluate("peak_db")
    session.command(f"alter vfrequency dc={f0:.8g}")
    return f0, gain_db


def tone(session, supply, amplitude, periods, points, f0, path, columns=COLUMNS):
    """A tone from the held state: the operating point with settle low, at
    a gmin of 2e-13 S as in the f0 search. KLU runs it about a fifth faster;
    where it misses the held state, Sparse 1.3 runs it again."""
    step = 1 / f0 / points
    session.command(f"alter vamplitude dc={amplitude:g}")
    session.command("alter vstart dc=0")
    session.command("alter vsettle dc=0")
    session.command("alter @vsettle[pwl] = [ 0 0 1 0 ]")
    try:
        session.command("option klu gmin=2e-13")
        session.transient(f"{step:.9g} {periods / f0:.9g} 0 {step:.9g}", columns)
    except tester.TesterError:
        session.command("option sparse gmin=2e-13")
        session.transient(f"{step:.9g} {periods / f0:.9g} 0 {step:.9g}", columns)
    session.command("option klu gmin=1e-13")
    session.command(f"wrdata {path} {' '.join(columns)}")
    session.command(f"alter vsettle dc={supply:g}")


def release(session, supply, f0, path):
    """The large tone from the trimmed state, present while settle falls, on
    Sparse 1.3, because KLU can stall at steps of a few ns after the release."""
    falls = TONE_LEAD
    stop = falls + RELEASE_READ[1] / f0
    step = 1 / f0 / RELEASE_POINTS
    session.command(f"alter vamplitude dc={LARGE_VPP / 2:g}")
    session.command("alter vstart dc=0")
    session.command(f"alter vsettle dc={supply:g}")
    session.command(f"alter @vsettle[pwl] = [ 0 {supply:g} {falls:g} {supply:g} {falls + SETTLE_EDGE:g} 0 ]")
    session.command("option sparse")
    session.transient(f"{step:.9g} {stop:.9g} 0 {step:.9g}", COLUMNS)
    session.command("option klu")
    session.command(f"wrdata {path} {' '.join(COLUMNS)}")
    return falls


def held_figures(folder, f0):
    """Compression, distortion and vout's mean from the held-state tones."""
    small = read_vectors(os.path.join(folder, "small.txt"), ["output", "vout"])
    large = read_vectors(os.path.join(folder, "large.txt"), ["output", "vout"])
    small_harmonics = measure.harmonics(small["time"], small["output"], f0, READ_PERIODS // 2)
    large_harmonics = measure.harmonics(large["time"], large["output"], f0, READ_PERIODS)

    # vout's mean over the last two halves of the read
    stop = large["time"][-1]
    half = READ_PERIODS // 2 / f0
    early = measure.resample(large["time"], large["vout"], stop - 2 * half, stop - half, 1280).mean()
    late = measure.resample(large["time"], large["vout"], stop - half, stop, 1280).mean()
    return {
        "gain_small_db": 20 * np.log10(small_harmonics[0] / (SMALL_VPP / 2)),
        "gain_large_db": 20 * np.log10(large_harmonics[0] / (LARGE_VPP / 2)),
        "compression_db": measure.compression_db(SMALL_VPP / 2, small_harmonics[0],
                                                 LARGE_VPP / 2, large_harmonics[0]),
        "thd_pct": 100 * measure.thd(large_harmonics),
        "hd2_pct": 100 * measure.hd2(large_harmonics),
        "hd3_pct": 100 * large_harmonics[2] / large_harmonics[0],
        "held_mv": 1000 * (late - VREF),
        "drift_mv": 1000 * (late - early),
    }


def release_figures(folder, f0, falls):
    """HD2 and vout's mean over periods 10 to 20 after the release, and
    vout's mean with settle still high, where the trim put it."""
    trace = read_vectors(os.path.join(folder, "release.txt"), ["output", "vout"])
    begin = falls + RELEASE_READ[0] / f0
    end = falls + RELEASE_READ[1] / f0
    periods = RELEASE_READ[1] - RELEASE_READ[0]
    time, output = window(trace["time"], trace["output"], begin, end)
    amplitudes = measure.harmonics(time, output, f0, periods)
    mean = measure.resample(time, trace["vout"][:len(time)], time[-1] - periods / f0, time[-1],
                            256 * periods).mean()
    before = measure.resample(trace["time"], trace["vout"], falls / 2, falls, 256).mean()
    return {"release_hd2_pct": 100 * measure.hd2(amplitudes), "release_mv": 1000 * (mean - VREF),
            "trimmed_mv": 1000 * (before - VREF)}


def main():
    parser = tester.bench_parser("Trims the channel and reads its tones at f0.")
    parser.add_argument("--large-periods", type=int, default=LARGE_PERIODS,
                        help="periods of the large held-state tone, read over its last ten")
    parser.add_argument("--fcode", type=int, default=4, choices=range(1, 8),
                        help="frequency code after the trim, which runs at code 4")
    parser.add_argument("--gh-step", type=int, default=0,
                        help="steps added to gh_trim after the search, as a later change of code")
    args = tester.bench_arguments(parser)
    if args.large_periods < LARGE_PERIODS:
        parser.error(f"the large tone needs at least {LARGE_PERIODS} periods")
    root = os.path.abspath(args.root)
    folder = os.path.abspath(args.folder)

    started = time.monotonic()

    def progress(text):
        print(f"levels: {text} at {time.monotonic() - started:.1f} s", flush=True)

    with open(os.path.join(folder, "levels.log"), "w") as log:
        session, guessed = tester.guessed_session(
            os.path.join(folder, "levels.sp"), log, root, args.header, args.netlist, tester.TRIM_TEMP,
            stimulus=STIMULUS, title="levels of sinh_bandpass")
        progress(f"starting guess for {guessed} nodes")
        try:
            session.command("set wr_singlescale")

            # trim at 27 C, then read at the run's temperature
            channel = tester.Channel(session, args.vdd)
            gl_code, gh_code, _, _ = tester.trim(channel)
            progress(f"gl_trim {gl_code}, gh_trim {gh_code}")
            if args.gh_step:
                gh_code += args.gh_step
                channel.write_code("gh", gh_code)
            for bit in range(3):
                channel.pin(f"fcode{bit}", args.fcode >> bit & 1)
            f0, gain_db = find_f0(session, root, args.vdd, args.temp)
            progress(f"f0 {f0:.1f} Hz")

            # run both tones from the held state, then the release
            tone(session, args.vdd, SMALL_VPP / 2, SMALL_PERIODS, SMALL_POINTS, f0, os.path.join(folder, "small.txt"))
            tone(session, args.vdd, LARGE_VPP / 2, args.large_periods, LARGE_POINTS, f0, os.path.join(folder, "large.txt"))
            progress("held-state tones done")
            falls = release(session, args.vdd, f0, os.path.join(folder, "release.txt"))
            progress("release done")
        finally:
            session.close()

    figures = {"gl_code": gl_code, "gh_code": gh_code, "f0_hz": f0, "gain_db": gain_db}
    figures.update(held_figures(folder, f0))
    figures.update(release_figures(folder, f0, falls))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tester.TesterError, measure.MeasurementError, OSError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
