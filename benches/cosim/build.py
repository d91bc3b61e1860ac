#!/usr/bin/env python3
"""Verilator build of the calibration logic for d_cosim (build/cosim/sikomp_cal_cosim.so)."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/cosim"
SOURCES = [ROOT / "rtl/sikomp_cal_cosim.sv", ROOT / "rtl/sikomp_cal.sv"]


def main():
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        print("ngspice and verilator are needed", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    library = OUT / "sikomp_cal_cosim.so"
    library.unlink(missing_ok=True)
    shutil.rmtree(OUT / "sikomp_cal_cosim_obj_dir", ignore_errors=True)

    # vlnggen names the library after the first source ending in .v, so the wrapper goes in under that name.
    wrapper = OUT / "sikomp_cal_cosim.v"
    wrapper.unlink(missing_ok=True)
    wrapper.symlink_to(SOURCES[0])

    # vlnggen exits with 0 even when Verilator fails, so only the library tells.
    log = OUT / "vlnggen.log"
    with open(log, "w") as out:
        subprocess.run(["ngspice", "vlnggen", "--", "-Wall", "--top-module", "sikomp_cal_cosim", wrapper.name,
                        str(SOURCES[1])], cwd=OUT, stdout=out, stderr=subprocess.STDOUT)
    if not library.exists():
        print(f"vlnggen built no {library.name} (see {log})", file=sys.stderr)
        return 1
    print(f"built {library}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
