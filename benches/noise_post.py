"""Input-referred noise figure from the noise deck's output spectrum and gain."""

import os
import re
import sys
from pathlib import Path

from sikomp import noise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    gains = re.findall(r"^gain_1k = (\S+)\s*$", log, re.M)
    if len(gains) != 1:
        raise SystemExit("noise: the deck printed no single gain_1k")
    frequency, density = noise.read_spectrum(folder / "output_noise.txt")
    print(f"noise_uv = {noise.input_referred(frequency, density, float(gains[0])) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
