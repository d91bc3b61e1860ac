"""Supply current at 50 MHz, logic included as the kit's standard cells in transistors.

The average is taken over the first 20 cycles of the search from reset, where the logic toggles
most. A whole calibration and decision sequence in transistors runs past 13 minutes of CPU. The
time step may grow to 500 ps here, because no decision near its trip point is judged.
The cell netlist is the synthesised one, before clock-tree synthesis, so the clock tree's buffers of
the routed logic are not in the figure."""

import sys

from sikomp import bench, sequence

FIRST_EDGE = 2
LAST_EDGE = 22


def main():
    setup = bench.setup_from_environment()
    stop = sequence.edge(LAST_EDGE)
    figures, waves = bench.whole_circuit(setup, "supply current with the logic in transistors", [(0.0, 0.0)],
                                         stop, "supply", average_from_s=sequence.edge(FIRST_EDGE), cells=True,
                                         max_step="500p")
    # bit 4 goes out as a trial at edge 12, and done must stay low: the search is running
    if waves["done"].max() > setup.vdd / 2 or waves["trim4"].max() < setup.vdd / 2:
        raise SystemExit("supply: the logic is not searching as it should")
    print(f"idd_ua = {figures['idd_ua']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
