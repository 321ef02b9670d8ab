"""Decoded input of the first 64-cycle conversion after power-up."""

import sys

from conversion_post import main

if __name__ == "__main__":
    sys.exit(main("startup", osr=64, start=500e-9))
