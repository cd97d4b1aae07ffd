import argparse
import math
import sys

from etalon.analysis import number

PAPER_EFFICIENCY = 0.75     # reference paper, Section III, Non-idealities of the PA implementation


def loss_db(efficiency=PAPER_EFFICIENCY):
    """Power lost from drain to output, in dB, for a network that passes efficiency of it."""
    value = number(efficiency, "network efficiency")
    if not 0.0 < value <= 1.0:
        raise ValueError(f"network efficiency {value} is outside (0, 1]")
    return 10 * math.log10(1 / value)


def efficiency(loss):
    """The network efficiency that loses loss dB."""
    value = number(loss, "network loss")
    if not 0.0 <= value < math.inf:
        raise ValueError(f"network loss {value} dB is not a finite loss of 0 dB or more")
    return 10 ** (-value / 10)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.analysis.network",
                                     description="Network efficiency as a loss in dB.")
    parser.add_argument("--efficiency", type=float, default=PAPER_EFFICIENCY,
                        help=f"fraction of the drain power that reaches the load (default {PAPER_EFFICIENCY})")
    args = parser.parse_args(argv)
    try:
        loss = loss_db(args.efficiency)
    except ValueError as error:
        print(f"network: {error}", file=sys.stderr)
        return 2
    print(f"network efficiency {100 * args.efficiency:.1f} %: loss {loss:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
