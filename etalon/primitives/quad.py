import itertools
import tomllib
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.primitives import guard_ring, mos
from etalon.tech import snap

PHASES = (0, 90, 180, 270)
LETTERS = "ABCD"                 # pattern letter of each phase, in the order above
DUMMY = "-"                      # a unit of two dummy fingers
PORTS = [f"D{p}" for p in PHASES] + [f"G{p}" for p in PHASES] + ["SRC", "VSS"]


# PATTERN

def _mirrored(pairs):
    """Left half for pairs mirrored slots per device, ABCD repeated; the right half mirrors it."""
    return [LETTERS[index % 4] for index in range(4 * pairs)]


def _balanced(units):
    """Slots -2u..2u without 0, split into four groups of units slots whose positions sum to zero.

    Of all such splits the one whose groups have the closest second moments is taken, so
    that a quadratic gradient also falls nearly alike on the four devices. Returns the
    groups ordered by their leftmost slot, or None where no split exists.
    """
    slots = [p for p in range(-2 * units, 2 * units + 1) if p != 0]
    best, best_spread = None, None

    def search(groups, left):
        nonlocal best, best_spread
        if len(groups) == 3:
            last = tuple(sorted(left))
            if sum(last) == 0:
                found = groups + [last]
                moments = [sum(p * p for p in group) for group in found]
                spread = max(moments) - min(moments)
                if best is None or spread < best_spread:
                    best, best_spread = found, spread
            return
        first = min(left)
        rest = sorted(left - {first})
        for others in itertools.combinations(rest, units - 1):
            group = (first, *others)
            if sum(group) == 0:
                search(groups + [group], left - set(group))

    search([], set(slots))
    return best


