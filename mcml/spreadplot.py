# ----------------------------------------------------------------------------------------------
# spreadplot.py  energy per input transition of both XORs
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import spread  # noqa: E402
from .ngspice import CheckError  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
PANELS = (("mcml_xor2_1", "MCML mcml_xor2_1", "tab:blue"),
          ("sg13g2_xor2_1", "CMOS sg13g2_xor2_1 (the kit's)", "tab:red"))


def plot(energies, corner, out):
    # the twelve transitions first, then the four unchanged cycles in a lighter shade
    figure, axes = plt.subplots(1, 2, figsize=(12, 4.5), constrained_layout=True)
    for axis, (name, title, colour) in zip(axes, PANELS):
        cell = energies[name]
        pairs = [pair for pair in cell if pair[0] != pair[1]]
        pairs += [pair for pair in cell if pair[0] == pair[1]]
        values = [cell[pair] * 1e15 for pair in pairs]
        shades = [colour if before != after else "lightgrey" for before, after in pairs]
        positions = range(len(pairs))
        axis.bar(positions, values, color=shades, edgecolor="black", linewidth=0.5)
        axis.set_xticks(list(positions), [f"{before}\u2192{after}" for before, after in pairs],
                        rotation=90)
        axis.axhline(0.0, color="black", linewidth=0.5)
        axis.axhline(sum(values) / len(values), color="black", linestyle="--", linewidth=0.8,
                     label="mean")
        axis.legend(loc="upper left")

        # an MCML cell's bars differ by a few tenths of a per cent, so its axis is zoomed
        zoomed = name.startswith("mcml_")
        if zoomed:
            low, high = min(values), max(values)
            margin = 0.5 * (high - low)
            axis.set_ylim(low - margin, high + margin)
        ned = spread.ned(cell.values())
        nsd = spread.nsd(cell.values())
        axis.set_title(f"{title}\nNED {ned:.2f} %, NSD {nsd:.2f} %")
        axis.set_xlabel("input transition (A B before \u2192 after), grey: inputs unchanged")
        axis.set_ylabel("energy from own VDD per cycle (fJ)"
                        + (", not from 0" if zoomed else ""))
        axis.grid(axis="y", linewidth=0.3)
    figure.suptitle(f"Supply energy per input transition, {corner}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.spreadplot")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ROOT / "build/spread"))
    args = parser.parse_args(argv)
    try:
        energies = spread.simulate(Path(args.work) / args.corner, args.corner)
        plot(energies, args.corner, args.out)
    except CheckError as error:
        print(f"spreadplot: {error}", file=sys.stderr)
        return 1
    print(f"spreadplot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
