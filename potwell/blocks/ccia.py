# ---------------------------------------------------------------------------
# ccia.py   the amplifier: two conveyors, the triode pair, the bias
# ---------------------------------------------------------------------------

# The bias generator sits at the lower edge. Above it the two conveyors are
# mirrored about the vertical axis, so their port columns face each other,
# and the triode pair stands upright on the axis between them. The blocks
# use Metal1 to Metal3 only, so the amplifier wires over them: each net runs
# on a Metal5 track of its own, moved clear of the tracks drawn before it,
# and a port whose strap the track does not cross rises to it on Metal4
# from the strap's nearer end. VSS joins the blocks' rings to each other and
# to the amplifier's own ptap ring on Metal1. Every size and port place is
# read from the drawn blocks, so a block that changes is placed and wired
# again without edits here.

import pathlib

import klayout.db as db

from potwell.primitives import guard_ring, kit

PLACES_BLOCKS = True      # layout.py hands this generator the drawn blocks' folder

ROW_GAP  = 2.0    # bias generator to the conveyors, ring to ring
AXIS_GAP = 1.5    # a conveyor to the triode pair, ring to ring
MARGIN   = 1.5    # blocks to the amplifier's own ring
BRIDGE   = 0.8    # Metal1 width of a VSS bridge
INSET    = 2.0    # a bridge's distance from a ring's corner
END      = 0.3    # a riser leaves its strap this far inside the strap's end
POINT    = 1.0    # a port whose shape is shorter than this is a pad, not a strap
TRACK_SPACE = 0.7     # Metal5 tracks and Metal4 risers of two nets, centre to centre
SHIFTS   = 20     # a track that meets another net's moves by TRACK_SPACE, at most this often each way
LABELS   = ("Metal1", "Metal2", "Metal3")
PLACES   = {"C1": "left", "C2": "right", "R": "axis", "B": "bottom"}
PIN_FROM = ("B", "R", "C1", "C2")   # the instance whose port carries a pin's label, first found


class Port:
    """A block's labelled net in the amplifier's frame, with the extent of the shape under the label."""

    def __init__(self, instance, net, metal, x, y, box):
        self.instance, self.net, self.metal, self.x, self.y = instance, net, metal, x, y
        self.low, self.high = box.bottom, box.top

    def is_pad(self):
        return self.high - self.low < POINT

    def reaches(self, y):
        if abs(y - self.y) < 1e-6:
            return True
        return not self.is_pad() and self.low + END <= y <= self.high - END


# ------------------------------------------------------------------ blocks --

def read_block(layout, folder, name, ports):
    """The block's GDS copied into layout: its cell, its box and its port labels."""
    path = pathlib.Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise ValueError(f"ccia: the block cell {name} is missing from {folder}; draw it first (make gds)")
    source = db.Layout()
    source.read(str(path))
    top = source.cell(name)
    if top is None:
        raise ValueError(f"ccia: {path} holds no cell {name}")

    # each port label with the box of the shape under it, over the whole block
    labels = {}
    for metal in LABELS:
        text_index = source.find_layer(*kit.LAYERS[metal + ".text"])
        metal_index = source.find_layer(*kit.LAYERS[metal])
        if text_index is None or metal_index is None:
            continue
        region = db.Region(top.begin_shapes_rec(metal_index)).merged()
        for shape in top.shapes(text_index).each():
            if not shape.is_text() or shape.text_string not in ports:
                continue
            spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))
            under = region.interacting(spot)
            if under.is_empty():
                raise ValueError(f"ccia: the label {shape.text_string} of {name} lies on no {metal}")
            # text_dpos is a vector, which a transformation would only turn
            place = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
            labels.setdefault(shape.text_string, (metal, place, under.bbox().to_dtype(source.dbu)))
    # VSS reaches a block through its ring, which the bridges meet, so a
    # block without a VSS label is still placed; the checks judge its ring
    missing = [port for port in ports if port not in labels and port != "VSS"]
    if missing:
        raise ValueError(f"ccia: the block {name} labels no port {', '.join(missing)}")

    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell, top.dbbox(), labels


