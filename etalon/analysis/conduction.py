import argparse
import math
import sys

import numpy as np

from etalon.analysis import number

KEY_ANGLES = (60, 90, 120, 150, 180, 240, 300, 360)


def half_angle(angle):
    """Half the conduction angle in radians; the angle must lie in (0, 360] degrees."""
    value = number(angle, "conduction angle")
    if not 0.0 < value <= 360.0:
        raise ValueError(f"conduction angle {value} degrees is outside (0, 360]")
    return math.radians(value) / 2


def harmonic(n, angle):
    """In/Imax of a truncated cosine: the DC term for n = 0, otherwise the n-th harmonic's peak.

    The device conducts for angle degrees of each input period, and its current is the top of a
    cosine, Imax (cos theta - cos phi) / (1 - cos phi) for |theta| < phi, with phi half the angle
    (reference paper, Section II, Ideal PA response).
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"harmonic {n!r} is not a whole number of 0 or more")
    phi = half_angle(angle)
    dip = math.pi * (1 - math.cos(phi))

    if n == 0:
        return (math.sin(phi) - phi * math.cos(phi)) / dip
    if n == 1:
        return (phi - math.sin(phi) * math.cos(phi)) / dip
    top = math.sin(n * phi) * math.cos(phi) - n * math.cos(n * phi) * math.sin(phi)
    return 2 * top / (n * (n * n - 1) * dip)


def efficiency(n, angle, swing=1.0):
    """Drain efficiency of the n-th harmonic, P_n over VDD I0.

    swing is the peak drain swing at that harmonic over VDD. The paper's ideal stage swings the
    drain by VDD (2 VDD peak to peak); a knee voltage takes it below 1.
    """
    current = harmonic(n, angle)
    if n < 1:
        raise ValueError(f"efficiency of harmonic {n!r}: needs n of 1 or more")
    value = number(swing, "drain swing")
    if not 0.0 < value <= 1.0:
        raise ValueError(f"drain swing {value} of VDD is outside (0, 1]")
    return 0.5 * value * current / harmonic(0, angle)


# TABLE FOR THE NOTES

def table(angles=KEY_ANGLES, swing=1.0):
    rows = []
    for angle in angles:
        i0, i1, i2 = (harmonic(n, angle) for n in (0, 1, 2))
        rows.append({
            "angle": angle, "i0": i0, "i1": i1, "i2": i2, "i2_over_i0": i2 / i0,
            "eta1": efficiency(1, angle, swing), "eta2": efficiency(2, angle, swing),
        })
    return rows


def peak(n, lower=1.0, upper=360.0, step=0.01):
    """Angle and value of the largest In/Imax, searched on a grid of step degrees."""
    angles = np.linspace(lower, upper, int(round((upper - lower) / step)) + 1)
    values = np.array([harmonic(n, angle) for angle in angles])
    best = int(np.argmax(values))
    return float(angles[best]), float(values[best])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.analysis.conduction",
                                     description="Truncated-cosine currents and efficiencies at the key angles.")
    parser.add_argument("--swing", type=float, default=1.0, help="peak drain swing over VDD (default 1)")
    args = parser.parse_args(argv)
    try:
        rows = table(swing=args.swing)
    except ValueError as error:
        print(f"conduction: {error}", file=sys.stderr)
        return 2

    print(f"drain swing {args.swing:g} VDD")
    print("angle   I0/Imax  I1/Imax  I2/Imax  I2/I0   eta1 %  eta2 %")
    for row in rows:
        print(f"{row['angle']:5.0f}   {row['i0']:.4f}   {row['i1']:.4f}   {row['i2']:.4f}   "
              f"{row['i2_over_i0']:.3f}   {100 * row['eta1']:5.1f}   {100 * row['eta2']:5.1f}")
    for n in (1, 2):
        angle, value = peak(n)
        print(f"I{n}/Imax peaks at {angle:.2f} degrees: {value:.4f}, eta{n} there "
              f"{100 * efficiency(n, angle, args.swing):.1f} %")
    eta2 = [efficiency(2, angle, args.swing) for angle in range(1, 361)]
    falling = all(b < a for a, b in zip(eta2, eta2[1:]))
    print(f"eta2 from 1 to 360 degrees: {100 * eta2[0]:.2f} % at 1 degree, "
          f"{'falling at every step' if falling else 'not monotonic'}, {100 * eta2[-1]:.2f} % at 360")
    return 0


if __name__ == "__main__":
    sys.exit(main())
