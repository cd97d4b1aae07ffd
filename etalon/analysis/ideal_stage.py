import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from scipy.integrate import quad

from etalon.analysis import conduction, deck

DECK = Path(__file__).resolve().parents[2] / "benches" / "ideal_stage.sp"
ANGLES = (60, 120, 180, 240, 300)
IMAX = 10e-3
VDD = 1.2
CURRENT_LIMIT = 0.005        # of Imax
EFFICIENCY_LIMIT = 0.005     # 0.5 points
VECTORS = ["harmonic", "current", "load", "efficiency"]


def integrated(n, angle):
    """In/Imax by numerical integration of the truncated cosine, apart from the closed forms."""
    phi = conduction.half_angle(angle)
    shape = lambda t: (math.cos(t) - math.cos(phi)) / (1 - math.cos(phi)) * math.cos(n * t)  # noqa: E731
    value, _ = quad(shape, -phi, phi, epsabs=1e-13, epsrel=1e-12, limit=200)
    return value / (2 * math.pi) if n == 0 else value / math.pi


def run(folder, angles=ANGLES, ngspice="ngspice"):
    """The ideal deck at each angle, its load set from the integrated I2 for a 2f swing of VDD."""
    runs = {}
    for angle in angles:
        rload = VDD / (IMAX * integrated(2, angle))
        raw = deck.run(DECK, folder, f"angle{angle}",
                       {"angle": angle, "rload": rload, "imax": IMAX, "vdd": VDD}, ngspice=ngspice)
        runs[angle] = deck.read(raw, VECTORS)
    return runs


@dataclass
class Difference:
    angle: float
    term: str            # I0, I1, I2 or eta2
    deck: float          # over Imax, or a fraction for eta2
    model: float
    limit: float

    @property
    def error(self):
        return self.deck - self.model

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def compare(model, runs):
    """Deck against a conduction model: I0, I1 and I2 over Imax, and eta2, at every angle."""
    rows = []
    for angle, vectors in runs.items():
        for n in (0, 1, 2):
            rows.append(Difference(angle, f"I{n}", vectors["current"][n] / IMAX, model.harmonic(n, angle),
                                   CURRENT_LIMIT))
        rows.append(Difference(angle, "eta2", vectors["efficiency"][2], model.efficiency(2, angle),
                               EFFICIENCY_LIMIT))
    return rows


def worst(rows, term):
    """The row of that term with the largest error, by magnitude."""
    own = [row for row in rows if row.term == term]
    if not own:
        raise ValueError(f"no {term} in the comparison")
    return max(own, key=lambda row: abs(row.error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.analysis.ideal_stage",
                                     description="benches/ideal_stage.sp against the closed forms and integration.")
    parser.add_argument("--folder", help="run folder (default: a new temporary one)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or tempfile.mkdtemp(prefix="ideal_stage_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows = compare(conduction, run(folder))
    except (deck.DeckError, ValueError) as error:
        print(f"ideal_stage: ERROR {error}")
        return 2

    numeric = {(angle, f"I{n}"): integrated(n, angle) for angle in ANGLES for n in (0, 1, 2)}
    print(f"runs in {folder}")
    print("angle  term   deck        closed form  integrated   deck - closed")
    for row in rows:
        key = (row.angle, row.term)
        text = f"{numeric[key]:.8f}" if key in numeric else "-         "
        print(f"{row.angle:5.0f}  {row.term:5s}  {row.deck:.8f}  {row.model:.8f}   {text}   "
              f"{row.error:+.2e}{'' if row.passed else '  FAIL'}")

    for term in ("I0", "I1", "I2"):
        row = worst(rows, term)
        print(f"largest {term} difference, deck - closed form: {row.error:+.2e} Imax at {row.angle:g} degrees")
    row = worst(rows, "eta2")
    print(f"largest eta2 difference, deck - closed form: {100 * row.error:+.2e} points at {row.angle:g} degrees")
    spread = max(abs(value - conduction.harmonic(int(term[1]), angle)) for (angle, term), value in numeric.items())
    print(f"largest I0, I1, I2 difference, integration - closed form: {spread:.2e} Imax")
    passed = all(row.passed for row in rows)
    print(f"ideal_stage: {'PASS' if passed else 'FAIL'} within {CURRENT_LIMIT:.3f} Imax and "
          f"{100 * EFFICIENCY_LIMIT:.1f} points")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
