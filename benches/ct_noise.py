"""Input-referred noise estimate in the continuous mode: the preamp's output noise over its gain at 1 kHz,
with the CT amp running and the precharged latch as its load, trim at the reset code."""

import sys

from sikomp import bench, noise


def main():
    setup = bench.setup_from_environment()
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=32, mode=1)
    control = [".control", "ac lin 1 1k 1k", "let gain_1k = mag(v(xdut.outp) - v(xdut.outn))",
               'echo "gain_1k = $&gain_1k"', "noise v(xdut.outp, xdut.outn) vvid dec 20 1k 10g", "setplot noise1",
               "wrdata output_noise.txt onoise_spectrum", ".endc"]
    log = bench.run(setup, bench.deck(setup, "continuous-mode noise", body + "\n".join(control) + "\n"), "ct_noise")
    values = bench.spice.values(log)
    if "gain_1k" not in values:
        raise SystemExit("ct_noise: the deck printed no gain_1k")
    frequency, density = noise.read_spectrum(setup.folder / "output_noise.txt")
    print(f"gain_1k = {values['gain_1k']:.4f}")
    print(f"noise_uv = {noise.input_referred(frequency, density, values['gain_1k']) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
