"""Plot one access of a macro bench."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from icemargin import waveform  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one access from a macro bench's waves.txt.")
    parser.add_argument("waves", help="waves.txt written by a macro bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--row", type=int, default=0, help="wordline to show")
    parser.add_argument("--bit", type=int, default=0, help="data bit to show")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    print(f"reading {args.waves}")
    table = waveform.read_table(args.waves)
    time = waveform.signal(table, "time") * 1e9
    window = (time >= args.start_ns) & (time <= args.stop_ns)
    if window.sum() < 10:
        print("the window holds fewer than 10 samples", file=sys.stderr)
        return 1

    # stack control, bitline and output traces
    groups = [
        ("clock and control", ["clk", "pch_n", f"wl{args.row}", "rwl", "wlen", "sae"]),
        ("data lines", [f"dl{args.bit}", f"dlb{args.bit}"]),
        ("output", [f"q{args.bit}"]),
    ]
    figure, axes = plt.subplots(len(groups), 1, figsize=(6.4, 5.6), sharex=True)
    for axis, (label, names) in zip(axes, groups):
        for name in names:
            axis.plot(time[window], waveform.signal(table, name)[window], label=name.upper(), linewidth=1)
        axis.set_ylabel("V")
        axis.set_title(label, fontsize=9, loc="left")
        axis.legend(fontsize=7, ncol=3, loc="center right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
