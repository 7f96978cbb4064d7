# ---------------------------------------------------------------------------
# sizing.py   reads and checks the sizing file
# ---------------------------------------------------------------------------

import pathlib

from potwell import tables

SIZING = pathlib.Path(__file__).with_name("sizing.toml")

GENERATORS = {"guard_ring", "cc_pair", "cccii_loop", "mirror", "triode_pair", "binary_mirror",
              "cccii", "active_res", "bias_gen", "ccia"}
BLOCKS     = {"cccii", "active_res", "bias_gen"}   # groups name their kind, lone devices allowed
TOPS       = {"ccia"}                              # built of instances of other cells alone
KINDS      = {"pair", "mirror", "binary", "triode"}
IMPLIED    = {"cc_pair": "pair", "cccii_loop": "pair", "mirror": "mirror",
              "binary_mirror": "binary", "triode_pair": "triode"}
ARRAYS     = {"mirror", "binary"}   # kinds of two or more devices
ONE_GROUP  = {"cc_pair", "mirror", "triode_pair", "binary_mirror"}
TYPES      = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
RINGS      = {"ptap", "ntap"}
TERMINALS  = ("d", "g", "s", "b")
BODY       = {"nmos": "VSS", "pmos": "VDD"}


class SizingError(ValueError):
    """An entry of the sizing file is missing or garbled."""


# ----------------------------------------------------------------- helpers --

def _need(entry, key, kind, where):
    if key not in entry:
        raise SizingError(f"{where}: missing '{key}'")
    value = entry[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{where}: '{key}' must be a positive number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SizingError(f"{where}: '{key}' must be a whole number of 0 or more, not {value!r}")
        return value
    if kind is str:
        if not isinstance(value, str) or not value.strip() or any(c.isspace() for c in value):
            raise SizingError(f"{where}: '{key}' must be a name without spaces, not {value!r}")
        return value
    if kind is dict:
        if not isinstance(value, dict):
            raise SizingError(f"{where}: '{key}' must be a table, not {value!r}")
        return value
    if kind is list:
        if not isinstance(value, list) or not value:
            raise SizingError(f"{where}: '{key}' must be a list that is not empty, not {value!r}")
        return value
    raise TypeError(kind)


def _names(values, where, key):
    for value in values:
        if not isinstance(value, str) or not value or any(c.isspace() for c in value):
            raise SizingError(f"{where}: '{key}' holds {value!r}, which is not a name")
    if len(set(values)) != len(values):
        raise SizingError(f"{where}: '{key}' repeats a name")
    return list(values)


# ------------------------------------------------------------------- check --

def _check_cell(entry, index):
    where = f"cell {index + 1}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: not a table")
    name = _need(entry, "name", str, where)
    where = f"cell {name}"
    generator = _need(entry, "generator", str, where)
    if generator not in GENERATORS:
        raise SizingError(f"{where}: unknown generator {generator!r} (known: {', '.join(sorted(GENERATORS))})")
    ports = _names(_need(entry, "ports", list, where), where, "ports")
    rings = _names(_need(entry, "rings", list, where), where, "rings")
    for ring in rings:
        if ring not in RINGS:
            raise SizingError(f"{where}: unknown ring {ring!r} (known: ptap, ntap)")
    if "ptap" not in rings:
        raise SizingError(f"{where}: every cell draws its own ptap ring")

    # internal nets and drawing
    nets = entry.get("nets", [])
    if not isinstance(nets, list):
        raise SizingError(f"{where}: 'nets' must be a list of names, not {nets!r}")
    nets = _names(nets, where, "nets")
    both = sorted(set(nets) & set(ports))
    if both:
        raise SizingError(f"{where}: {', '.join(both)} is declared both as a port and as an internal net")
    drawn = entry.get("drawn", True)
    if not isinstance(drawn, bool):
        raise SizingError(f"{where}: 'drawn' must be true or false, not {drawn!r}")

    cell = {"name": name, "generator": generator, "ports": ports, "rings": rings, "nets": nets,
            "drawn": drawn, "groups": [], "devices": [], "instances": []}
    if generator == "guard_ring":
        cell["devices"].append(_check_device(_need(entry, "device", dict, where), where, cell))
    elif "device" in entry:
        raise SizingError(f"{where}: a lone 'device' belongs only to a guard_ring cell")
    return cell