def check_instances(spec, cells):
    """Each instance's block and net map, refusing a block port that the amplifier leaves unwired."""
    found = []
    for instance in spec["instances"]:
        block = cells.get(instance["of"])
        if block is None:
            raise ValueError(f"ccia: instance {instance['name']} places {instance['of']}, which is no cell")
        if instance["name"] not in PLACES:
            raise ValueError(f"ccia: the amplifier has no place for instance {instance['name']}")
        nets = dict(zip(block["ports"], instance["nets"]))
        unwired = [port for port in block["ports"] if not nets.get(port)]
        if len(instance["nets"]) != len(block["ports"]) or unwired:
            raise ValueError(f"ccia: instance {instance['name']} leaves ports of {instance['of']} unwired: "
                             f"{', '.join(unwired) or 'the net list is short'}")
        found.append((instance["name"], instance["of"], nets))
    if sorted(name for name, _, _ in found) != sorted(PLACES):
        raise ValueError(f"ccia: the amplifier places the instances {', '.join(PLACES)}")
    return found


# --------------------------------------------------------------- placement --

def placements(boxes):
    """The transformation of each instance, from the blocks' boxes."""
    bias, conveyor, resistor = boxes["B"], boxes["C1"], boxes["R"]
    turn = db.DTrans(db.DTrans.R90)
    upright = turn * resistor
    axis = (bias.left + bias.right) / 2
    bottom = bias.top + ROW_GAP

    places = {"B": db.DTrans(0, 0)}
    places["R"] = db.DTrans(db.DTrans.R90, axis - upright.center().x, bottom - upright.bottom)
    half = upright.width() / 2 + AXIS_GAP
    places["C1"] = db.DTrans(axis - half - conveyor.right, bottom - conveyor.bottom)
    places["C2"] = db.DTrans(db.DTrans.M90, axis + half + conveyor.right, bottom - conveyor.bottom)
    return places


# ----------------------------------------------------------------- wiring --

def track_of(ports):
    """A net's track height: the first pad's, else the first port's label."""
    pads = [port for port in ports if port.is_pad()]
    return (pads or ports)[0].y


def crossing(first, second, space):
    """True where two segments (along, low, high) of two nets come closer than space."""
    return abs(first[0] - second[0]) < space and first[1] < second[2] + space and second[1] < first[2] + space


def free_track(net, y, left, right, tracks):
    """The height nearest y at which a track from left to right meets no other net's track."""
    for step in range(SHIFTS + 1):
        for candidate in ((y,) if step == 0 else (y + step * TRACK_SPACE, y - step * TRACK_SPACE)):
            span = (candidate, left - 0.3, right + 0.3)
            if not any(crossing(span, track, TRACK_SPACE - 1e-6) for track in tracks):
                return candidate
    raise ValueError(f"ccia: no free Metal5 track for {net} within {SHIFTS} steps of {y:.2f} um")


def route(cell, nets):
    """One Metal5 track a net and a Metal4 riser for each port its track misses."""
    tracks, risers = [], []
    for net, ports in nets.items():
        left, right = min(port.x for port in ports), max(port.x for port in ports)
        y = free_track(net, track_of(ports), left, right, tracks)
        for port in ports:
            if port.reaches(y):
                kit.stack(cell, port.metal, "Metal5", port.x, y)
                risers.append((port.x, y - 0.3, y + 0.3, net))
                continue
            if port.is_pad():
                start = port.y
            else:
                start = port.high - END if y > port.high else port.low + END
            kit.stack(cell, port.metal, "Metal4", port.x, start)
            kit.box(cell, "Metal4", port.x - kit.TRACK / 2, min(start, y), port.x + kit.TRACK / 2, max(start, y))
            kit.via(cell, "Metal4", port.x, y)
            risers.append((port.x, min(start, y), max(start, y), net))
        kit.box(cell, "Metal5", left - kit.TRACK / 2, y - kit.TRACK / 2, right + kit.TRACK / 2, y + kit.TRACK / 2)
        tracks.append((y, left - 0.3, right + 0.3, net))

    # two nets must never meet on Metal4 or Metal5
    for name, found in (("Metal5 tracks", tracks), ("Metal4 risers", risers)):
        for index, first in enumerate(found):
            for second in found[index + 1:]:
                if first[3] != second[3] and crossing(first, second, TRACK_SPACE - 1e-6):
                    raise ValueError(f"ccia: the {name} of {first[3]} and {second[3]} come closer than "
                                     f"{TRACK_SPACE} um near ({first[0]:.2f}, {first[1]:.2f})")


