"""Wall time of each bench's runs in the last sign-off run, from the run folders it left."""

import sys
from pathlib import Path

SPEC = Path("build/signoff/sikomp/spec")


def main():
    if not SPEC.is_dir():
        raise SystemExit(f"{SPEC} is missing: run signoff first")
    print("| Bench | Runs | Sum of run times (s) | Longest run (s) |")
    print("|---|---|---|---|")
    total = 0.0
    for bench in sorted(p for p in SPEC.iterdir() if p.is_dir()):
        times = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            start = [f.stat().st_mtime for f in run.glob("*.cmd")]
            logs = [f.stat().st_mtime for f in run.iterdir() if f.is_file()]
            if not start or not logs:
                raise SystemExit(f"{run}: no command or log file to time")
            times.append(max(logs) - min(start))
        total += sum(times)
        print(f"| {bench.name} | {len(times)} | {sum(times):.0f} | {max(times):.0f} |")
    print(f"| all | | {total:.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