def _check_device(device, where, cell):
    """A lone device of a ring test instance, with its size and nets."""
    name = _need(device, "name", str, where)
    at = f"{where}, device {name}"
    kind = _need(device, "type", str, at)
    if kind not in TYPES:
        raise SizingError(f"{at}: type must be nmos or pmos, not {kind!r}")
    if kind == "pmos" and "ntap" not in cell["rings"]:
        raise SizingError(f"{at}: a pmos sits in an n-well, so the cell's rings must hold ntap")
    result = {"name": name, "type": kind, "model": TYPES[kind],
              "w": _need(device, "w", float, at), "l": _need(device, "l", float, at), "ng": 1}
    _nets(device, result, kind, at, cell)
    return result


def _nets(device, result, kind, at, cell):
    """The terminal nets: ports or internal nets of the cell, and a body its well allows."""
    nets = {terminal: _need(device, terminal, str, at) for terminal in TERMINALS}

    # A block cell may draw a pmos in an n-well of its own, tied to another
    # net; the primitives and the loop tie every n-well to VDD.
    body = nets["b"]
    if kind == "nmos" and body != BODY[kind]:
        raise SizingError(f"{at}: the body of an {kind} is {BODY[kind]}, not {body}; the hv nmos sits in the substrate")
    if kind == "pmos" and body != BODY[kind] and cell["generator"] not in BLOCKS:
        raise SizingError(f"{at}: the body of an {kind} is {BODY[kind]}, not {body}; "
                          f"only a cell of {', '.join(sorted(BLOCKS))} ties an n-well to another net")

    unknown = sorted(set(nets.values()) - set(cell["ports"]) - set(cell["nets"]))
    if unknown:
        raise SizingError(f"{at}: nets {', '.join(unknown)} are not ports of {cell['name']}")
    result.update(nets)


def _size(entry, where):
    """Fingers, finger width and length of a device that is sized on its own."""
    fingers = _need(entry, "fingers", int, where)
    if fingers < 1:
        raise SizingError(f"{where}: 'fingers' must be 1 or more")
    finger_w = _need(entry, "finger_w", float, where)
    length   = _need(entry, "l", float, where)
    if length < 0.45 or finger_w < 0.3:
        raise SizingError(f"{where}: l must be at least 0.45 um and finger_w at least 0.3 um for the hv devices")
    return {"fingers": fingers, "finger_w": finger_w, "l": length, "w": fingers * finger_w}


def _group_kind(entry, generator, where):
    """A group's kind: named in a block cell, implied by any other cell's generator."""
    if generator in BLOCKS:
        if "kind" not in entry:
            raise SizingError(f"{where}: missing 'kind' ({', '.join(sorted(KINDS))}), which every group of a {generator} cell names")
        kind = entry["kind"]
        if not isinstance(kind, str) or kind not in KINDS:
            raise SizingError(f"{where}: unknown kind {kind!r} (known: {', '.join(sorted(KINDS))})")
        return kind
    implied = IMPLIED[generator]
    if "kind" in entry and entry["kind"] != implied:
        raise SizingError(f"{where}: kind {entry['kind']!r} disagrees with its cell's generator {generator}, which holds a {implied}")
    return implied


