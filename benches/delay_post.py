"""Decision delay figure: the slower of the rising and falling decisions."""

import os
import sys
from pathlib import Path

from sikomp import measure, spice


def main():
    values = spice.values((Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text())
    try:
        delays = [values["delay_rise_ns"], values["delay_fall_ns"]]
    except KeyError as missing:
        raise SystemExit(f"delay: the deck printed no {missing}")
    print(f"delay_ns = {measure.worst(delays):.4f}")


if __name__ == "__main__":
    sys.exit(main())
