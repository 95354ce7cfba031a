# ============================================================================
# routes.py  --  least routes between the pins of the external parts
# ============================================================================

import argparse
import math
import os
import re
import sys

import numpy

from drawing import ROOT
from estimates import MU0, THICK, grover, sheet

sys.path.insert(0, ROOT)

from clevra.pins import boundary, read_pins, top_cell  # noqa: E402
from clevra.waveform import MeasurementError  # noqa: E402

# ----------------------------------------------------------------------------
# Parts and their pins
# ----------------------------------------------------------------------------
# A coil or line outside the core joins two pins, so it has at least the
# inductance of the least route between them outside the core. Each route is
# taken as TopMetal2 of the part's own width: a coil's winding width from
# tables/coils.md, and for a line the narrowest winding there, which gives the
# larger route.

F0         = 27e9
COILS_MD   = os.path.join(ROOT, "tables", "coils.md")
LINE_WIDTH = 5.0     # um

PA_PARTS = {
    # part      pins
    "Xlc1":   ("C1",   "VD1"),
    "Xlc2":   ("C2",   "VD2"),
    "Xlc3":   ("C3",   "VO"),
    "Xls1":   ("C1",   "M1"),
    "Xls2":   ("C2",   "M2"),
    "Xtlin":  ("RFIN", "INL"),
    "Xtlout": ("C3",   "OUTL"),
}

# A line is its own conductor between its pins, so the route only bounds its
# series inductance. A coil's winding lies beside its pins, and the decks add
# its route in series.
LINES = ("Xtlin", "Xtlout")

EDGES = ("top", "right", "bottom", "left")   # clockwise


def part_inductance(text, part, deck):
    """Inductance (H) of a clevra_coil, or the series inductance z0 theta /
    omega at 27 GHz of a clevra_line, as the deck gives it."""
    line = re.search(rf"^{part}\s[^$\n]*", text, re.MULTILINE)
    if line is None:
        raise MeasurementError(f"{deck} has no {part}")
    coil = re.search(r"\bclevra_coil(?:_coupled)?\b.*\bl=([0-9.]+)p\b", line.group(0))
    if coil:
        return float(coil.group(1)) * 1e-12
    z0 = re.search(r"\bclevra_line\b.*\bz0=([0-9.]+)", line.group(0))
    theta = re.search(r"\bclevra_line\b.*\bdeg=([0-9.]+)", line.group(0))
    if z0 and theta:
        return float(z0.group(1)) * float(theta.group(1)) / 360.0 / F0
    raise MeasurementError(f"{deck} gives {part} as neither a clevra_coil with l in pH nor a clevra_line")


def coil_column(section, column, path=COILS_MD):
    """One numeric column of each coil instance in one table of
    tables/coils.md: 0 for clevra_pa's, 1 for clevra_pc's."""
    with open(path) as table:
        parts = table.read().split("## clevra_pc")
    if len(parts) != 2:
        raise MeasurementError(f"{path} has no clevra_pc section")
    found = {}
    for row in parts[section].splitlines():
        cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
        if len(cells) > column and re.fullmatch(r"X\w+", cells[1]):
            try:
                found[cells[1]] = float(cells[column])
            except ValueError:
                raise MeasurementError(f"{path} gives {cells[1]} as {cells[column]!r}") from None
    if not found:
        raise MeasurementError(f"{path} lists no coil in its table {section}")
    return found


def coil_widths(section=0, path=COILS_MD):
    """Winding width (um) of each coil instance."""
    return coil_column(section, 4, path)


def coil_sizes(section=0, path=COILS_MD):
    """Outer size (um) of each coil's winding."""
    return coil_column(section, 5, path)


def coil_turns(section=0, path=COILS_MD):
    """Turns of each coil's winding."""
    return coil_column(section, 3, path)


# ----------------------------------------------------------------------------
# Least route
# ----------------------------------------------------------------------------

