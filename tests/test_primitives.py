# ---------------------------------------------------------------------------
# test_primitives.py   finger orders of the mirrors and the triode pair
# ---------------------------------------------------------------------------

import pytest

from potwell.primitives import binary_mirror, cc_pair, mirror, triode_pair

D = mirror.DUMMY


def devices_of(order):
    return {slot: order.count(slot) for slot in order if slot != D}


def ends(order):
    left = next(index for index, slot in enumerate(order) if slot != D)
    right = next(index for index, slot in enumerate(order[::-1]) if slot != D)
    return left, right


def assert_common_centroid(order, counts, dummies):
    centre = (len(order) - 1) / 2
    assert devices_of(order) == dict(enumerate(counts))
    assert ends(order) == (dummies, dummies)
    for device, place in mirror.centroids(order).items():
        assert place == pytest.approx(centre), f"device {device}"


# ------------------------------------------------------------------ mirror --

@pytest.mark.parametrize("counts", [
    (1, 2, 2), (2, 2, 1), (1, 4), (4, 1), (2, 2), (2, 4, 6), (6, 4, 2), (3, 2), (2, 3), (2, 2, 2, 2, 5),
])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_mirror_pattern_shares_centroid(counts, dummies):
    assert_common_centroid(mirror.pattern(list(counts), dummies), counts, dummies)


def test_mirror_pattern_by_hand():
    assert mirror.pattern([1, 2, 2], 1) == [D, 1, 2, 0, 2, 1, D]
    assert mirror.pattern([1, 4], 1) == [D, 1, 1, 0, 1, 1, D]
    assert mirror.pattern([4, 1], 2) == [D, D, 0, 0, 1, 0, 0, D, D]


def test_interleave_spreads_each_device():
    assert mirror.interleave([1, 2]) == [1, 0, 1]
    assert mirror.interleave([2, 1]) == [0, 1, 0]
    assert mirror.interleave([2, 2]) == [0, 1, 0, 1]


def test_centroids_by_hand():
    # slots 0 and 1 hold device 0, slot 2 device 1
    assert mirror.centroids([0, 0, 1]) == {0: 0.5, 1: 2.0}
    assert mirror.centroids([D, 1, 0, 0, 1, D]) == {0: 2.5, 1: 2.5}


@pytest.mark.parametrize("counts, dummies, message", [
    ([2],        1,    "at least two devices"),
    ([],         1,    "at least two devices"),
    ([0, 2],     1,    "fingers of 1 or more"),
    ([2, 1.0],   1,    "fingers of 1 or more"),
    ([2, "2"],   1,    "fingers of 1 or more"),
    ([2, 2],     -1,   "0 or more"),
    ([2, 2],     None, "0 or more"),
    ([1, 1],     1,    "odd finger counts"),
    ([1, 2, 3],  1,    "devices 0, 2 have odd"),
])
def test_mirror_pattern_bad_parameters_fail(counts, dummies, message):
    with pytest.raises(ValueError, match=message):
        mirror.pattern(counts, dummies)


# ------------------------------------------------------------- half fingers --

@pytest.mark.parametrize("counts", [(1, 1), (1, 1, 1), (3, 1), (1, 3), (1, 2, 3)])
def test_placement_halves_odd_counts(counts):
    order, width = mirror.placement(list(counts), 2.0, 1)
    assert width == 1.0
    assert_common_centroid(order, [2 * count for count in counts], 1)


@pytest.mark.parametrize("counts", [(1, 2, 2), (2, 2, 1), (1, 4), (2, 2)])
def test_placement_keeps_full_fingers(counts):
    order, width = mirror.placement(list(counts), 2.0, 1)
    assert width == 2.0
    assert order == mirror.pattern(list(counts), 1)


@pytest.mark.parametrize("width, half", [(0.6, 0.3), (0.62, 0.31), (4.0, 2.0)])
def test_halve_at_and_above_the_limits(width, half):
    assert mirror.halve(width) == half


@pytest.mark.parametrize("width", [0.58, 0.5, 0.61, 0.63])
def test_halve_below_the_limit_or_off_grid_fails(width):
    with pytest.raises(ValueError, match="cannot be split"):
        mirror.halve(width)


# -------------------------------------------------------------------- nets --

def group_of(devices, kind="nmos"):
    names = ("d", "g", "s", "b")
    return {"name": "probe", "type": kind,
            "devices": [dict(zip(names, nets), name=f"M{index}") for index, nets in enumerate(devices)]}


def test_nets_tie_the_body_source_to_the_ring():
    group = group_of([("G", "G", "VSS", "VSS"), ("D1", "G", "VSS", "VSS")])
    assert mirror.nets(group) == (["G"], ["D1"])
    group = group_of([("G", "G", "S", "VDD"), ("D1", "G", "S", "VDD")], "pmos")
    assert mirror.nets(group) == (["G"], ["S", "D1"])


