"""Decoded input of the function bench's 128-cycle conversion."""

import sys

from conversion_post import main

if __name__ == "__main__":
    sys.exit(main("function", osr=128, start=50e-9))