def centroid_pattern(units):
    """Unit pattern of the quad, left to right, one letter per two-finger unit.

    Each unit is two fingers around a shared drain, so every device has units = fingers / 2.
    With an even count the row is ABCD... mirrored about its centre. With an odd count no
    mirror can centre four devices, so the centre slot holds a dummy unit, the inner five
    units of each device come from a balanced split whose positions sum to zero, and the
    rest are mirrored outside them.
    """
    if units < 1:
        raise ValueError("the quad needs at least one unit of two fingers per device")
    if units % 2 == 0:
        left = _mirrored(units // 2)
        return left + left[::-1]
    core = min(units, 5)
    groups = _balanced(core)
    if groups is None:
        raise ValueError(
            f"{2 * units} fingers per device cannot be centred: {units} units of two fingers "
            "leave no split of the row whose four centroids meet")
    slot_of = {p: LETTERS[index] for index, group in enumerate(groups) for p in group}
    inner = [slot_of[p] for p in range(-2 * core, 0)] + [DUMMY] + [slot_of[p] for p in range(1, 2 * core + 1)]
    outer = _mirrored((units - core) // 2)
    return outer + inner + outer[::-1]


def check_pattern(pattern, units):
    counts = {letter: pattern.count(letter) for letter in LETTERS}
    if any(count != units for count in counts.values()):
        raise ValueError(f"pattern {''.join(pattern)} does not hold {units} units of each device")
    centre = (len(pattern) - 1) / 2
    for letter in LETTERS:
        moment = sum(index - centre for index, slot in enumerate(pattern) if slot == letter)
        if abs(moment) > 1e-9:
            raise ValueError(f"pattern {''.join(pattern)} leaves device {letter} off centre")


# LAYOUT AND NETLIST

def load(path="design/quad.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/quad.toml"):
    params = params if params is not None else load(source)
    fingers = int(params["fingers"])
    w, l = float(params["w"]), float(params["l"])
    mos.check_size(w, l)
    if fingers < 2 or fingers % 2:
        raise ValueError(
            f"{fingers} fingers per device cannot be centred: the pattern takes units of two fingers around a shared drain")
    units = fingers // 2
    pattern = centroid_pattern(units)
    check_pattern(pattern, units)
    strap = _strap_height(params)
    # The Metal2 pad over each source strip must hold one via and reach the minimum area
    least = max(snap(tech.V1_A + 2 * tech.V1_C1), tech.snap_up(tech.MN_D / mos.STRIP))
    if strap < least - 1e-9:
        raise ValueError(f"finger width {w} um leaves a source strap of {strap} um, under the {least} um "
                         "that a source pad needs")
    check_currents(params, units)
    return draw(params, pattern, source)


def check_currents(params, units):
    """Each conductor of the quad against the kit's average current limits, at the design current."""
    device = float(params["device_current"])                 # mA through one device
    per_drain = device / units                               # each unit's drain carries two fingers
    across = _vias_across(float(params["drain_track_width"]))
    limits = [
        ("drain track", device, float(params["drain_track_width"]) * tech.J_METAL2_TO_4),
        ("drain strip over the row, Metal1 and Metal2", per_drain,
         mos.STRIP * (tech.J_METAL1 + tech.J_METAL2_TO_4)),
        ("drain strip under the row", per_drain, float(params["drain_strip_width"]) * tech.J_METAL2_TO_4),
        ("Via2 onto a drain track", per_drain, across * tech.I_VIA),
        ("source strap, Metal3 and Metal4", len(PHASES) * device,
         2 * _strap_height(params) * tech.J_METAL2_TO_4),
    ]
    for name, current, limit in limits:
        if current > limit + 1e-9:
            raise ValueError(f"{name} carries {current:.3g} mA, over its limit of {limit:.3g} mA")


VIA_PITCH = snap(tech.VN_A + tech.VN_B)   # Via1 to Via4 share width and space


def _via_count(length):
    """Vias that fit in one column along the given length."""
    return int((length + tech.VN_B + 1e-9) // VIA_PITCH)


def _vias_across(width, enclosure=tech.VN_C):
    """Vias in one column across a line of the given width."""
    return _via_count(width - 2 * enclosure)


def _strap_height(params):
    return snap(float(params["w"]) - 2 * float(params["strap_margin"]))


def draw(params, pattern, source):
    """Draw the quad for a given unit pattern; build() chooses and checks the pattern."""
    w, l = float(params["w"]), float(params["l"])
    gate_track, drain_track_w = float(params["gate_track_width"]), float(params["drain_track_width"])
    drain_strip_w, space = float(params["drain_strip_width"]), float(params["track_space"])
    margin, ring_width = float(params["ring_margin"]), float(params["ring_width"])
    net_of = {letter: phase for letter, phase in zip(LETTERS, PHASES)}

    gates, diffusions = ["VSS"], ["SRC", "SRC"]
    for slot in pattern:
        gate = "VSS" if slot == DUMMY else f"G{net_of[slot]}"
        drain = "SRC" if slot == DUMMY else f"D{net_of[slot]}"
        gates += [gate, gate]
        diffusions += [drain, "SRC"]
    gates.append("VSS")
    diffusions.append("SRC")

    cell = Cell("quad", PORTS, source)
    row = mos.draw_row(cell, "nmos", w, l, gates, diffusions)

    def via_column(spec, xc, y0, y1):
        """Vias centred at xc, spread evenly in [y0, y1]; returns the span they take."""
        count = _via_count(y1 - y0)
        if count < 1:
            raise ValueError(f"no room for a via between {y0} and {y1} um")
        span = snap(count * VIA_PITCH - tech.VN_B)
        first = snap((y0 + y1) / 2 - span / 2)
        x = snap(xc - tech.VN_A / 2)
        for index in range(count):
            y = snap(first + index * VIA_PITCH)
            cell.box(spec, x, y, snap(x + tech.VN_A), snap(y + tech.VN_A))
        return first, snap(first + span)

    # GATE TRACKS, Metal2 above the row, dummies on the top one
    pitch = snap(gate_track + space)
    gate_nets = [f"G{p}" for p in PHASES] + ["VSS"]
    base = snap(row.y1 + space)
    gate_track_y = {net: (snap(base + k * pitch), snap(base + k * pitch + gate_track)) for k, net in enumerate(gate_nets)}
    for pad in row.pads:
        y0, y1 = gate_track_y[pad.net]
        _, high = via_column(tech.VIA1, pad.xc, y0 + tech.VN_C, y1 - tech.VN_C)
        cell.box(tech.METAL1, pad.x0, pad.y0, pad.x1, snap(high + tech.V1_C1))

    # DRAIN TRACKS, Metal3 below the row
    pitch = snap(drain_track_w + space)
    drain_nets = [f"D{p}" for p in PHASES]
    top = snap(row.y0 - tech.GAT_C - space)
    drain_track_y = {net: (snap(top - k * pitch - drain_track_w), snap(top - k * pitch)) for k, net in enumerate(drain_nets)}

    # Each drain is Metal1 and Metal2 stacked over the diffusion, then Metal2 alone, wider, down to its track
    half = snap(drain_strip_w / 2)
    for strip in row.sd:
        if strip.net not in drain_track_y:
            continue
        via_column(tech.VIA1, strip.xc, strip.y0 + tech.V1_C1, strip.y1 - tech.V1_C1)
        cell.box(tech.METAL2, strip.x0, row.y0, strip.x1, strip.y1)
        y0, y1 = drain_track_y[strip.net]
        low, _ = via_column(tech.VIA2, strip.xc, y0 + tech.VN_C, y1 - tech.VN_C)
        cell.box(tech.METAL2, snap(strip.xc - half), snap(low - tech.VN_C1), snap(strip.xc + half), row.y0)

    # SOURCE STRAP, Metal3 and Metal4 over the middle of the fingers
    s0 = snap(row.y0 + float(params["strap_margin"]))
    s1 = snap(s0 + _strap_height(params))
    for strip in row.sd:
        if strip.net == "SRC":
            cell.box(tech.METAL2, strip.x0, s0, strip.x1, s1)
            via_column(tech.VIA1, strip.xc, s0 + tech.V1_C1, s1 - tech.V1_C1)
            via_column(tech.VIA2, strip.xc, s0 + tech.VN_C1, s1 - tech.VN_C1)
    cell.box(tech.METAL3, row.x0, s0, row.x1, s1)
    cell.box(tech.METAL4, row.x0, s0, row.x1, s1)
    array_pitch = snap(tech.VN_A + tech.VN_B1)
    columns = int((row.x1 - row.x0 - 2 * tech.VN_C1 + tech.VN_B1 + 1e-9) // array_pitch)
    rows = int((s1 - s0 - 2 * tech.VN_C1 + tech.VN_B1 + 1e-9) // array_pitch)
    x_first = snap(row.x0 + (row.x1 - row.x0 - (columns * array_pitch - tech.VN_B1)) / 2)
    y_first = snap(s0 + (s1 - s0 - (rows * array_pitch - tech.VN_B1)) / 2)
    for column in range(columns):
        x = snap(x_first + column * array_pitch)
        for index in range(rows):
            y = snap(y_first + index * array_pitch)
            cell.box(tech.VIA3, x, y, snap(x + tech.VN_A), snap(y + tech.VN_A))

    # GUARD RING
    low_y = min(y0 for y0, _ in drain_track_y.values())
    high_y = max(y1 for _, y1 in gate_track_y.values())
    inner = (snap(row.x0 - margin), snap(low_y - margin), snap(row.x1 + margin), snap(high_y + margin))
    outer = guard_ring.draw(cell, inner, ring_width)

    # TRACKS; the dummy track lands on the ring's side bands
    for net, (y0, y1) in gate_track_y.items():
        if net == "VSS":
            cell.box(tech.METAL2, outer[0], y0, outer[2], y1)
            for xc in (snap(outer[0] + ring_width / 2), snap(outer[2] - ring_width / 2)):
                via_column(tech.VIA1, xc, y0 + tech.VN_C, y1 - tech.VN_C)
        else:
            cell.box(tech.METAL2, row.x0, y0, row.x1, y1)
            cell.label(net, tech.METAL2, row.x0, y0, snap(row.x0 + gate_track), y1)
    for net, (y0, y1) in drain_track_y.items():
        cell.box(tech.METAL3, row.x0, y0, row.x1, y1)
        cell.label(net, tech.METAL3, row.x0, y0, snap(row.x0 + drain_track_w), y1)
    cell.label("SRC", tech.METAL3, row.x0, s0, snap(row.x0 + drain_track_w), s1)
    cell.label("VSS", tech.METAL1, outer[0], outer[1], snap(outer[0] + ring_width), snap(outer[1] + ring_width))

    # NETLIST
    total = int(params["fingers"])
    for letter, phase in zip(LETTERS, PHASES):
        cell.subckt.mos(str(phase), f"D{phase}", f"G{phase}", "SRC", "VSS", tech.NMOS_LV,
                        snap(total * w), l, ng=total)
    dummies = gates.count("VSS")
    cell.subckt.mos("DUMMY", "SRC", "VSS", "SRC", "VSS", tech.NMOS_LV, snap(dummies * w), l, ng=dummies)
    cell.pattern = "".join(pattern)
    return cell
