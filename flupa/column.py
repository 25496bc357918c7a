import math
from dataclasses import dataclass

from .draw import Drawing, LayoutError
from .primitives import Sizes, via1, wire_between
from .template import CELL_TRACKS, Frame


def edge_margin(rules):
    """Height of a row of poly contacts and via1 above the cell edge, so that each layer keeps half its spacing."""
    return max(
        rules.poly_pad / 2 + rules.poly_space / 2,
        rules.cont / 2 + rules.cont_space / 2,
        rules.wire / 2 + rules.m1_space / 2,
        rules.via1 / 2 + rules.via1_space / 2,
        rules.via1 / 2 + rules.m2_via_end + rules.m2_space / 2,
    )


@dataclass(frozen=True)
class Jog:
    net: str
    start: int
    end: int


@dataclass(frozen=True)
class Point:
    """A place where a net meets a track: a pin's edge, a stage's via or a jog's via."""
    net: str
    track: int
    y: float
    pad: float
    place: str
    owner: tuple


class Column:
    """Stages stacked top to bottom in the bit column, joined by Metal2 on named tracks.

    A net moves from one track to another in the band between two stages, on a Metal1 lane with a Via1 at
    each end. Metal2 joins the places where a net meets a track, one after the next, wherever no other net
    lies between them. A net that is still in pieces after that is refused with the crossing that split it.
    """

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.frame = Frame(kit)
        self.rules = Sizes(kit)
        self.stages = []
        self.bands = [[]]
        self.edges = {"top": {}, "bottom": {}}

    def add(self, stage):
        if any(other.name == stage.name for other in self.stages):
            raise LayoutError(f"{self.name}: two stages named {stage.name}")
        self.stages.append(stage)
        self.bands.append([])
        return stage

    def pins(self, top=None, bottom=None):
        for edge, pins in (("top", top or {}), ("bottom", bottom or {})):
            for net, index in pins.items():
                self._check_track(net, index)
                for other, taken in self.edges[edge].items():
                    if taken == index:
                        raise LayoutError(f"{self.name}: pins {other} and {net} share track {index} at the {edge} edge")
                self.edges[edge][net] = index

    def jog(self, net, start, end):
        """Move a net from one track to another in the band below the last stage added."""
        for index in (start, end):
            self._check_track(net, index)
        if start == end:
            raise LayoutError(f"{self.name}: jog of {net} from track {start} to itself")
        self.bands[-1].append(Jog(net, start, end))

    def _check_track(self, net, index):
        if index not in CELL_TRACKS:
            raise LayoutError(f"{self.name}: net {net} on track {index}, outside the cell tracks "
                              f"{CELL_TRACKS[0]} to {CELL_TRACKS[-1]}")

    def _band(self, index):
        if index == 0:
            return f"the band above stage {self.stages[0].name}"
        return f"the band below stage {self.stages[index - 1].name}"

    def _lanes(self, jogs):
        """Depth of each jog's lane under the band's first lane, in the order given.

        A jog that shares a track with an earlier jog of another net goes below it, far enough for both
        Via1 pads to keep Mn.b. Jogs whose Metal1 would come within M1.b take lanes a wire pitch apart.
        """
        rules = self.rules
        reach = rules.via1 / 2 + rules.wire_end
        via_gap = rules.via1 + 2 * rules.m2_via_end + rules.m2_space
        spans, depths = [], []
        for jog in jogs:
            low, high = sorted(self.frame.track(index) for index in (jog.start, jog.end))
            span = (low - reach, high + reach)
            floor = 0.0
            near = []
            for other, other_span, depth in zip(jogs, spans, depths):
                if other.net != jog.net and {other.start, other.end} & {jog.start, jog.end}:
                    floor = max(floor, depth + via_gap)
                if span[0] < other_span[1] + rules.m1_space - 1e-9 and other_span[0] < span[1] + rules.m1_space - 1e-9:
                    near.append(depth)
            choices = sorted({floor} | {depth + rules.wire_pitch for depth in near if depth + rules.wire_pitch > floor})
            depth = next(choice for choice in choices if all(abs(choice - other) > rules.wire_pitch - 1e-9 for other in near))
            spans.append(span)
            depths.append(round(depth, 6))
        return depths

    def draw(self):
        rules, frame = self.rules, self.frame
        if not self.stages:
            raise LayoutError(f"{self.name}: no stage")
        margin = edge_margin(rules)
        pad = rules.via1 / 2 + rules.m2_via_end

        # heights: each band holds its lanes with half of every spacing to the stages on either side
        depths = [self._lanes(jogs) for jogs in self.bands]
        band_heights = [round(2 * margin + max(found), 6) if found else 0.0 for found in depths]
        content = round(sum(band_heights) + sum(stage.height for stage in self.stages), 6)
        drawing = Drawing(self.kit, self.name)
        height = frame.draw(drawing, math.ceil(round(content / frame.row_grid, 6)))

        # places from the top of the stack down; the rest of the last row stays above it
        y = content
        band_tops, bases = [], []
        for index, band_height in enumerate(band_heights):
            band_tops.append(y)
            y = round(y - band_height, 6)
            if index < len(self.stages):
                y = round(y - self.stages[index].height, 6)
                bases.append(y)
        drawing.stages = [(stage.name, base, round(base + stage.height, 6)) for stage, base in zip(self.stages, bases)]
        drawing.bands = [(self._band(index), round(top - band_height, 6), top)
                         for index, (top, band_height) in enumerate(zip(band_tops, band_heights)) if band_height]

        points = []
        edge_y = {"top": height - rules.m2_space / 2, "bottom": rules.m2_space / 2}
        for edge, pins in self.edges.items():
            for net, index in pins.items():
                points.append(Point(net, index, round(edge_y[edge], 6), 0.0, f"the {edge} edge", ("pin", edge, index)))
        for stage, base in zip(self.stages, bases):
            for net in stage.entries:
                for index, y in stage.vias[net]:
                    points.append(Point(net, index, round(base + y, 6), pad, f"stage {stage.name}", ("stage", stage.name)))
        lanes = []
        for band, (jogs, found, top) in enumerate(zip(self.bands, depths, band_tops)):
            for number, (jog, depth) in enumerate(zip(jogs, found)):
                y = round(top - margin - depth, 6)
                lanes.append((jog, y))
                for index in (jog.start, jog.end):
                    points.append(Point(jog.net, index, y, pad, self._band(band), ("jog", band, number)))

        # metal2 that a run of another net must keep Mn.b from
        shapes = {}
        for stage, base in zip(self.stages, bases):
            for net, index, y0, y1 in stage.metal2:
                shapes.setdefault(index, []).append((net, round(base + y0, 6), round(base + y1, 6), f"stage {stage.name}"))
        for point in points:
            if point.owner[0] == "jog":
                shapes.setdefault(point.track, []).append((point.net, point.y - pad, point.y + pad, point.place))

        nets = list(dict.fromkeys(point.net for point in points))
        self._check_roles(nets, points)
        runs = []
        for net in nets:
            runs += self._wire(net, [point for point in points if point.net == net], shapes)

        # stages, jogs and runs
        for stage, base in zip(self.stages, bases):
            for polygon in stage.drawing.cell.polygons:
                drawing.cell.add(polygon.copy().translate(0, base))
        for jog, y in lanes:
            for index in (jog.start, jog.end):
                via1(drawing, frame.track(index), y)
            wire_between(drawing, frame.track(jog.start), frame.track(jog.end), y)
        pinned = {(net, index, round(edge_y[edge], 6)) for edge, pins in self.edges.items() for net, index in pins.items()}
        for net, index, y0, y1, ends in self._merge(runs, shapes, round(edge_y["top"], 6)):
            x = frame.track(index)
            half = rules.m2_width / 2
            if any((net, index, y) in pinned for y in ends):
                drawing.pin("Metal2", net, x - half, y0, x + half, y1)
            else:
                drawing.rect("Metal2", x - half, y0, x + half, y1)
            shapes.setdefault(index, []).append((net, y0, y1, f"the run of {net}"))
        self._check_spacing(shapes)
        return drawing

    def _wire(self, net, mine, shapes):
        """Metal2 runs that join a net's points, as (net, track, y0, y1, end ys); refused when the net stays in pieces."""
        space = self.rules.m2_space
        parent = list(range(len(mine)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        def join(first, second):
            parent[find(first)] = find(second)

        # the vias of one stage are joined inside it, the two ends of a jog by its lane
        owners = {}
        for index, point in enumerate(mine):
            owners.setdefault(point.owner, []).append(index)
        for group in owners.values():
            for index in group[1:]:
                join(group[0], index)

        runs, blocked, used = [], [], set()
        for track in sorted({point.track for point in mine}):
            line = sorted((index for index, point in enumerate(mine) if point.track == track), key=lambda index: mine[index].y)
            for lower, upper in zip(line, line[1:]):
                low, high = mine[lower], mine[upper]
                if low.owner == high.owner and low.owner[0] == "stage":
                    continue
                y0, y1 = round(low.y - low.pad, 6), round(high.y + high.pad, 6)
                crossing = next((shape for shape in shapes.get(track, []) if shape[0] != net
                                 and shape[1] < y1 + space - 1e-9 and shape[2] > y0 - space + 1e-9), None)
                if crossing:
                    blocked.append((lower, upper, crossing))
                    continue
                join(lower, upper)
                used |= {lower, upper}
                runs.append((net, track, y0, y1, (low.y, high.y)))

        pieces = {}
        for index in range(len(mine)):
            pieces.setdefault(find(index), []).append(index)
        if len(pieces) > 1:
            for lower, upper, (other, _, _, place) in blocked:
                if find(lower) != find(upper):
                    raise LayoutError(f"{self.name}: net {net} on track {mine[lower].track} would cross {other} in {place}")
            first, second = [mine[group[0]] for group in list(pieces.values())[:2]]
            raise LayoutError(f"{self.name}: net {net} at {first.place} on track {first.track} is not wired to "
                              f"{second.place} on track {second.track}")
        for index, point in enumerate(mine):
            if point.owner[0] == "jog" and index not in used:
                raise LayoutError(f"{self.name}: jog of {net} in {point.place} meets nothing on track {point.track}")
        return runs

    def _check_roles(self, nets, points):
        """Every net joins at least two pins or stages, and a pin or one stage output drives it."""
        for net in nets:
            owners = list(dict.fromkeys(point.owner for point in points if point.net == net and point.owner[0] != "jog"))
            stages = [stage for stage in self.stages if ("stage", stage.name) in owners]
            pinned = any(owner[0] == "pin" for owner in owners)
            drivers = [stage.name for stage in stages if net in stage.outputs]
            if len(owners) < 2:
                if stages:
                    raise LayoutError(f"{self.name}: net {net} of stage {stages[0].name} reaches no pin and no other stage")
                raise LayoutError(f"{self.name}: pin {net} reaches no stage")
            if len(drivers) > 1:
                raise LayoutError(f"{self.name}: net {net} is driven by stages {drivers[0]} and {drivers[1]}")
            if not pinned and not drivers:
                raise LayoutError(f"{self.name}: net {net} has no pin and no stage output to drive it")

    def _merge(self, runs, shapes, top):
        """Runs of one net on one track merged with each other and with the Metal2 of the net that they touch.

        A pin so covers all the Metal2 of its net on its track. A run shorter than the area rule allows is
        lengthened, downward from the top edge and upward otherwise, so that a pin keeps its edge.
        """
        rules = self.rules
        least = rules.m2_area / rules.m2_width
        pieces = [list(run) for run in runs]
        changed = True
        while changed:
            changed = False
            for piece in pieces:
                net, track, y0, y1, _ = piece
                for name, s0, s1, _ in shapes.get(track, []):
                    if name == net and s0 <= y1 + 1e-9 and s1 >= y0 - 1e-9 and (s0 < y0 - 1e-9 or s1 > y1 + 1e-9):
                        y0, y1, changed = min(y0, s0), max(y1, s1), True
                piece[2:4] = [y0, y1]
            merged = []
            for piece in sorted(pieces, key=lambda piece: (piece[0], piece[1], piece[2])):
                last = merged[-1] if merged else None
                if last and last[:2] == piece[:2] and piece[2] <= last[3] + 1e-9:
                    last[3], last[4], changed = max(last[3], piece[3]), last[4] + piece[4], True
                else:
                    merged.append(piece)
            pieces = merged
        out = []
        for net, track, y0, y1, ends in pieces:
            short = round(least - (y1 - y0), 6)
            if short > 0 and abs(y1 - top) < 1e-9:
                y0 -= short
            elif short > 0:
                y1 += short
            out.append((net, track, round(y0, 6), round(y1, 6), ends))
        return out

    def _check_spacing(self, shapes):
        space = self.rules.m2_space
        for track, found in shapes.items():
            found = sorted(found, key=lambda shape: shape[1])
            for index, (net, y0, y1, place) in enumerate(found):
                for other, z0, z1, other_place in found[index + 1:]:
                    if z0 >= y1 + space - 1e-9:
                        break
                    if other != net:
                        raise LayoutError(f"{self.name}: Metal2 of {net} in {place} and of {other} in {other_place} "
                                          f"on track {track} come closer than Mn.b")