@pytest.mark.parametrize("devices, message", [
    ([("G", "VSS", "S", "VSS"), ("D1", "VSS", "S", "VSS")], "gate on the body rail"),
    ([("G", "G", "S", "VSS"), ("G", "H", "S", "VSS")],      "is a gate and a plain drain"),
])
def test_nets_bad_routes_fail(devices, message):
    with pytest.raises(ValueError, match=message):
        mirror.nets(group_of(devices))


# ----------------------------------------------------------- binary mirror --

def test_binary_weights():
    assert binary_mirror.weights(4) == [1, 1, 2, 4, 8]
    assert binary_mirror.weights(1) == [1, 1]


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_binary_weights_bad_bits_fail(bits):
    with pytest.raises(ValueError, match="bits of 1 or more"):
        binary_mirror.weights(bits)


@pytest.mark.parametrize("units", [
    [5, 1, 1, 2, 4, 8], [1, 1, 2, 4, 8, 5], [1, 1, 2], [2, 1, 1], [1, 1],
])
def test_binary_pattern_shares_centroid(units):
    order = binary_mirror.pattern(units, 1)
    assert len(order) == 2 * sum(units) + 2
    assert_common_centroid(order, [2 * count for count in units], 1)


def test_binary_pattern_by_hand():
    # unit, bit 0 and bit 1: 2, 2 and 4 half fingers
    assert binary_mirror.pattern([1, 1, 2], 1) == [D, 2, 0, 1, 2, 2, 1, 0, 2, D]


def binary_group(units, diodes=1):
    devices = [(f"D{index}", "G", "S", "VSS") for index in range(len(units))]
    devices = [("G", "G", "S", "VSS")] * diodes + devices
    group = group_of(devices)
    for device, count in zip(group["devices"], [5] * diodes + units):
        device["fingers"] = count
    return group


@pytest.mark.parametrize("units, diodes, bits", [([1, 1, 2, 4, 8], 1, 4), ([1, 1], 0, 1), ([1, 1, 2], 0, 2)])
def test_binary_bits(units, diodes, bits):
    assert binary_mirror.bits(binary_group(units, diodes)) == bits


@pytest.mark.parametrize("units, diodes, message", [
    ([1, 2, 4],    1, "1, 1, 2, 4"),
    ([1, 1, 4],    1, "1, 1, 2, 4"),
    ([1, 1, 2, 1], 1, "1, 1, 2, 4"),
    ([2, 1, 1],    1, "1, 1, 2, 4"),
    ([1],          1, "1, 1, 2, 4"),
    ([1, 1, 2],    2, "at most one input diode"),
])
def test_binary_bad_arrays_fail(units, diodes, message):
    with pytest.raises(ValueError, match=message):
        binary_mirror.bits(binary_group(units, diodes))


# ------------------------------------------------------------- triode pair --

@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_triode_pattern_shares_centroid(fingers):
    order = triode_pair.pattern(fingers, 1)
    assert order == cc_pair.pattern(fingers, fingers, 1)
    assert_common_centroid(order, [fingers, fingers], 1)


def test_triode_pattern_by_hand():
    assert triode_pair.pattern(2, 1) == [D, 1, 0, 0, 1, D]


@pytest.mark.parametrize("fingers, dummies", [(1, 1), (3, 1), (0, 1), (2.0, 1), (2, -1)])
def test_triode_pattern_bad_parameters_fail(fingers, dummies):
    with pytest.raises(ValueError):
        triode_pair.pattern(fingers, dummies)


def triode_group(first=("OUTP", "VC", "REF", "VSS"), second=("OUTN", "VC", "REF", "VSS"), kind="nmos", fingers=(2, 2)):
    group = group_of([first, second], kind)
    for device, count in zip(group["devices"], fingers):
        device["fingers"] = count
    return group


def test_triode_check_passes_a_pair():
    triode_pair.check(triode_group())


@pytest.mark.parametrize("group, message", [
    (triode_group(kind="pmos"),                          "is nmos"),
    (triode_group(fingers=(2, 4)),                       "same fingers"),
    (triode_group(fingers=(4, 2)),                       "same fingers"),
    (triode_group(second=("OUTN", "VB", "REF", "VSS")),  "share one gate"),
    (triode_group(second=("OUTN", "VC", "REF2", "VSS")), "share one gate"),
    (triode_group(second=("OUTP", "VC", "REF", "VSS")),  "both devices drain"),
    (triode_group(first=("OUTP", "VC", "VSS", "VSS"),
                  second=("OUTN", "VC", "VSS", "VSS")),  "only the body"),
])
def test_triode_check_bad_pairs_fail(group, message):
    with pytest.raises(ValueError, match=message):
        triode_pair.check(group)
