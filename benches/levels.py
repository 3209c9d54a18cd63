# Compression and distortion of the levels bench

import os
import sys

sys.path.insert(0, os.getcwd())
from sinh_bandpass import measure

SMALL_VPP = 0.005
LARGE_VPP = 0.5
PERIODS = 10


def main():
    folder = os.environ["SIGNOFF_DIR"]
    f0 = measure.figure_from_log(os.path.join(folder, "run.log"), "f0_hz")
    print(f"levels: f0 {f0:.1f} Hz, last {PERIODS} periods of each tone", flush=True)

    small = measure.harmonics(*measure.read_trace(os.path.join(folder, "small.txt")), f0, PERIODS)
    large = measure.harmonics(*measure.read_trace(os.path.join(folder, "large.txt")), f0, PERIODS)

    compression = measure.compression_db(SMALL_VPP / 2, small[0], LARGE_VPP / 2, large[0])
    print(f"gain_small_db = {20 * measure.np.log10(small[0] / (SMALL_VPP / 2)):.3f}")
    print(f"gain_large_db = {20 * measure.np.log10(large[0] / (LARGE_VPP / 2)):.3f}")
    print(f"compression_db = {compression:.3f}")
    print(f"thd_pct = {100 * measure.thd(large):.3f}")
    print(f"hd2_pct = {100 * measure.hd2(large):.3f}")
    print(f"hd3_pct = {100 * large[2] / large[0]:.3f}")


if __name__ == "__main__":
    main()