def edge_spans(shape, outline):
    """Each edge of the outline that a pin shape touches, with the shape's
    span along it, measured clockwise from the edge's start."""
    x0, y0, x1, y1 = outline
    a, b, c, d = shape
    found = []
    touch = 1e-6
    if abs(d - y1) < touch:
        found.append(("top", a - x0, c - x0))
    if abs(c - x1) < touch:
        found.append(("right", y1 - d, y1 - b))
    if abs(b - y0) < touch:
        found.append(("bottom", x1 - c, x1 - a))
    if abs(a - x0) < touch:
        found.append(("left", b - y0, d - y0))
    return found


def edge_length(edge, outline):
    x0, y0, x1, y1 = outline
    return x1 - x0 if edge in ("top", "bottom") else y1 - y0


def stretches(first, second, outline):
    """The stretches (edge, low, high) of the outline that each way along the
    edges from one span to another covers: the gap along a shared edge, or
    each way round the corners."""
    (edge_a, low_a, high_a), (edge_b, low_b, high_b) = first, second
    if edge_a == edge_b:
        low, high = (high_a, low_b) if high_a <= low_b else (high_b, low_a)
        return [[(edge_a, low, max(low, high))]]
    i, j = EDGES.index(edge_a), EDGES.index(edge_b)
    ways = []
    between = [EDGES[(i + k) % 4] for k in range(1, (j - i) % 4)]
    ways.append([(edge_a, high_a, edge_length(edge_a, outline))]
                + [(e, 0.0, edge_length(e, outline)) for e in between] + [(edge_b, 0.0, low_b)])
    between = [EDGES[(i - k) % 4] for k in range(1, (i - j) % 4)]
    ways.append([(edge_a, 0.0, low_a)] + [(e, 0.0, edge_length(e, outline)) for e in between]
                + [(edge_b, high_b, edge_length(edge_b, outline))])
    return ways


def segments(first, second, outline):
    """The segments (um) of each way along the edges from one span to another."""
    return [[high - low for _, low, high in way] for way in stretches(first, second, outline)]


def route_of(parts, width):
    """Length (um), L (H) and R (ohm) of TopMetal2 segments of one width.
    Segments at right angles share no mutual inductance, so their L adds."""
    parts = [max(0.0, part) for part in parts]
    inductance = sum(grover(part, width, THICK["tm2"]) for part in parts if part > 0.0)
    return sum(parts), inductance, sum(sheet("tm2", part, width) for part in parts)


def least_route(shapes_a, shapes_b, outline, width, covered=False):
    """The route of least inductance between any shape of one pin and any of
    the other, along the outline's edges. With covered, also the stretches of
    the outline that it covers and the two pin spans that it joins."""
    best = None
    for shape_a in shapes_a:
        for shape_b in shapes_b:
            for span_a in edge_spans(shape_a, outline):
                for span_b in edge_spans(shape_b, outline):
                    for way in stretches(span_a, span_b, outline):
                        found = route_of([high - low for _, low, high in way], width)
                        if best is None or found[1] < best[0][1]:
                            best = found, way, (span_a, span_b)
    if best is None:
        return None
    return best if covered else best[0]


def routes(pins, outline, parts, inductances, widths):
    """(part, pins, L H, width um, length um, route L H, route R ohm, problem)
    of each part. A pin that is missing or off the outline's edge is a problem."""
    found = []
    for part, (one, other) in parts.items():
        width = widths.get(part, LINE_WIDTH)
        missing = [pin for pin in (one, other) if pin not in pins]
        if missing:
            found.append((part, (one, other), inductances[part], width, None, None, None,
                          "no pin " + " ".join(missing)))
            continue
        shapes = [[shape[1:] for shape in pins[pin]] for pin in (one, other)]
        best = least_route(*shapes, outline, width)
        if best is None:
            found.append((part, (one, other), inductances[part], width, None, None, None,
                          f"no pin shape of {one} or {other} on the outline's edge"))
            continue
        length, inductance, resistance = best
        problem = "below its route" if inductances[part] < inductance else ""
        found.append((part, (one, other), inductances[part], width, length, inductance, resistance, problem))
    return found


