import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "coexist.sp"
TWINS = ROOT / "build" / "twins"

# Each twin is the coexist deck with these lines changed; every line must be found exactly once.
EDITS = {
    "quiet": [
        ("* Tile behind the package while the sequencer reads the tuning words: read errors, spurs, output power and supply bounce",
         "* Quiet twin of the coexist deck: the sequencer's clock is held low, so nothing but the stage moves the supply"),
        ("ACLOCK control clk clock",
         "ACLOCK [control] [clk] held\n.model held adc_bridge(in_low=0.5 in_high=0.5)"),
    ],
    "board": [
        ("* Tile behind the package while the sequencer reads the tuning words: read errors, spurs, output power and supply bounce",
         "* Board-ground twin of the coexist deck: the drive returns to the bench's ground through the VSS pin"),
        ("ES0 e0 vss_t s0 0 1", "ES0 e0 0 s0 0 1"),
        ("ES90 e90 vss_t s90 0 1", "ES90 e90 0 s90 0 1"),
        ("ES180 e180 vss_t s180 0 1", "ES180 e180 0 s180 0 1"),
        ("ES270 e270 vss_t s270 0 1", "ES270 e270 0 s270 0 1"),
    ],
    "step5": [
        ("* Tile behind the package while the sequencer reads the tuning words: read errors, spurs, output power and supply bounce",
         "* Coexist deck at a 5 ps maximum step, against the 10 ps of the bench"),
        ("tran 9.765625p 210n 50n 10p", "tran 9.765625p 210n 50n 5p"),
    ],
}


def twin(text, edits):
    lines = text.splitlines()
    for old, new in edits:
        found = [index for index, line in enumerate(lines) if line == old]
        if len(found) != 1:
            raise ValueError(f"{DECK.name}: {len(found)} lines read {old!r}, expected one")
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/probes/coexist_twins.py",
                                     description="Write the twins of the coexist deck into build/twins.")
    parser.add_argument("--out", type=Path, default=TWINS)
    args = parser.parse_args(argv)
    text = DECK.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    for name, edits in EDITS.items():
        try:
            deck = twin(text, edits)
        except ValueError as error:
            print(f"coexist_twins: {error}", file=sys.stderr)
            return 1
        path = args.out / f"coexist_{name}.sp"
        path.write_text(deck)
        print(f"coexist_twins: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
