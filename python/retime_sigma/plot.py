"""Plot of a whole-circuit run: output codes and integrator outputs."""

import pathlib
import sys

import numpy as np

from . import modulator


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m retime_sigma.plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = pathlib.Path(args[0]), pathlib.Path(args[1])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = modulator.read_waves(folder / "waves.txt")
    codes = np.loadtxt(folder / "codes.txt", ndmin=1)
    time = waves["time"] * 1e9

    # Draw the codes after CAL_DONE and both integrators
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=False)
    top.step(np.arange(codes.size), codes, where="post")
    top.set_ylabel("code")
    top.set_xlabel("period after CAL_DONE")
    top.set_ylim(-0.5, 16.5)
    top.grid(alpha=0.3)
    bottom.plot(time, waves["v(xmod.x1p)"] - waves["v(xmod.x1n)"], label="x1")
    bottom.plot(time, waves["v(xmod.x2p)"] - waves["v(xmod.x2n)"], label="x2")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("differential (V)")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
