# ---------------------------------------------------------------------------
# distance.py   farthest point of a region from a set of shapes
# ---------------------------------------------------------------------------

import math

import klayout.db as db


def disc(radius, sides):
    """A polygon of sides corners inscribed in a circle of radius (dbu) about the origin."""
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                        round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(corners)


def rounded(box, radius, sides):
    """A box grown by a disc: its corners take the disc's quarter arcs."""
    quarter = sides // 4
    corners = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
    points = []
    for turn, (x, y) in enumerate(corners):
        for k in range(turn * quarter, (turn + 1) * quarter + 1):
            points.append(db.Point(x + round(radius * math.cos(2 * math.pi * k / sides)),
                                   y + round(radius * math.sin(2 * math.pi * k / sides))))
    return db.Polygon(points)


def grown(shapes, radius, sides):
    """The shapes grown by radius (dbu): each edge swept sideways, a disc on each vertex.

    This is the Minkowski sum with the disc, built by hand because the
    library's own sum slows with the square of the disc's sides. A box takes
    the same arcs in one polygon, which is much faster to merge.
    """
    circle = disc(radius, sides)
    region = db.Region()
    region += shapes
    for polygon in shapes.each():
        if polygon.is_box() and sides % 4 == 0:
            region.insert(rounded(polygon.bbox(), radius, sides))
            continue
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            nx, ny = round(-edge.dy() * radius / length), round(edge.dx() * radius / length)
            region.insert(db.Polygon([db.Point(edge.p1.x + nx, edge.p1.y + ny), db.Point(edge.p2.x + nx, edge.p2.y + ny),
                                      db.Point(edge.p2.x - nx, edge.p2.y - ny), db.Point(edge.p1.x - nx, edge.p1.y - ny)]))
            region.insert(circle.moved(edge.p1.x, edge.p1.y))
    return region.merged()


def uncovered(region, shapes, radius, sides):
    if radius == 0:
        return region - shapes
    return region - grown(shapes, radius, sides)


def largest_distance(region, shapes, sides, low=0):
    """Smallest radius in dbu whose grown shapes cover region, and what lies just beyond.

    low is a radius known to leave part of region uncovered, or 0. The
    radius is found by halving the interval, so it is exact to one dbu.
    """
    if low == 0 and uncovered(region, shapes, 0, sides).is_empty():
        return 0, db.Region()
    extent = region.bbox() + shapes.bbox()
    high = int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(region, shapes, middle, sides).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(region, shapes, low, sides)
