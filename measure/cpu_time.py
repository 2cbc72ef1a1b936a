import os
import sys
from collections import defaultdict

from correlation import MeasureError, cpu_seconds


def runs(root):
    # every run folder of every configuration: build/signoff/NAME/spec/BENCH/RUN
    for config in sorted(os.listdir(root)):
        spec = os.path.join(root, config, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for run in sorted(os.listdir(os.path.join(spec, bench))):
                if os.path.isdir(os.path.join(spec, bench, run)):
                    yield config, bench, run, os.path.join(spec, bench, run)


def main(root):
    totals = defaultdict(lambda: [0, 0.0, 0.0, 1e9])
    missing = []
    for config, bench, run, folder in runs(root):
        try:
            seconds = cpu_seconds(folder)
        except MeasureError:
            missing.append(f"{config}/{bench}/{run}")
            continue
        entry = totals[(config, bench)]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
        entry[3] = min(entry[3], seconds)
    grand = 0.0
    print(f"{'configuration':14} {'testbench':10} {'runs':>5} {'min s':>8} {'max s':>8} {'core-min':>9}")
    for (config, bench), (count, total, largest, smallest) in sorted(totals.items()):
        grand += total
        print(f"{config:14} {bench:10} {count:5d} {smallest:8.0f} {largest:8.0f} {total / 60:9.1f}")
    print(f"{'total':14} {'':10} {'':5} {'':8} {'':8} {grand / 60:9.1f}")
    for name in missing:
        print(f"no CPU time in {name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