# ----------------------------------------------------------------------------
# Pins that the tile joins to its own nets
# ----------------------------------------------------------------------------
# The tile must reach every pin that joins no element, so each keeps the
# kit's TopMetal2 minimum space from every element: from its pins, from the
# stretch of the outline that its least route covers and, for a coil, from
# wherever its winding can sit. Two coils share C1 and C2 and lie side by
# side, so a winding can sit on either side of its pin pair, and along the
# edge it may cover from the far end of the pair less its outer size to the
# near end plus its outer size. A line has no winding beyond its route, but
# its length lies somewhere out from its pins, so nothing passes over it.
#
# Each E pin's link runs out from its edge through the channel that the
# elements either side of it leave, less the minimum space from each. A coil
# reaches its outer size out from the edge. A channel at least as wide as it
# is deep holds a ground of the tile's own 10 um out, and the link is a strap
# at the pin's width. A narrower channel holds only the link itself, which
# then runs at the channel's width until it clears the lower of the two
# sides by the minimum space, where the tile's ground can lie over that side.

TILE_PINS   = ("E1", "E2", "E3", "GND", "VCC")
LINKED      = ("E1", "E2", "E3")
LINK_STRAP  = 10.0   # um, strap to a ground in the channel
MIN_SPACE   = 2.0    # um, the kit's TopMetal2 minimum space (rule TM2.b)
MIN_WIDTH   = 2.0    # um, the kit's TopMetal2 minimum width (rule TM2.a)
TOUCH       = 1e-6


def covers(pins, outline, parts, widths, sizes):
    """(part, what, edge, low, high, reach) of each stretch of the outline
    that a part's pins, its route or its winding cover, with how far out from
    the edge the part reaches (um, infinite for a line). A part with a
    missing pin covers nothing here, because its own row fails."""
    found = []
    for part, (one, other) in parts.items():
        if one not in pins or other not in pins:
            continue
        shapes = [[shape[1:] for shape in pins[pin]] for pin in (one, other)]
        best = least_route(*shapes, outline, widths.get(part, LINE_WIDTH), covered=True)
        if best is None:
            continue
        if part in LINES:
            reach = math.inf
        elif part in sizes:
            reach = sizes[part]
        else:
            raise MeasurementError(f"no outer size of {part} in tables/coils.md")
        _, way, ends = best
        for pin, pin_shapes in zip((one, other), shapes):
            found += [(part, f"pin {pin}", edge, low, high, reach)
                      for shape in pin_shapes for edge, low, high in edge_spans(shape, outline)]
        found += [(part, "route", edge, low, high, reach) for edge, low, high in way if high - low > TOUCH]
        if part in LINES:
            continue
        if ends[0][0] == ends[1][0]:
            ends = [(ends[0][0], min(ends[0][1], ends[1][1]), max(ends[0][2], ends[1][2]))]
        for edge, low, high in ends:
            span = sorted((high - sizes[part], low + sizes[part]))
            found.append((part, "winding", edge, max(0.0, span[0]), min(edge_length(edge, outline), span[1]), reach))
    return found


def side(edge, start, toward, covered, outline):
    """The covers that bound a channel on one side, from start along the edge
    (toward -1 for lower, +1 for higher): the nearest cover and every one
    too close to those found for metal to pass between. Returns the
    channel's end on that side, the side's reach out from the edge and the
    parts that reach furthest; an open side ends at the edge's end with no
    reach."""
    ahead = [one for one in covered if one[2] == edge and
             (one[4] <= start + TOUCH if toward < 0 else one[3] >= start - TOUCH)]
    if not ahead:
        return (0.0 if toward < 0 else edge_length(edge, outline)), 0.0, []
    nearest = max(ahead, key=lambda one: one[4]) if toward < 0 else min(ahead, key=lambda one: one[3])
    wall = [nearest]
    gap = 2 * MIN_SPACE + MIN_WIDTH
    low, high = nearest[3], nearest[4]
    grown = True
    while grown:
        grown = False
        for one in ahead:
            if one not in wall and one[3] < high + gap and one[4] > low - gap:
                wall.append(one)
                low, high = min(low, one[3]), max(high, one[4])
                grown = True
    end = nearest[4] + MIN_SPACE if toward < 0 else nearest[3] - MIN_SPACE
    reach = max(one[5] for one in wall)
    return end, reach, sorted({one[0] for one in wall if one[5] == reach})


