#!/usr/bin/env python3
# ----------------------------------------------------------------------
# host_speed.py     Single-core speed of the host
# ----------------------------------------------------------------------

import os
import statistics
import time

COUNT = 20_000_000
RUNS  = 5


def add(count):
    total = 0
    for number in range(count):
        total += number
    return total


def timed(count):
    start = time.perf_counter()
    add(count)
    return time.perf_counter() - start


def main():
    # Pin this process only, so that all five runs are timed on the same core.
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

    seconds = sorted(timed(COUNT) for _ in range(RUNS))
    listed = " ".join(f"{value:.2f}" for value in seconds)
    print(f"host speed: median {statistics.median(seconds):.2f} s of {RUNS} runs ({listed})")


if __name__ == "__main__":
    main()
