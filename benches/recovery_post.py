"""Recovery figures from the recovery deck's transients: first decisions, settling of the output
difference before the deciding edge, and the kick on nbias."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from sikomp import recovery

# times of benches/recovery.sp
STEP_S = 11e-9
DECIDE_S = 30e-9
READ_S = 45e-9
FINAL_S = 87e-9
MARGIN_S = 3e-9
CODES = [0, 32, 63]
LARGE = ["-0.1", "-0.3", "0.1", "0.3"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    right, errors, settles, kicks = 0, [], [], []
    for code in CODES:
        for large in LARGE:
            path = folder / f"recovery_{code}_{large}.txt"
            data = np.loadtxt(path, ndmin=2)
            if data.shape[1] != 8:
                raise SystemExit(f"recovery: {path.name} has {data.shape[1]} columns, expected 8")
            time_s, difference, out, nbias = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

            level = np.interp(READ_S, time_s, out)
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise SystemExit(f"recovery: OUT is between levels in {path.name}")
            good = (level > vdd / 2) == (float(large) < 0)
            right += good

            final = np.interp(FINAL_S, time_s, difference)
            errors.append(recovery.error_before(time_s, difference, DECIDE_S - MARGIN_S, final))
            settles.append(recovery.settle_time(time_s, difference, STEP_S, DECIDE_S, final))
            kicks.append(recovery.peak_deviation(time_s, nbias, STEP_S))
            settled = "not within 20% at the edge" if math.isinf(settles[-1]) else f"within 20% after {settles[-1] * 1e9:.2f} ns"
            print(f"# code {code}, {float(large) * 1e3:+.0f} mV held then 5 mV: {settled}, "
                  f"{errors[-1] * 100:.1f}% off 3 ns before the edge, decided {'right' if good else 'wrong'}")

    finite = [value for value in settles if math.isfinite(value)]
    print(f"correct_pct = {100.0 * right / len(errors):.2f}")
    print(f"error_pct = {100.0 * max(errors):.2f}")
    if finite:
        print(f"settle_ns = {max(finite) * 1e9:.3f}")
    print(f"unsettled = {len(settles) - len(finite)}")
    print(f"nbias_kick_mv = {max(kicks) * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
