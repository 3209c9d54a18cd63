# Envelope settling of the step bench

import os
import sys

sys.path.insert(0, os.getcwd())
from sinh_bandpass import measure

START = 5.5e-3
# level changes, in periods of f0 from START
UP = [(20, 35), (35, 50)]
DOWN = [(50, 65), (65, 85)]


def settle(trace, f0, pairs, label):
    results = []
    for begin, end in pairs:
        periods = measure.settling_periods(*trace, f0, START + begin / f0, START + end / f0)
        print(f"step {label} at period {begin}: {periods:.2f} periods", flush=True)
        results.append(periods)
    return measure.worst(results)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    f0 = measure.figure_from_log(os.path.join(folder, "run.log"), "f0_hz")
    trace = measure.read_trace(os.path.join(folder, "step.txt"))
    print(f"up_periods = {settle(trace, f0, UP, 'up'):.3f}")
    print(f"down_periods = {settle(trace, f0, DOWN, 'down'):.3f}")


if __name__ == "__main__":
    main()
