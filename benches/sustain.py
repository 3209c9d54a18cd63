# Windows of the sustain bench

import os
import sys

sys.path.insert(0, os.getcwd())
from sinh_bandpass import sustain

if __name__ == "__main__":
    sustain.post()
