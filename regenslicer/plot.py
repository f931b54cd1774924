"""Plot of rf, env, avg and dout from a pattern bench run."""

import argparse
import sys
from pathlib import Path

from .records import RecordError, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.plot", description=__doc__)
    parser.add_argument("runs", help="folder of the pattern bench's runs, or one run's folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    found = sorted(Path(args.runs).rglob("waves.dat"))
    if not found:
        print(f"error: no waves.dat under {args.runs}", file=sys.stderr)
        return 1
    try:
        data = read(found[0], ["rf", "env", "avg", "dout"])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [value * 1e6 for value in data["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, data["rf"], color="0.75", linewidth=0.3, label="rf")
    top.plot(time, data["env"], color="tab:blue", linewidth=0.8, label="env")
    top.plot(time, data["avg"], color="tab:red", linewidth=0.8, label="avg")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8, ncol=3)
    bottom.plot(time, data["dout"], color="black", linewidth=0.8)
    bottom.set_ylabel("dout (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"pattern bench, {found[0].parent.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    print(f"wrote {args.png} from {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
