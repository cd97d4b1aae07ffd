import argparse
import math
import sys

from etalon.analysis import conduction, network, number

LOAD = 100.0             # ohm, differential
INDUCTANCE = 3.2e-9      # H per side (DR-13)
Q = 12.0
FREQUENCY = 2.4e9        # Hz, the output


def side_resistance(load=LOAD, inductance=INDUCTANCE, q=Q, frequency=FREQUENCY):
    """Resistance that each side of the tank sees at resonance: half the load in parallel with
    the inductor's loss, Q w L."""
    tank = number(q, "Q") * 2 * math.pi * number(frequency, "frequency") * number(inductance, "inductance")
    half = number(load, "load") / 2
    if tank <= 0 or half <= 0:
        raise ValueError("load, Q and inductance must be positive")
    return half * tank / (half + tank)


def side_swing(pout_dbm, load=LOAD):
    """Peak second-harmonic swing on each side for pout_dbm into the differential load."""
    power = 1e-3 * 10 ** (number(pout_dbm, "output power") / 10)
    return math.sqrt(2 * power * number(load, "load")) / 2


def pair_current(pout_dbm, **tank):
    """Peak 2.4 GHz current that each drain pair must give at resonance."""
    return side_swing(pout_dbm, tank.get("load", LOAD)) / side_resistance(**tank)


def ratio(angle):
    """I2/I0 of one device, the same for its pair."""
    return conduction.harmonic(2, angle) / conduction.harmonic(0, angle)


def angle_for_ratio(value, low=1.0, high=359.0):
    """Conduction angle whose I2/I0 is value; I2/I0 falls steadily from 2 towards 0 over the range."""
    target = number(value, "I2/I0")
    if not ratio(high) <= target <= ratio(low):
        raise ValueError(f"I2/I0 of {target:.4g} is outside {ratio(high):.4g} to {ratio(low):.4g}")
    for _ in range(60):
        middle = (low + high) / 2
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def quad_current(pout_dbm, angle, **tank):
    """Average current of the four devices for pout_dbm at one conduction angle."""
    return 2 * pair_current(pout_dbm, **tank) / ratio(angle)


def implied_angle(pout_dbm, tail, **tank):
    """Conduction angle that a simulated power and tail current imply, with the tank on tune."""
    return angle_for_ratio(pair_current(pout_dbm, **tank) / (number(tail, "tail current") / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.analysis.budget",
                                     description="The stage's power budget from the truncated-cosine series.")
    parser.add_argument("--pout", type=float, default=-3.0, help="output power in dBm (default -3)")
    parser.add_argument("--angles", type=float, nargs="+", default=[120.0, 150.0], help="conduction angles")
    parser.add_argument("--simulated", type=float, nargs=2, metavar=("DBM", "MA"), action="append", default=[],
                        help="a simulated output power and tail current, for the angle they imply")
    args = parser.parse_args(argv)
    try:
        print(f"side resistance {side_resistance():.2f} ohm (50 ohm in parallel with Q w L)")
        print(f"side swing {1e3 * side_swing(args.pout):.1f} mV peak, pair current {1e3 * pair_current(args.pout):.3f} mA peak")
        for angle in args.angles:
            print(f"{angle:.0f} degrees: I2/I0 {ratio(angle):.3f}, quad {1e3 * quad_current(args.pout, angle):.2f} mA")
        loss = network.loss_db()
        print(f"behind the paper's network ({loss:.3f} dB), at {args.angles[-1]:.0f} degrees: quad "
              f"{1e3 * quad_current(args.pout + loss, args.angles[-1]):.2f} mA")
        for dbm, milliamps in args.simulated:
            angle = implied_angle(dbm, milliamps * 1e-3)
            print(f"simulated {dbm:+.2f} dBm at {milliamps:.2f} mA: I2/I0 {ratio(angle):.3f}, about {angle:.0f} degrees")
    except ValueError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
