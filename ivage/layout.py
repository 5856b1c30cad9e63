"""Length of diffusion of every gate of a kit cell, measured from the kit's GDS."""
from dataclasses import dataclass, field

import klayout.db as db

from ivage.errors import IvageError

# GDS layer and datatype of the sky130 drawing layers
DIFF = (65, 20)
POLY = (66, 20)


class LayoutError(IvageError):
    pass


@dataclass
class Gate:
    """One gate in database units, with its lengths of diffusion in um.

    `sa` lies on the side of the smaller coordinate along the channel, `sb` on the other.
    """
    box: db.Box
    axis: str
    length: float
    width: float
    sa: float
    sb: float
    sd: float = None
    slices: list = field(default_factory=list)


def read_gds(path, cell):
    """Merged diffusion and poly of one cell, and the database unit in um."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{cell} is not in {path}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return region(DIFF), region(POLY), layout.dbu


def effective(slices, length, key):
    """BSIM4's combination of a gate's slices: 1 / (s_eff + L/2) = sum of (w_i / W) / (s_i + L/2)."""
    width = sum(piece["w"] for piece in slices)
    inverse = sum(piece["w"] / width / (piece[key] + length / 2) for piece in slices)
    return 1 / inverse - length / 2


def _touches(region, box):
    return not (region & db.Region(box)).is_empty()


def channel_axis(box, source_drain):
    """'x' when the gate's source and drain lie left and right of it, 'y' when below and above."""
    left = _touches(source_drain, db.Box(box.left - 1, box.bottom, box.left, box.top))
    right = _touches(source_drain, db.Box(box.right, box.bottom, box.right + 1, box.top))
    below = _touches(source_drain, db.Box(box.left, box.bottom - 1, box.right, box.bottom))
    above = _touches(source_drain, db.Box(box.left, box.top, box.right, box.top + 1))
    along_x = left and right and not (below or above)
    along_y = below and above and not (left or right)
    if along_x == along_y:
        raise LayoutError(f"gate at {box} has diffusion on sides left {left}, right {right}, "
                          f"below {below}, above {above}; cannot tell its channel")
    return "x" if along_x else "y"


def _measure(box, diffusion, gates, dbu):
    """Slices of a gate whose channel runs along x; `diffusion` is its own diffusion polygon."""
    polygon_region = db.Region(diffusion)
    outline = diffusion.bbox()
    others = [other for other in gates if other != box and polygon_region.interacting(db.Region(other)).count()]

    cuts = {box.bottom, box.top}
    for point in diffusion.each_point_hull():
        if box.bottom < point.y < box.top:
            cuts.add(point.y)
    for hole in range(diffusion.holes()):
        for point in diffusion.each_point_hole(hole):
            if box.bottom < point.y < box.top:
                cuts.add(point.y)
    for other in others:
        for y in (other.bottom, other.top):
            if box.bottom < y < box.top:
                cuts.add(y)
    cuts = sorted(cuts)

    slices = []
    for low, high in zip(cuts, cuts[1:]):
        strip = db.Region(db.Box(outline.left - 1, low, outline.right + 1, high)) & polygon_region
        own = [piece for piece in strip.each() if piece.bbox().contains(db.Point(box.left, low))
               and piece.bbox().contains(db.Point(box.right, high))]
        if len(own) != 1 or not own[0].is_box():
            raise LayoutError(f"gate at {box}: the diffusion between y = {low} and {high} is not one rectangle")
        piece = own[0].bbox()
        spacings = [box.left - other.right for other in others
                    if other.right <= box.left and other.bottom < high and other.top > low and other.left >= piece.left]
        spacings += [other.left - box.right for other in others
                     if other.left >= box.right and other.bottom < high and other.top > low and other.right <= piece.right]
        slices.append({
            "w": (high - low) * dbu,
            "sa": (box.left - piece.left) * dbu,
            "sb": (piece.right - box.right) * dbu,
            "sd": min(spacings) * dbu if spacings else None,
        })
    return slices


def measure(diffusion, poly, dbu):
    """Every gate (poly over diffusion) with its sa, sb and sd, in the order of their boxes."""
    source_drain = diffusion - poly
    gate_region = (diffusion & poly).merged()
    boxes = []
    for polygon in gate_region.each():
        if not polygon.is_box():
            raise LayoutError(f"gate {polygon} is not a rectangle")
        boxes.append(polygon.bbox())
    boxes.sort(key=lambda box: (box.bottom, box.left))

    gates = []
    for box in boxes:
        axis = channel_axis(box, source_drain)

        # turn a vertical channel onto x, so that sa stays on the lower side
        flip = db.Trans(db.Trans.M45) if axis == "y" else db.Trans()
        turned = box.transformed(flip)
        owners = [polygon for polygon in diffusion.each() if polygon.bbox().overlaps(box)
                  and not (db.Region(polygon) & db.Region(box)).is_empty()]
        if len(owners) != 1:
            raise LayoutError(f"gate at {box} lies on {len(owners)} diffusions")
        slices = _measure(turned, owners[0].transformed(flip), [other.transformed(flip) for other in boxes], dbu)

        length = turned.width() * dbu
        spacings = [piece["sd"] for piece in slices if piece["sd"] is not None]
        gates.append(Gate(box=box, axis=axis, length=length, width=turned.height() * dbu,
                          sa=effective(slices, length, "sa"), sb=effective(slices, length, "sb"),
                          sd=min(spacings) if spacings else None, slices=slices))
    return gates


def gates_of(path, cell):
    diffusion, poly, dbu = read_gds(path, cell)
    if diffusion.is_empty():
        raise LayoutError(f"{cell} has no diffusion on layer {DIFF[0]}/{DIFF[1]} in {path}")
    return measure(diffusion, poly, dbu), dbu