def channel_link(edge, low, high, covered, outline):
    """The link of one E pin shape: (length um, width um, L H, R ohm, segments,
    channel), each segment (length um, width um) and the channel (low um,
    high um, depth um, where the ground lies). None for a narrow channel
    between two lines, which no link leaves."""
    left, left_reach, left_names = side(edge, low, -1, covered, outline)
    right, right_reach, right_names = side(edge, high, +1, covered, outline)
    width = right - left
    lower, names = (left_reach, left_names) if left_reach <= right_reach else (right_reach, right_names)
    depth = lower + MIN_SPACE if lower > 0.0 else 0.0
    if width < depth and math.isinf(depth):
        return None
    if width >= depth:
        segments = [(LINK_STRAP, high - low)]
        ground = f"in the channel, {LINK_STRAP:.0f} um out"
    else:
        segments = [(max(depth, LINK_STRAP), width)]
        ground = f"past {' and '.join(names)}, {lower:.1f} um out"
    inductance = sum(grover(length, across, THICK["tm2"]) for length, across in segments)
    resistance = sum(sheet("tm2", length, across) for length, across in segments)
    return (sum(length for length, _ in segments), segments[-1][1], inductance, resistance, segments,
            (left, right, depth, ground))


def tile_pins(pins, outline, covered, names=TILE_PINS):
    """(pin, span, covering, link, problem) of each shape of each pin that the
    tile joins: its span (edge, low, high) on the edge, the parts that cover
    it, and for a clear E pin its link (channel_link). A shape that an element
    covers, or that lies closer to one than the minimum space, fails. A
    missing pin has one row with no span."""
    found = []
    for name in names:
        if name not in pins:
            found.append((name, None, [], None, "no pin"))
            continue
        for shape in pins[name]:
            spans = edge_spans(shape[1:], outline)
            if not spans:
                found.append((name, None, [], None, "a pin shape not on the outline's edge"))
                continue
            for edge, low, high in spans:
                over, near = set(), {}
                for part, what, on, a, b, _ in covered:
                    if on != edge:
                        continue
                    if a < high - TOUCH and b > low + TOUCH:
                        over.add(f"{part}'s {what}")
                    elif a < high + MIN_SPACE - TOUCH and b > low - MIN_SPACE + TOUCH:
                        label = f"{part}'s {what}"
                        near[label] = min(near.get(label, math.inf), max(a - high, low - b))
                over = sorted(over)
                if over:
                    problem = "covered by " + ", ".join(over)
                elif near:
                    problem = ", ".join(f"{gap:.2f} um from {label}" for label, gap in sorted(near.items(), key=lambda item: (item[1], item[0]))) + \
                        f", under the {MIN_SPACE:.1f} um minimum space"
                else:
                    problem = ""
                link = channel_link(edge, low, high, covered, outline) if name in LINKED and not problem else None
                if name in LINKED and not problem and link is None:
                    problem = "no ground past either side of its channel"
                found.append((name, (edge, low, high), over, link, problem))
    return found


def pin_links(found):
    """Each E pin's link, its shapes in parallel: (length um, widths, L H, R ohm),
    the length the longest shape's."""
    links = {}
    for name, _, _, link, _ in found:
        if link is not None:
            links.setdefault(name, []).append(link)
    return {name: (max(one[0] for one in shapes), [one[1] for one in shapes],
                   1.0 / sum(1.0 / one[2] for one in shapes), 1.0 / sum(1.0 / one[3] for one in shapes))
            for name, shapes in links.items()}


