"""Prints each stage's transient count and time from a run's manifest."""

import json
import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    manifest = json.loads(open(argv[0]).read())
    print(f"{'stage':40s} {'transients':>10s} {'cached':>8s} {'seconds':>8s}")
    for stage in manifest["stages"]:
        print(f"{stage['stage']:40s} {stage['transients']:10d} {stage['cached']:8d} {stage['seconds']:8.0f}")
    print(f"{'total':40s} {sum(s['transients'] for s in manifest['stages']):10d} "
          f"{sum(s['cached'] for s in manifest['stages']):8d} {sum(s['seconds'] for s in manifest['stages']):8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