def _check_group(entry, index, cells):
    where = f"group {index + 1}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: not a table")
    name = _need(entry, "name", str, where)
    where = f"group {name}"
    cell = _need(entry, "cell", str, where)
    if cell not in cells:
        raise SizingError(f"{where}: its cell {cell!r} is not declared")
    generator = cells[cell]["generator"]
    if generator == "guard_ring":
        raise SizingError(f"cell {cell}: a ring test instance holds its one device, not a group")
    arrangement = _group_kind(entry, generator, where)
    kind = _need(entry, "type", str, where)
    if kind not in TYPES:
        raise SizingError(f"{where}: type must be nmos or pmos, not {kind!r}")
    group = {
        "name":     name,
        "cell":     cell,
        "kind":     arrangement,
        "type":     kind,
        "model":    TYPES[kind],
        "l":        _need(entry, "l", float, where),
        "finger_w": _need(entry, "finger_w", float, where),
        "dummies":  _need(entry, "dummies", int, where),
        "rings":    _names(_need(entry, "rings", list, where), where, "rings"),
        "devices":  [],
    }
    if "ptap" not in group["rings"] or not set(group["rings"]) <= RINGS:
        raise SizingError(f"{where}: rings must hold ptap, and ntap only besides")
    if kind == "pmos" and "ntap" not in group["rings"]:
        raise SizingError(f"{where}: a pmos pair sits in an n-well, so its rings must hold ntap")
    if group["l"] < 0.45 or group["finger_w"] < 0.3:
        raise SizingError(f"{where}: l must be at least 0.45 um and finger_w at least 0.3 um for the hv devices")
    devices = _need(entry, "devices", list, where)
    if arrangement in ARRAYS and len(devices) < 2:
        raise SizingError(f"{where}: a mirror holds at least two devices, not {len(devices)}")
    if arrangement not in ARRAYS and len(devices) != 2:
        raise SizingError(f"{where}: a matched pair holds exactly two devices, not {len(devices)}")
    for device in devices:
        if not isinstance(device, dict):
            raise SizingError(f"{where}: a device is not a table")
        device_name = _need(device, "name", str, where)
        at = f"{where}, device {device_name}"
        fingers = _need(device, "fingers", int, at)
        if fingers < 1:
            raise SizingError(f"{at}: 'fingers' must be 1 or more")
        result = {"name": device_name, "fingers": fingers, "w": fingers * group["finger_w"]}
        _nets(device, result, kind, at, cells[cell])
        group["devices"].append(result)
    if len({device["b"] for device in group["devices"]}) > 1:
        raise SizingError(f"{where}: a matched row sits in one well or substrate, so its devices share one body net")
    if arrangement in ARRAYS:
        _check_array(group, arrangement, where)
        return _drawn_fingers(group, arrangement)
    first, second = group["devices"]
    if first["name"] == second["name"]:
        raise SizingError(f"{where}: both devices are named {first['name']}")
    if first["fingers"] % 2 and second["fingers"] % 2:
        raise SizingError(f"{where}: both devices have an odd finger count, so no row shares their centroid")
    if tuple(first[t] for t in TERMINALS) == tuple(second[t] for t in TERMINALS):
        raise SizingError(f"{where}: both devices have the same nets, so the group cannot be split")
    if arrangement == "triode":
        _check_triode(group, where)
    return _drawn_fingers(group, arrangement)


def halved(counts, arrangement):
    """True where the row draws each finger as two of half the width: a
    binary array, or a mirror in which more than one device has an odd count."""
    return arrangement == "binary" or (arrangement in ARRAYS and sum(count % 2 for count in counts) > 1)


def _drawn_fingers(group, arrangement):
    """Each device's ng, the fingers as the row draws them, so that the schematic
    carries the narrow-width behaviour of the drawn fingers."""
    split = 2 if halved([device["fingers"] for device in group["devices"]], arrangement) else 1
    for device in group["devices"]:
        device["ng"] = device["fingers"] * split
    return group