def pin_report(found, title):
    """Prints each pin's shapes, each E pin's link and its route, and returns
    the pins that fail."""
    print(title)
    print(f"{'pin':5s} {'edge':6s} {'from um':>8s} {'to um':>8s} {'link um':>8s} {'width um':>9s} {'link pH':>8s} "
          f"{'link mohm':>9s}  check")
    failed = []
    for name, span, _, link, problem in found:
        where = f"{span[0]:6s} {span[1]:8.1f} {span[2]:8.1f}" if span else f"{'-':6s} {'-':>8s} {'-':>8s}"
        figures = f"{link[0]:8.1f} {link[1]:9.1f} {1e12 * link[2]:8.2f} {1e3 * link[3]:9.1f}" if link else \
            f"{'-':>8s} {'-':>9s} {'-':>8s} {'-':>9s}"
        print(f"{name:5s} {where} {figures}  {problem or 'clear'}")
        if problem:
            failed.append(f"{name} ({problem})")
    print()
    print("E pin routes to the tile's ground: the channel beside each shape, its depth and each segment out from "
          "the edge")
    print(f"{'pin':5s} {'from um':>8s} {'to um':>8s} {'channel from':>12s} {'to':>8s} {'depth um':>8s}  "
          f"segments (length x width um)  ground")
    for name, span, _, link, _ in found:
        if link is None:
            continue
        left, right, depth, ground = link[5]
        segments = ", ".join(f"{length:.1f} x {across:.1f}" for length, across in link[4])
        print(f"{name:5s} {span[1]:8.1f} {span[2]:8.1f} {left:12.1f} {right:8.1f} {depth:8.1f}  {segments:28s}  {ground}")
    for name, (length, widths, inductance, resistance) in pin_links(found).items():
        print(f"{name} link, {len(widths)} shape{'s' if len(widths) > 1 else ''} in parallel: {length:.1f} um, "
              f"{' + '.join(f'{width:.1f}' for width in widths)} um wide, {1e12 * inductance:.2f} pH, "
              f"{1e3 * resistance:.1f} mohm")
    return failed


# ----------------------------------------------------------------------------
# Coupling of a link to the winding beside it
# ----------------------------------------------------------------------------
# Neumann's integral over straight filaments in closed form: Grover's formula
# for two parallel filaments of any lengths and offset, and none between
# perpendicular ones. Each conductor is a list of strips (start, end, width),
# each point (along the edge, out from the edge) in um and each strip drawn
# in the direction of its current. A strip is taken as FILAMENTS filaments
# spread across its width, in the plane of TopMetal2.
#
# The winding is the square of the route rules, its outer size out from the
# edge, on the side of its pin pair that bounds the link's channel and flush
# with the pair's far end. It is wound as a square spiral of its turns,
# width and 2 um spacing from tables/coils.md. Its outer end is the pin at
# that far end, from which it leaves the edge and turns toward the link, the
# sense of a single turn from that pin round the square to the other pin,
# which is the one sense that does not cross itself. The inner end crosses
# under the turns straight to the edge and runs along it to the other pin.

FILAMENTS   = 16
COIL_SPACE  = 2.0    # um between turns, as tables/coils.md winds them
MUTUAL      = {"E1": "Xlc1"}


def filament_mutual(first, second):
    """Mutual inductance (H) of two straight filaments, each ((u0, v0), (u1,
    v1)) in um from its start to its end."""
    try:
        points = numpy.array([first, second], dtype=float)
    except (TypeError, ValueError):
        points = numpy.full(1, math.nan)
    if points.shape != (2, 2, 2) or not numpy.all(numpy.isfinite(points)):
        raise MeasurementError(f"filaments {first!r} and {second!r} are not two pairs of points")
    (a0, a1), (b0, b1) = points
    length_a, length_b = numpy.hypot(*(a1 - a0)), numpy.hypot(*(b1 - b0))
    if length_a < TOUCH or length_b < TOUCH:
        raise MeasurementError(f"a filament of no length in {first!r} and {second!r}")
    axis, other = (a1 - a0) / length_a, (b1 - b0) / length_b
    cosine, sine = float(axis @ other), float(axis[0] * other[1] - axis[1] * other[0])
    if abs(cosine) < 1e-9:
        return 0.0
    if abs(sine) > 1e-9:
        raise MeasurementError(f"filaments {first!r} and {second!r} are neither parallel nor perpendicular")
    offset = b0 - a0
    distance = abs(float(axis[0] * offset[1] - axis[1] * offset[0]))
    low, high = sorted((float(axis @ offset), float(axis @ (b1 - a0))))
    if distance < TOUCH:
        if low < length_a - TOUCH and high > TOUCH:
            raise MeasurementError(f"filaments {first!r} and {second!r} overlap on one line")

        def double(x):
            x = abs(x)
            return x * math.log(x) - x if x > 0.0 else 0.0
    else:
        def double(x):
            return x * math.asinh(x / distance) - math.hypot(x, distance)

    total = double(length_a - low) - double(length_a - high) - double(-low) + double(-high)
    return math.copysign(MU0 / (4 * math.pi) * 1e-6 * total, cosine)


