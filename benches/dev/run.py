"""Runs one design deck of benches/dev at a corner, with the leaf cells, and prints its figures."""

import argparse
import sys
from pathlib import Path

from sikomp import bench, spice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("params", nargs="*", help="name=value, set after the deck's own")
    args = parser.parse_intermixed_args()
    params = dict(item.split("=", 1) for item in args.params)
    deck = Path(args.deck)
    setup = bench.standalone(args.corner, seed=args.seed, folder=bench.ROOT / "build/run/dev" / deck.stem / args.corner)
    log = bench.run(setup, bench.plain_deck(setup, deck, **params), deck.stem)
    for name, value in spice.values(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
