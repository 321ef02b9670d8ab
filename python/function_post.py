import sys

import conversion_post
import timing

OSR = 128


def measure(folder, vdd):
    path = folder / "function_timing.txt"
    waves = timing.read_waveforms(path)

    # The first bit is registered at the first falling clock edge after rst is released.
    result = conversion_post.figures(folder, "function", OSR, timing.release(waves, vdd), vdd)
    result.update(timing.margins(waves, vdd, OSR, path))
    return result


if __name__ == "__main__":
    sys.exit(conversion_post.report(measure))