def strip_mutual(first, second, filaments=FILAMENTS):
    """Mutual inductance (H) of two strips (start, end, width), the mean over
    filaments spread evenly across each width."""
    lines = []
    for start, end, width in (first, second):
        start, end = numpy.asarray(start, dtype=float), numpy.asarray(end, dtype=float)
        if not (math.isfinite(width) and width > 0.0):
            raise MeasurementError(f"a strip of width {width!r}")
        along = end - start
        length = numpy.hypot(*along)
        if length < TOUCH:
            raise MeasurementError(f"a strip of no length from {tuple(start)}")
        across = numpy.array([-along[1], along[0]]) / length
        shifts = ((numpy.arange(filaments) + 0.5) / filaments - 0.5) * width
        lines.append([(start + shift * across, end + shift * across) for shift in shifts])
    return sum(filament_mutual(a, b) for a in lines[0] for b in lines[1]) / filaments ** 2


def conductor_mutual(first, second, filaments=FILAMENTS):
    """Mutual inductance (H) of two conductors, each a list of strips."""
    if not first or not second:
        raise MeasurementError("a conductor of no strips")
    return sum(strip_mutual(a, b, filaments) for a in first for b in second)


def link_strips(span, link):
    """The strips of an E pin's link, out from the edge in the direction of
    its current: on the pin's centre for a strap, on the channel's for a link
    at the channel's width."""
    _, low, high = span
    left, right, depth, _ = link[5]
    centre = (low + high) / 2 if right - left >= depth else (left + right) / 2
    strips, out = [], 0.0
    for length, width in link[4]:
        strips.append(((centre, out), (centre, out + length), width))
        out += length
    return strips


def winding_strips(first, second, toward, size, width, turns, spacing=COIL_SPACE):
    """The strips of a coil's winding from its first pin to its second, each
    pin a span (edge, low, high), on the side of the pair toward the given
    position along the edge."""
    pair = (min(first[1], second[1]), max(first[2], second[2]))
    if pair[0] - TOUCH < toward < pair[1] + TOUCH:
        raise MeasurementError(f"the link at {toward:.1f} um lies within the pins' {pair[0]:.1f} to {pair[1]:.1f} um")
    sides = round(4 * turns)
    if sides < 1 or abs(sides - 4 * turns) > 1e-9:
        raise MeasurementError(f"a winding of {turns!r} turns")
    pitch, half = width + spacing, width / 2
    if size - width - (2 * math.ceil(sides / 4) - 1) * pitch <= 0.0:
        raise MeasurementError(f"{turns:g} turns of {width:g} um do not fit in {size:.1f} um")
    way = -1.0 if toward < pair[0] else 1.0
    corner = pair[1] if way < 0 else pair[0]

    def at(inset, out):
        return corner + way * inset, out

    points = [at(half, 0.0)]
    for side in range(sides):
        ring, turn = divmod(side, 4)
        near, far = half + ring * pitch, size - half - ring * pitch
        points.append((at(near, far), at(far, far), at(far, half + ring * pitch),
                       at(near + pitch, half + ring * pitch))[turn])
    points.append((points[-1][0], 0.0))

    def centre(span):
        return (span[1] + span[2]) / 2

    outer, inner = sorted((first, second), key=lambda span: abs(centre(span) - corner))
    points = [(centre(outer), 0.0)] + points + [(centre(inner), 0.0)]
    strips = [(a, b, width) for a, b in zip(points, points[1:]) if math.dist(a, b) > TOUCH]
    if outer is second:
        strips = [(b, a, across) for a, b, across in reversed(strips)]
    return strips


