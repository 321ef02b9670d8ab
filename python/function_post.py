import os
import sys

import conversion_post
import timing
from runlog import run_dir

OSR = 128


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = run_dir()
        path = folder / "function_timing.txt"
        waves = timing.read_waveforms(path)

        # The first bit is registered at the first falling clock edge after rst is released.
        result = conversion_post.figures(folder, "function", OSR, timing.release(waves, vdd), vdd)
        result.update(timing.margins(waves, vdd, OSR, path))
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