def bridge(cell, lower, upper, x):
    """A vertical Metal1 bridge at x from the top side of one ring box to the bottom side of another."""
    kit.box(cell, "Metal1", x - BRIDGE / 2, lower.top - 0.4, x + BRIDGE / 2, upper.bottom + 0.4)


def side_bridge(cell, box, ring, y, side):
    """A horizontal Metal1 bridge at y from a block's ring side to the amplifier's ring."""
    if side == "left":
        kit.box(cell, "Metal1", ring[0] - 0.4, y - BRIDGE / 2, box.left + 0.4, y + BRIDGE / 2)
    else:
        kit.box(cell, "Metal1", box.right - 0.4, y - BRIDGE / 2, ring[2] + 0.4, y + BRIDGE / 2)


# ---------------------------------------------------------------- drawing --

def build(layout, spec, folder, cells):
    cell = layout.create_cell(spec["name"])
    instances = check_instances(spec, cells)

    # the blocks, read before anything is drawn
    blocks, boxes, labels = {}, {}, {}
    for name, block, nets in instances:
        if block not in blocks:
            blocks[block] = read_block(layout, folder, block, cells[block]["ports"])
        child, box, found = blocks[block]
        boxes[name], labels[name] = box, found
    places = placements(boxes)
    placed = {name: places[name] * boxes[name] for name in boxes}

    # ports of every instance, by amplifier net
    nets = {}
    for name, block, net_map in instances:
        child = blocks[block][0]
        cell.insert(db.DCellInstArray(child.cell_index(), places[name]))
        for port, (metal, point, box) in labels[name].items():
            if net_map[port] == "VSS":
                continue
            where = places[name] * point
            nets.setdefault(net_map[port], []).append(
                Port(name, net_map[port], metal, where.x, where.y, places[name] * box))
    route(cell, {net: ports for net, ports in nets.items() if len(ports) > 1})

    # VSS: the blocks' rings bridged to each other and to the amplifier's own ring
    outer = placed["B"] + placed["C1"] + placed["C2"] + placed["R"]
    ring = (outer.left - MARGIN, outer.bottom - MARGIN, outer.right + MARGIN, outer.top + MARGIN)
    guard_ring.rings(cell, spec["rings"], ring)
    for name in ("C1", "C2", "R"):
        bridge(cell, placed["B"], placed[name], placed[name].center().x)
    for name, side in (("B", "left"), ("B", "right"), ("C1", "left"), ("C2", "right")):
        side_bridge(cell, placed[name], ring, placed[name].center().y, side)
    for name in ("C1", "C2"):
        x = placed[name].center().x
        kit.box(cell, "Metal1", x - BRIDGE / 2, placed[name].top - 0.4, x + BRIDGE / 2, ring[3] + 0.4)

    # pins labelled in the top cell, each on a port of the first instance that has it
    for pin in spec["ports"]:
        if pin == "VSS":
            continue
        ports = sorted(nets.get(pin, []), key=lambda port: PIN_FROM.index(port.instance))
        if not ports:
            raise ValueError(f"ccia: no block carries the pin {pin}")
        kit.label(cell, ports[0].metal, pin, ports[0].x, ports[0].y)
    return cell