def _check_array(group, arrangement, where):
    """A mirror: one gate and one source, distinct drains, its diode, its ratios."""
    devices = group["devices"]
    body = BODY[group["type"]]
    names = [device["name"] for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise SizingError(f"{where}: two devices are named {name}")
    if len({device["g"] for device in devices}) != 1 or len({device["s"] for device in devices}) != 1:
        raise SizingError(f"{where}: the devices of a mirror share one gate net and one source net")
    gate, source = devices[0]["g"], devices[0]["s"]
    rails = set(BODY.values())
    if gate == source or gate in rails or (source in rails and source != body):
        raise SizingError(f"{where}: the gate {gate} must be off the source and the rails, and a source on a rail must be the body {body}")
    diodes = [device for device in devices if device["d"] == gate]
    outputs = [device for device in devices if device["d"] != gate]
    if arrangement == "mirror" and len(diodes) != 1:
        raise SizingError(f"{where}: a mirror has exactly one diode device (drain on the gate), not {len(diodes)}")
    if len(diodes) > 1:
        raise SizingError(f"{where}: an array has at most one diode device (drain on the gate), not {len(diodes)}")
    drains = [device["d"] for device in outputs]
    for drain in drains:
        if drain == source or drain in rails or drains.count(drain) > 1:
            raise SizingError(f"{where}: the drain {drain} must be its device's own, off the source and the rails")

    # ratios, and half fingers where odd counts cannot share one row's centroid
    counts = [device["fingers"] for device in devices]
    if arrangement == "binary":
        units = [device["fingers"] for device in outputs]
        if len(units) < 2 or units != [1] + [2 ** bit for bit in range(len(units) - 1)]:
            raise SizingError(f"{where}: the outputs of an array hold 1, 1, 2, 4 ... units in order, not {units}")
    if halved(counts, arrangement):
        half = group["finger_w"] / 2
        if half < 0.3 - 1e-9 or abs(half * 100 - round(half * 100)) > 1e-6:
            raise SizingError(f"{where}: finger_w {group['finger_w']:g} is drawn as two halves, each at least 0.3 um and on the 10 nm grid")


def _check_triode(group, where):
    """A triode pair: two like nmos devices with one gate and one source."""
    first, second = group["devices"]
    if group["type"] != "nmos":
        raise SizingError(f"{where}: a triode pair is nmos, not {group['type']}")
    if first["fingers"] != second["fingers"]:
        raise SizingError(f"{where}: both triode devices need the same fingers")
    if first["g"] != second["g"] or first["s"] != second["s"]:
        raise SizingError(f"{where}: the triode devices share one gate and one source")
    if "VSS" in (first["g"], first["s"], first["d"], second["d"]):
        raise SizingError(f"{where}: only the body of a triode device may sit on VSS")


def _check_lone(entry, index, cells):
    """A lone device of a block cell, sized as a group's device is."""
    where = f"device {index + 1}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: not a table")
    name = _need(entry, "name", str, where)
    where = f"device {name}"
    cell = _need(entry, "cell", str, where)
    if cell not in cells:
        raise SizingError(f"{where}: its cell {cell!r} is not declared")
    generator = cells[cell]["generator"]
    if generator not in BLOCKS:
        raise SizingError(f"{where}: its cell {cell} is a {generator} cell, and lone devices belong only to "
                          f"a cell of {', '.join(sorted(BLOCKS))}")
    where = f"cell {cell}, device {name}"
    if name in _device_names(cells[cell]):
        raise SizingError(f"{where}: the name {name} is used twice in {cell}")
    kind = _need(entry, "type", str, where)
    if kind not in TYPES:
        raise SizingError(f"{where}: type must be nmos or pmos, not {kind!r}")
    result = {"name": name, "type": kind, "model": TYPES[kind], **_size(entry, where)}
    result["ng"] = result["fingers"]
    _nets(entry, result, kind, where, cells[cell])
    return result


def _check_instance(entry, index, cells):
    """An instance of one cell inside a top cell, every port of it tied to a net."""
    where = f"instance {index + 1}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: not a table")
    name = _need(entry, "name", str, where)
    where = f"instance {name}"
    parent = _need(entry, "cell", str, where)
    if parent not in cells:
        raise SizingError(f"{where}: its cell {parent!r} is not declared")
    if cells[parent]["generator"] not in TOPS:
        raise SizingError(f"{where}: its cell {parent} is a {cells[parent]['generator']} cell, and instances "
                          f"belong only to a cell of {', '.join(sorted(TOPS))}")
    where = f"cell {parent}, instance {name}"
    child = _need(entry, "of", str, where)
    if child not in cells or child == parent or cells[child]["generator"] in TOPS:
        raise SizingError(f"{where}: {child!r} is not a cell that can be placed here")
    if name in [instance["name"] for instance in cells[parent]["instances"]]:
        raise SizingError(f"{where}: the name {name} is used twice in {parent}")
    if "m" in entry:
        raise SizingError(f"{where}: no m on an instance of a project cell; repeat the instance instead")
    nets = _need(entry, "nets", dict, where)
    ports = cells[child]["ports"]
    missing = [port for port in ports if port not in nets]
    unknown = sorted(set(nets) - set(ports))
    if missing or unknown:
        raise SizingError(f"{where}: the ports of {child} must each be tied once"
                          + (f"; untied {', '.join(missing)}" if missing else "")
                          + (f"; not ports of {child}: {', '.join(unknown)}" if unknown else ""))
    for port in ports:
        net = nets[port]
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise SizingError(f"{where}: port {port} is tied to {net!r}, which is not a name")
        if net not in cells[parent]["ports"] + cells[parent]["nets"]:
            raise SizingError(f"{where}: net {net} is neither a port nor a net of {parent}")
    return {"name": name, "of": child, "nets": [nets[port] for port in ports]}


def _device_names(cell):
    return [device["name"] for group in cell["groups"] for device in group["devices"]] + \
           [device["name"] for device in cell["devices"]]


def _tables(data, key):
    entries = data.get(key, [])
    if not isinstance(entries, list):
        raise SizingError(f"'{key}' must be a list of tables ([[{key}]])")
    return entries