def link_mutuals(pins, outline, found, parts, sizes, widths, turns, inside=None, coupled=MUTUAL):
    """(pin, part, M of the link H, M of the return inside the core H,
    conductors) of each E pin's link with the winding of the part that the
    route rules place beside it. The conductors are (label, share, strips) of
    the link's shapes, of the return's arms inside the core that inside gives
    as (share, strips) for the pin, and of the winding. A pin's shapes share
    its current as their inductances do."""
    links = pin_links(found)
    inside = inside or {}
    result = []
    for name, part in coupled.items():
        shapes = [(span, link) for pin, span, _, link, _ in found if pin == name and link is not None]
        if not shapes:
            raise MeasurementError(f"no link of {name} beside {part}")
        if part not in sizes or part not in widths or part not in turns:
            raise MeasurementError(f"no winding of {part} in tables/coils.md")
        ends = []
        for pin in parts[part]:
            spans = [span for shape in pins.get(pin, []) for span in edge_spans(shape[1:], outline)]
            if len(spans) != 1:
                raise MeasurementError(f"{part}'s pin {pin} has {len(spans)} spans on the outline's edge, not one")
            ends += spans
        if not all(end[0] == span[0] for end in ends for span, _ in shapes):
            raise MeasurementError(f"{part}'s pins {' and '.join(parts[part])} are not on {name}'s edge")
        conductors = [(f"{name} link", links[name][2] / link[2], link_strips(span, link)) for span, link in shapes]
        winding = winding_strips(*ends, conductors[0][2][0][0][0], sizes[part], widths[part], turns[part])
        returns = [(f"{name} arm", share, strips) for share, strips in inside.get(name, [])]
        link_mutual = sum(share * conductor_mutual(strips, winding) for _, share, strips in conductors)
        return_mutual = sum(share * conductor_mutual(strips, winding) for _, share, strips in returns)
        result.append((name, part, link_mutual, return_mutual,
                       conductors + returns + [(f"{part} winding", 1.0, winding)]))
    return result


def mutual_report(coupled, inductances):
    """Prints each conductor's strips and each link's mutual inductance with
    the winding beside it, with their coupling against the inductances (H)
    of the return and the coil as the deck carries them."""
    print("E pin links beside a coil's winding, Neumann's integral over the drawn strips (along the edge, out from "
          "it, um), each from its pin out to the tile's ground and the winding from its first pin to its second")
    for name, part, link_mutual, return_mutual, conductors in coupled:
        for label, share, strips in conductors:
            print(f"  {label:14s} {share:5.2f}  " + ", ".join(
                f"({a[0]:.1f}, {a[1]:.1f}) to ({b[0]:.1f}, {b[1]:.1f}) x {width:.1f}" for a, b, width in strips))
        mutual = link_mutual + return_mutual
        own, coil = inductances[name], inductances[part]
        print(f"{name} return and {part}'s winding: M {1e12 * link_mutual:+.2f} pH of the link and "
              f"{1e12 * return_mutual:+.2f} pH inside the core, {1e12 * mutual:+.2f} pH, "
              f"k {mutual / math.sqrt(own * coil):+.3f} against {1e12 * own:.1f} and {1e12 * coil:.1f} pH")


def deck_inductances(deck, parts):
    """Each part's inductance (H) as the deck gives it."""
    with open(deck) as source:
        text = source.read()
    return {part: part_inductance(text, part, os.path.relpath(deck, ROOT)) for part in parts}


def drawn_routes(gds, deck):
    """Each of clevra_pa's external parts against its least route in the drawn core."""
    pins, outline = drawn_pins(gds)
    return routes(pins, outline, PA_PARTS, deck_inductances(deck, PA_PARTS), coil_widths(0))


def drawn_tile_pins(gds):
    """Every pin of the drawn core that the tile joins, against clevra_pa's parts."""
    pins, outline = drawn_pins(gds)
    return tile_pins(pins, outline, covers(pins, outline, PA_PARTS, coil_widths(0), coil_sizes(0)))


def drawn_mutuals(gds, inside=None):
    """Each coupled E pin's link in the drawn core with the winding beside it."""
    pins, outline = drawn_pins(gds)
    found = tile_pins(pins, outline, covers(pins, outline, PA_PARTS, coil_widths(0), coil_sizes(0)))
    return link_mutuals(pins, outline, found, PA_PARTS, coil_sizes(0), coil_widths(0), coil_turns(0), inside)


