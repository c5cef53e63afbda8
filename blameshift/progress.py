"""Progress lines on stderr while a stage runs its rounds."""

import sys


def report(stage, round_number, open_count, what, transients):
    """One line such as: progress: dfxtp_1 constraints full, round 4, 22 rays open, 613 transients so far."""
    print(f"progress: {stage}, round {round_number}, {open_count} {what} open, {transients} transients so far",
          file=sys.stderr, flush=True)