def check(data):
    """The sizing file's contents, checked, as cells with their groups and lone devices."""
    if not isinstance(data, dict):
        raise SizingError("the sizing file is not a table")
    if "cell" not in data or not isinstance(data["cell"], list):
        raise SizingError("the sizing file declares no [[cell]]")
    cells = {}
    for index, entry in enumerate(data["cell"]):
        cell = _check_cell(entry, index)
        if cell["name"] in cells:
            raise SizingError(f"cell {cell['name']}: declared twice")
        cells[cell["name"]] = cell

    # groups
    seen = set()
    for index, entry in enumerate(_tables(data, "group")):
        group = _check_group(entry, index, cells)
        if group["name"] in seen:
            raise SizingError(f"group {group['name']}: declared twice")
        seen.add(group["name"])
        holder = cells[group["cell"]]
        for device in group["devices"]:
            if device["name"] in _device_names(holder):
                raise SizingError(f"group {group['name']}, device {device['name']}: "
                                  f"the name {device['name']} is used twice in {holder['name']}")
        holder["groups"].append(group)

    # lone devices
    for index, entry in enumerate(_tables(data, "device")):
        device = _check_lone(entry, index, cells)
        cells[entry["cell"]]["devices"].append(device)

    # instances
    for index, entry in enumerate(_tables(data, "instance")):
        instance = _check_instance(entry, index, cells)
        cells[entry["cell"]]["instances"].append(instance)

    for cell in cells.values():
        if cell["generator"] in TOPS and (cell["groups"] or cell["devices"] or not cell["instances"]):
            raise SizingError(f"cell {cell['name']}: a {cell['generator']} cell holds instances of other cells alone")
        if cell["generator"] in BLOCKS and not (cell["groups"] or cell["devices"]):
            raise SizingError(f"cell {cell['name']}: its generator {cell['generator']} needs a matched group or a device")
        if cell["generator"] not in BLOCKS | TOPS | {"guard_ring"} and not cell["groups"]:
            raise SizingError(f"cell {cell['name']}: its generator {cell['generator']} needs a matched group")
        if cell["generator"] in ONE_GROUP:
            if len(cell["groups"]) != 1 or cell["groups"][0]["rings"] != cell["rings"]:
                raise SizingError(f"cell {cell['name']}: a primitive cell holds one group, with the cell's own rings")
    return cells


def load(path=SIZING):
    return check(tables.read(path, "the sizing file", SizingError))


# ---------------------------------------------------------------- conveyor --

BIAS     = {"iss_source": "pmos", "iss_sink": "nmos"}
Z_MIRROR = {"top": "pmos", "bottom": "nmos"}


def _lone_devices(data, name, kinds):
    """A table of lone devices, each {type, fingers, finger_w, l} of a fixed type."""
    table = _need(data, name, dict, "the sizing file")
    result = {}
    for key, kind in kinds.items():
        entry = _need(table, key, dict, name)
        where = f"{name} {key}"
        if entry.get("type") != kind:
            raise SizingError(f"{where}: type must be {kind}, not {entry.get('type')!r}")
        result[key] = {"type": kind, "model": TYPES[kind], **_size(entry, where)}
    return table, result


def check_conveyor(data):
    """The [conveyor] table: ISS at mid code and the ISS source and sink sizes."""
    if not isinstance(data, dict):
        raise SizingError("the sizing file is not a table")
    table, result = _lone_devices(data, "conveyor", BIAS)
    return {"iss_ua": _need(table, "iss_ua", float, "conveyor"), **result}


def z_mirror_diodes(cells):
    """The diode of the conveyor's top (pmos) and bottom (nmos) Z mirror, with its size."""
    if "cccii" not in cells:
        raise SizingError("the sizing file has no cccii cell, so no Z mirror")
    groups = {group["name"]: group for group in cells["cccii"]["groups"]}
    result = {}
    for side, kind in Z_MIRROR.items():
        name = f"z_{side}"
        group = groups.get(name)
        if group is None or group["type"] != kind:
            raise SizingError(f"cell cccii: no {kind} group {name}")
        diodes = [device for device in group["devices"] if device["d"] == device["g"]]
        if len(diodes) != 1:
            raise SizingError(f"group {name}: a Z mirror has exactly one diode, not {len(diodes)}")
        diode = diodes[0]
        result[side] = {"type": kind, "model": group["model"], "fingers": diode["fingers"],
                        "finger_w": group["finger_w"], "l": group["l"], "w": diode["w"], "ng": diode["ng"]}
    return result


def conveyor(path=SIZING):
    return check_conveyor(tables.read(path, "the sizing file", SizingError))


def z_mirror(path=SIZING):
    return z_mirror_diodes(load(path))