def drawn_pins(gds):
    """The pins and outline of the drawn core. A planted fault may draw outside
    the outline, which the pin table refuses but a route does not mind."""
    cell = top_cell(gds, "clevra_core")
    return read_pins(cell), boundary(cell, contained=False)


def route_report(found, title):
    """Prints the table and returns the parts that fail."""
    print(title)
    print(f"{'part':7s} {'pins':10s} {'L pH':>7s} {'width um':>9s} {'route um':>9s} {'route pH':>9s} "
          f"{'route mohm':>10s}  check")
    failed = []
    for part, pins, inductance, width, length, route_l, route_r, problem in found:
        joined = "-".join(pins)
        if length is None:
            print(f"{part:7s} {joined:10s} {1e12 * inductance:7.1f} {width:9.1f} {'-':>9s} {'-':>9s} {'-':>10s}  {problem}")
        else:
            print(f"{part:7s} {joined:10s} {1e12 * inductance:7.1f} {width:9.1f} {length:9.1f} {1e12 * route_l:9.2f} "
                  f"{1e3 * route_r:10.1f}  {problem or 'ok'}")
        if problem:
            failed.append(f"{part} ({problem})")
    return failed


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

DATASHEET_NAMES = {"Xlc1": "Lc1", "Xlc2": "Lc2", "Xlc3": "Lc3", "Xls1": "Ls1", "Xls2": "Ls2",
                   "Xtlin": "TLin", "Xtlout": "TLout"}
ROUTE_HEADINGS = ("Element", "Pins", "Value (pH)", "Width (um)", "Route (um)", "Route (pH)", "Route (mohm)",
                  "In the decks")


def route_rows(found):
    """The datasheet's rows of each part's pins and route. A part with a
    problem has no row that a tile could build, so it fails."""
    rows = []
    for part, pins, inductance, width, length, route_l, route_r, problem in found:
        if problem:
            raise MeasurementError(f"{part}: {problem}")
        carried = "its own length" if part in LINES else "winding plus route"
        rows.append((DATASHEET_NAMES.get(part, part), ", ".join(pins), f"{1e12 * inductance:.1f}", f"{width:.1f}",
                     f"{length:.1f}", f"{1e12 * route_l:.2f}", f"{1e3 * route_r:.1f}", carried))
    return rows


def link_rows(found):
    """The datasheet's rows of each E pin's link. A pin that fails has none."""
    for name, _, _, _, problem in found:
        if problem:
            raise MeasurementError(f"{name}: {problem}")
    return [(f"{name} link", f"{name}, tile ground", "none", ", ".join(f"{width:.1f}" for width in widths),
             f"{length:.1f}", f"{1e12 * inductance:.2f}", f"{1e3 * resistance:.1f}", "with its return")
            for name, (length, widths, inductance, resistance) in pin_links(found).items()]


def route_block(gds, deck):
    from clevra.characteristics import grid

    return grid(ROUTE_HEADINGS, route_rows(drawn_routes(gds, deck)) + link_rows(drawn_tile_pins(gds)))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/routes.py")
    parser.add_argument("gds", help="GDS of clevra_core")
    parser.add_argument("datasheet", help="RST datasheet whose element routes block is rewritten")
    parser.add_argument("--deck", default=os.path.join(ROOT, "spice", "clevra_pa.sp"))
    parser.add_argument("--run", default="make layout", help="name of the build that drew the GDS")
    options = parser.parse_args(arguments)
    from clevra.characteristics import replace_block

    try:
        body = route_block(options.gds, options.deck)
        with open(options.datasheet) as source:
            text = replace_block(source.read(), "element routes", body, options.run, writer="layout/routes.py")
    except (MeasurementError, OSError) as error:
        print(f"layout/routes.py: {error}", file=sys.stderr)
        return 1
    with open(options.datasheet, "w") as target:
        target.write(text)
    return 0


def route_names(part):
    """The deck's parameters of a part's route, from its name: Xls1 gives lls1
    and rls1."""
    name = part[1:].lower()
    return f"l{name}", f"r{name}"


if __name__ == "__main__":
    sys.exit(main())
