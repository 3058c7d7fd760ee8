import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATICS = ["circuit/enndz_core.sp", "circuit/enndz_pfd.sp", "circuit/enndz_cp.sp", "circuit/enndz_bias.sp"]
OUTPUT = os.path.join(ROOT, "build/gds/enndz_core.gds")
TOP = "enndz_core"

# layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)

# grid, in um
VIA = 0.19
WIRE = 0.24
TRACK_PITCH = 0.48
MARGIN = 0.2
BACK_GAP = 0.6
RAIL = 1.0
TAP_PITCH = 3.0
BLOCK_GAP = 2.0
CHANNEL_MARGIN = 0.6
SPINE_PITCH = 0.6
LINE_GAP = 0.8
STRAP = 2.0


# schematic reading

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[A-Za-z]*", re.I)


def evaluate(text, scope):
    text = text.strip().strip("{}'")

    def number(match):
        value = float(match.group(1))
        if match.group(2):
            value *= SUFFIXES[match.group(2).lower()]
        return repr(value)

    text = NUMBER.sub(number, text.lower())
    names = {key.lower(): value for key, value in scope.items()}
    return float(eval(text, {"__builtins__": {}}, names))


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        with open(os.path.join(ROOT, path)) as handle:
            for raw in handle:
                line = raw.strip()
                if not line or line.startswith("*"):
                    continue
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
                current = {"name": tokens[1], "ports": ports, "defaults": defaults, "instances": []}
                subcircuits[tokens[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                positional = [token for token in tokens if "=" not in token]
                params = dict(token.split("=", 1) for token in tokens if "=" in token)
                current["instances"].append({"name": positional[0], "nodes": positional[1:-1],
                                             "model": positional[-1], "params": params})
    return subcircuits


class Device:
    def __init__(self, path, model, nets, params):
        self.path = path
        self.model = model
        self.nets = nets
        self.params = params

    @property
    def kind(self):
        if self.model == "sg13_lv_nmos":
            return "nmos"
        if self.model == "sg13_lv_pmos":
            return "pmos"
        return self.model


def flatten(subcircuits, name, prefix="", netmap=None, scope=None):
    cell = subcircuits[name.lower()]
    netmap = netmap if netmap is not None else {port: port for port in cell["ports"]}
    local = {}
    for key, value in cell["defaults"].items():
        local[key] = evaluate(value, {})
    local.update(scope or {})
    devices = []

    def net(node):
        if node in netmap:
            return netmap[node]
        return prefix + node

    for instance in cell["instances"]:
        path = prefix + instance["name"]
        model = instance["model"].lower()
        values = {key: evaluate(value, local) for key, value in instance["params"].items()}
        if model in subcircuits:
            child = subcircuits[model]
            childmap = {port: net(node) for port, node in zip(child["ports"], instance["nodes"])}
            devices += flatten(subcircuits, model, path + ".", childmap, values)
        else:
            devices.append(Device(path, model, [net(node) for node in instance["nodes"]], values))
    return devices


# device geometry, in a frame with the activ's back edge on y = 0 and the channel towards +y

def um(value):
    return round(value * 1e6, 4)


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 4)


class Geometry:
    def __init__(self, device):
        self.device = device
        self.boxes = []
        self.points = []
        self.stripes = []
        kind = device.kind
        if kind in ("nmos", "pmos"):
            self.mos()
        elif kind == "rppd":
            self.resistor()
        else:
            raise ValueError("no geometry for %s (%s)" % (device.path, kind))

    def mos(self):
        device = self.device
        width, length = um(device.params["w"]), um(device.params["l"])
        fingers = int(round(device.params.get("ng", 1)))
        finger = round(width / fingers, 4)
        if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.15:
            raise ValueError("%s: finger width %.4f um is not a 10 nm step of at least 0.15 um" % (device.path, finger))
        self.pcell = (device.kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)})
        self.pcell_trans = pya.DCplxTrans(1, 0, False, MARGIN, 0)
        # the PCell puts a finger under 0.3 um in a 0.3 um band between square contact heads
        narrow = finger < 0.3
        top = 0.3 if narrow else finger
        pitch = length + (0.44 if narrow else 0.38)
        first_gate = 0.37 if narrow else 0.34
        self.height = top
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        stripe_y = 0.15 if narrow else finger - 0.15
        gate_y = top + 0.33
        for index in range(fingers + 1):
            x = MARGIN + 0.15 + index * pitch
            self.stripes.append((x, source if index % 2 == 0 else drain, stripe_y))
        last = self.stripes[-1][0]
        gate_x = last + 0.45
        centres = [MARGIN + first_gate + index * pitch + length / 2 for index in range(fingers)]
        left = min(centres[0] - 0.15, centres[0] - length / 2)
        right = max(centres[-1] + 0.15, centres[-1] + length / 2)
        self.boxes.append((GATPOLY, pya.DBox(left, top + 0.10, right, gate_y + 0.15)))
        for centre in centres:
            self.boxes.append((CONT, pya.DBox(centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)))
        self.boxes.append((METAL1, pya.DBox(centres[0] - 0.15, gate_y - 0.15, gate_x + 0.145, gate_y + 0.15)))
        self.points.append((gate, gate_x, gate_y))
        self.width = gate_x + 0.145 + MARGIN

    def resistor(self):
        device = self.device
        width, length = um(device.params["w"]), um(device.params["l"])
        self.pcell = ("rppd", {"w": "%gu" % width, "l": "%gu" % length, "b": "0"})
        # lay the resistor along the row, its contact heads at both ends
        self.pcell_trans = pya.DCplxTrans(1, 0, False, MARGIN + 0.61, 0) * pya.DCplxTrans(pya.DTrans.M45)
        self.height = width
        y = width / 2
        self.points.append((device.nets[0], MARGIN + 0.61 - 0.28, y))
        self.points.append((device.nets[1], MARGIN + 0.61 + length + 0.28, y))
        self.width = length + 1.22 + 2 * MARGIN


def dummy_of(device, supply, name):
    return Device(name, device.model, [supply, supply, supply, supply], dict(device.params))


# rows, channels and tracks

class Placement:
    def __init__(self, device, x, flip):
        self.device = device
        self.geometry = Geometry(device)
        self.x = x
        self.flip = flip


class Row:
    def __init__(self, name, kind, supply, facing):
        self.name = name
        self.kind = kind
        self.supply = supply
        self.facing = facing
        self.placements = []
        self.base = None

    @property
    def sign(self):
        return 1 if self.facing == "up" else -1

    def add(self, device, x, flip=False):
        self.placements.append(Placement(device, x, flip))
        placed.add(device.path)

    def height(self):
        return max([p.geometry.height for p in self.placements] + [0.5])

    def extent(self):
        return (min(p.x for p in self.placements), max(p.x + p.geometry.width for p in self.placements))

    def lift(self, placement):
        # a short device in a pfd row sits against the channel, so its stubs stay short
        return self.height() - placement.geometry.height if self.name.startswith("pfd") else 0.0

    def trans(self, placement):
        x, width = placement.x, placement.geometry.width
        base = snap((self.base or 0.0) + self.sign * self.lift(placement), 0.005)
        if placement.flip:
            return pya.DCplxTrans(1, 180, self.sign > 0, x + width, base)
        return pya.DCplxTrans(1, 0, self.sign < 0, x, base)

    def points(self, gates=True):
        # channel connections as (net, x, y)
        result = []
        for placement in self.placements:
            trans = self.trans(placement)
            geometry = placement.geometry
            terminals = [(net, x, y) for net, x, y in geometry.points] if gates else []
            terminals += [(net, x, y) for x, net, y in geometry.stripes if net != self.supply]
            for net, x, y in terminals:
                point = trans * pya.DPoint(x, y)
                result.append((net, round(point.x, 4), round(point.y, 4)))
        return result


def fill_row(row, entries, left=(), right=()):
    # entries as (device, flip) from left to right, centred on the axis, then left and right beyond its ends
    x = snap(-sum(Geometry(device).width for device, _ in entries) / 2)
    x -= sum(Geometry(device).width for device, _ in left)
    for device, flip in list(left) + list(entries) + list(right):
        row.add(device, snap(x, 0.005), flip)
        x += Geometry(device).width


class Channel:
    def __init__(self, name, lower, upper, order):
        self.name = name
        self.lower = lower
        self.upper = upper
        self.order = order
        self.tracks = {}

    def nets(self):
        seen = []
        for row in (self.lower, self.upper):
            for net, _, _ in row.points():
                if net not in seen:
                    seen.append(net)
        return seen


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.cells = {}

    def box(self, layer, box):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(pya.DBox(box.left, box.bottom, box.right, box.top))

    def rect(self, layer, left, bottom, right, top):
        self.box(layer, pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def pcell(self, name, params, trans):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), trans))

    def label(self, name, x, y, half=0.12):
        self.pad(METAL3_PIN, x, y, half, half)
        index = self.layout.layer(*METAL3_PIN)
        self.top.shapes(index).insert(pya.DText(name, pya.DTrans(x, y)))


def draw_row(drawing, row):
    if row.kind == "pmos":
        # one implant over the whole row, so rows of unequal height leave no notches
        left, right = row.extent()
        drawing.rect(PSD, left, row.base - row.sign * 0.3, right, row.base + row.sign * (row.height() + 0.3))
    for placement in row.placements:
        trans = row.trans(placement)
        geometry = placement.geometry
        drawing.pcell(geometry.pcell[0], geometry.pcell[1], trans * geometry.pcell_trans)
        for layer, box in geometry.boxes:
            drawing.box(layer, box.transformed(trans))
        terminals = list(geometry.points)
        for x, net, y in geometry.stripes:
            if net == row.supply:
                back = -row.lift(placement) - BACK_GAP - 0.3
                drawing.box(METAL1, pya.DBox(x - 0.08, back, x + 0.08, 0.05).transformed(trans))
            else:
                terminals.append((net, x, y))
        for net, x, y in terminals:
            # the landing pad grows towards the rail, so a narrow finger still meets the Metal1 area rule
            drawing.box(METAL1, pya.DBox(x - 0.105, y - 0.285, x + 0.105, y + 0.145).transformed(trans))
            point = trans * pya.DPoint(x, y)
            drawing.via(VIA1, point.x, point.y)
            if row.sign < 0:
                drawing.pad(METAL2, point.x, point.y, WIRE / 2, 0.31)
                drawing.via(VIA2, point.x, point.y)
                drawing.pad(METAL3, point.x, point.y, WIRE / 2, 0.31)
                drawing.via(VIA3, point.x, point.y)


def shield(supply, index):
    return "%s shield %d" % (supply, index)


def shield_supply(net):
    return net.split()[0] if " shield " in net else None


def order_nets(nets, order):
    first = [net for net in order if net in nets or shield_supply(net) or not net]
    return first + [net for net in nets if net not in order]


# schematic

subcircuits = read_subcircuits(SCHEMATICS)
devices = flatten(subcircuits, "enndz_core")
by_path = {device.path: device for device in devices}
for device in devices:
    if device.kind == "nmos" and device.nets[3] != "VSS" or device.kind == "pmos" and device.nets[3] != "VDD":
        raise ValueError("%s: bulk on %s" % (device.path, device.nets[3]))

pfd_devices = [device for device in devices if device.path.startswith("xpfd.")]
pfd_nets = {net for device in pfd_devices for net in device.nets}
placed = set()


# pfd, two mirrored halves and the shared logic on the axis

SIDE = re.compile(r"^x(up|dn)(?=_|$)", re.I)


def side_of(path):
    match = SIDE.match(path.split(".")[1])
    return match.group(1).lower() if match else "shared"


def side_free(name):
    return SIDE.sub("xside", name)


def gate_key(path):
    # column and slot of a device, named the same on both sides
    parts = path.split(".")[1:]
    if side_of(path) == "shared":
        return parts[0], ".".join(parts[1:])
    return ".".join([side_free(parts[0])] + parts[1:2]), ".".join(parts[2:])


SIDE_TOKEN = re.compile(r"(?<![a-z])(up|dn)(?=b?(_|$))", re.I)


def mirror_name(net):
    return SIDE_TOKEN.sub(lambda match: "dn" if match.group(1).lower() == "up" else "up", net)


def net_key(net):
    # a net of one side and its counterpart, whether inside the side instances or named up_ and dn_ beside them
    parts = net.split(".")
    if len(parts) >= 3 and parts[0] == "xpfd" and side_of(net) != "shared":
        return ".".join([side_free(parts[1])] + parts[2:])
    if len(parts) == 2 and parts[0] == "xpfd" and mirror_name(net) != net and mirror_name(net) in pfd_nets:
        return SIDE_TOKEN.sub("side", net)
    return None


def flood(instances, seeds, stop):
    # unnamed gates reached from a pair's gate nets, with their distance in gates
    reached = {}
    frontier = list(seeds)
    seen = set(frontier)
    distance = 0
    while frontier:
        following = []
        for net in frontier:
            for name, nets in instances.items():
                if name in reached or net not in nets or SIDE.match(name):
                    continue
                reached[name] = distance
                for other in nets - stop:
                    if other not in seen:
                        seen.add(other)
                        following.append(other)
        frontier = following
        distance += 1
    return reached


# the switch drivers may sit in enndz_pfd itself, so they are told apart by what they drive
instances = {}
for device in pfd_devices:
    instances.setdefault(device.path.split(".")[1], set()).update(device.nets[:3])
stop = {"VDD", "VSS"} | set(subcircuits["enndz_core"]["ports"])
reach = {side: flood(instances, nets, stop) for side, nets in (("up", ["UP", "UPB"]), ("dn", ["DN", "DNB"]))}
own_side = {}
for side, other in (("up", "dn"), ("dn", "up")):
    for name, distance in reach[side].items():
        if name not in reach[other]:
            own_side[name] = (side, distance)

groups = {"up": {}, "dn": {}, "shared": {}}
own_gates = {"up": {}, "dn": {}}
for device in pfd_devices:
    instance = device.path.split(".")[1]
    if instance in own_side:
        own_gates[own_side[instance][0]].setdefault(instance, []).append(device)
        continue
    gate, key = gate_key(device.path)
    groups[side_of(device.path)].setdefault(gate, []).append((key, device))

side_gates = list(groups["up"])
side_gates += [gate for gate in groups["dn"] if gate not in side_gates]


def slot_widths(gate, kind):
    widths = {}
    for side in ("up", "dn"):
        for key, device in groups[side].get(gate, []):
            if device.kind == kind:
                widths[key] = max(widths.get(key, 0), Geometry(device).width)
    return widths


# pfd levels from the pump upwards, each a row pair with its own channel
# the drivers and sense stages form the first level; each later level lists its shared gates from left to
# right and its side gates from the axis outwards, and a gate the table does not name joins the top level
LEVELS = [
    ["Xrst", "Xarm", "Xarmi", "Xq", "Xqi", "Xoff", "XMtn", "XMtp"],
    ["Xc1", "Xc2", "Xc3", "Xc4", "Xc5", "Xclear",
     "Xclrb", "Xkeep", "Xkeepi", "Xclk", "Xclkb", "Xkarm", "Xkarmb"],
    ["Xany", "Xw1", "Xw2", "Xw3", "Xw4", "Xw5", "Xstretch", "Xselb",
     "Xsel_a", "Xsel_b"],
]
AXIS_GAP = 1.0
DRIVER_GAP = 2.0


def bare(gate):
    return gate.split(".")[-1] if gate.startswith("xside.") else gate


def level_of(gate):
    for index, names in enumerate(LEVELS):
        if bare(gate) in names:
            return index + 1
    return len(LEVELS)


def table_order(gate):
    names = LEVELS[level_of(gate) - 1]
    return names.index(bare(gate)) if bare(gate) in names else len(names)


levels = []
for index in range(len(LEVELS) + 1):
    levels.append({"nmos": Row("pfd_n%d" % index, "nmos", "VSS", "up"),
                   "pmos": Row("pfd_p%d" % index, "pmos", "VDD", "down")})

shared_by_level = {}
for gate, members in sorted(groups["shared"].items(), key=lambda item: table_order(item[0])):
    shared_by_level.setdefault(level_of(gate), []).append((gate, members))
side_by_level = {}
for gate in sorted(side_gates, key=table_order):
    side_by_level.setdefault(level_of(gate), []).append(gate)


def place_shared(rows_of, columns):
    widths = []
    for gate, members in columns:
        widths.append(max(sum(Geometry(d).width for _, d in members if d.kind == kind) for kind in rows_of))
    x = snap(-sum(widths) / 2)
    for (gate, members), width in zip(columns, widths):
        for kind, row in rows_of.items():
            offset = x
            for _, device in members:
                if device.kind == kind:
                    row.add(device, snap(offset, 0.005))
                    offset += Geometry(device).width
        x += width
    return sum(widths)


def add_on_side(row, device, offset, sign):
    # the dn half lies right of the axis, the up half is its mirror image on the left
    if sign > 0:
        row.add(device, snap(offset, 0.005))
    else:
        row.add(device, snap(-offset - Geometry(device).width, 0.005), flip=True)


def place_mirrored(rows_of, gates, x):
    for gate in gates:
        width = 0
        for kind, row in rows_of.items():
            slots = slot_widths(gate, kind)
            offset = x
            for key, slot in slots.items():
                for side, sign in (("dn", 1), ("up", -1)):
                    for member_key, device in groups[side].get(gate, []):
                        if member_key == key and device.kind == kind:
                            add_on_side(row, device, offset, sign)
                offset += slot
            width = max(width, offset - x)
        x += width
    return x


def place_own(rows_of, x):
    # per-side gates, the last stage nearest the axis and so nearest the switch pairs below
    for side, sign in (("dn", 1), ("up", -1)):
        offset = x
        order = sorted(own_gates[side], key=lambda name: own_side[name][1])
        for name in order:
            members = own_gates[side][name]
            width = 0
            for kind, row in rows_of.items():
                column = offset
                for device in members:
                    if device.kind == kind:
                        add_on_side(row, device, column, sign)
                        column += Geometry(device).width
                width = max(width, column - offset)
            offset += width


for index, rows_of in enumerate(levels):
    shared_width = place_shared(rows_of, shared_by_level.get(index, []))
    gap = DRIVER_GAP if index == 0 else AXIS_GAP
    x = place_mirrored(rows_of, side_by_level.get(index, []), snap(shared_width / 2 + gap))
    if index == 0:
        place_own(rows_of, x)
levels = [rows_of for rows_of in levels if rows_of["nmos"].placements or rows_of["pmos"].placements]
for rows_of in levels:
    for row in rows_of.values():
        if not row.placements:
            raise ValueError("%s holds no device, so its level cannot be drawn" % row.name)


local_order = []
for device in pfd_devices:
    for net in device.nets[:3]:
        key = net_key(net)
        if key is not None and key not in local_order:
            local_order.append(key)


def terminal_spans(channel):
    # x extent of each net, and its terminals on the upper row less those on the lower
    spans = {}
    lean = {}
    for row, weight in ((channel.lower, -1), (channel.upper, 1)):
        base = row.base
        row.base = 0.0 if base is None else base
        for net, x, _ in row.points():
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            lean[net] = lean.get(net, 0) + weight
        row.base = base
    return spans, lean


def upward(lines, lean):
    # lines whose nets mostly serve the upper row lie nearer to it, which shortens the stubs
    return sorted(lines, key=lambda line: sum(lean[net] for net in line) / len(line))


def separate(a, b):
    return a[1] + LINE_GAP < b[0] or b[1] + LINE_GAP < a[0]


def pack(units, spans):
    # left-edge packing, a unit joins the first line where its tracks keep clear of the others
    lines = []
    for unit in sorted(units, key=lambda unit: min(spans[net][0] for net in unit)):
        for line in lines:
            if all(separate(spans[a], spans[b]) for a in unit for b in line):
                line.extend(unit)
                break
        else:
            lines.append(list(unit))
    return lines


partner = {"UP": "UPB", "UPB": "UP", "DN": "DNB", "DNB": "DN"}
POST_OFFSET = 0.6


def supply_row(channel, net):
    supply = shield_supply(net) or net
    return channel.lower if channel.lower.supply == supply else channel.upper


def post_x(row, side):
    left, right = row.extent()
    return snap(left - POST_OFFSET, 0.005) if side < 0 else snap(right + POST_OFFSET, 0.005)


def supply_segments(channel, net, xs):
    # a supply in a pfd channel reaches the rail of its own row just past the row's end on each side it serves,
    # so no tie-off runs across the level
    row = supply_row(channel, net)
    segments = []
    for side in (-1, 1):
        served = [x for x in xs if x * side >= 0]
        if served:
            post = post_x(row, side)
            segments.append((min(served + [post]), max(served + [post]), post))
    return segments


def pfd_track_slots(channel, nets):
    # a side's own net shares its line with its mirror image, so the halves pack alike
    head = [[shield("VDD", 3)], [], ["UP"], [], ["UPB"], [], [shield("VDD", 4)]]
    tail = [[shield("VSS", 3)], [], ["DNB"], [], ["DN"], [], [shield("VSS", 4)]]
    middle = [net for net in nets if net not in partner]
    spans, lean = terminal_spans(channel)
    for net in nets:
        low, high = spans[net]
        if net in rise_x:
            low, high = min(low, rise_x[net]), max(high, rise_x[net])
        if net in ("VDD", "VSS"):
            xs = [x for row in (channel.lower, channel.upper) for other, x, _ in row.points() if other == net]
            segments = supply_segments(channel, net, xs)
            low, high = min(segment[0] for segment in segments), max(segment[1] for segment in segments)
        spans[net] = (low, high)
    local = {}
    for net in middle:
        if net_key(net) is not None:
            local.setdefault(net_key(net), []).append(net)
    units = []
    for key in local_order:
        members = sorted(local.get(key, []))
        if len(members) == 2 and not separate(spans[members[0]], spans[members[1]]):
            units += [[net] for net in members]
        elif members:
            units.append(members)
    mirrored = upward(pack(units, spans), lean)
    shared = upward(pack([[net] for net in middle if net_key(net) is None], spans), lean)
    up = [net for net in ("UP", "UPB") if net in nets]
    dn = [net for net in ("DN", "DNB") if net in nets]
    if not up and not dn:
        return mirrored + shared
    if not dn:
        return head + mirrored + shared
    if not up:
        return mirrored + shared + tail
    # the two pairs share their lines when they meet no driver or reset gate of the other side
    if max(spans[net][1] for net in up) + LINE_GAP < min(spans[net][0] for net in dn):
        return [a + b for a, b in zip(head, tail)] + mirrored + shared
    return head + mirrored + shared + tail


# charge pump and bias mirror, placed from tables

def pick(*paths):
    absent = [path for path in paths if path not in by_path]
    if absent:
        raise ValueError("the pump table names devices the schematic does not hold: " + ", ".join(absent))
    return [by_path[path] for path in paths]


def size(device):
    return (device.kind, device.params.get("w"), device.params.get("l"), device.params.get("ng", 1))


def described(device):
    kind, width, length, fingers = size(device)
    return "%s w=%gu l=%gu ng=%g" % (kind, um(width), um(length), fingers)


def check_units(reference, *units):
    # a common-centroid row and a switch pair only balance with equal units
    for unit in units:
        if any(a != b and not (isinstance(a, float) and isinstance(b, float) and abs(a - b) <= 1e-3 * abs(b))
               for a, b in zip(size(unit), size(reference))):
            raise ValueError("%s (%s) differs from %s (%s), which the pump table draws as the same unit"
                             % (unit.path, described(unit), reference.path, described(reference)))


def check_halves(reference, first, second):
    # a unit drawn in two halves keeps the unit's finger width and length, and both halves share their nets
    halved = dict(reference.params, w=reference.params["w"] / 2, ng=reference.params.get("ng", 1) / 2)
    check_units(Device(reference.path + " halved", reference.model, reference.nets, halved), first, second)
    if first.nets != second.nets:
        raise ValueError("%s and %s are drawn as halves of one unit, but connect to %s and %s"
                         % (first.path, second.path, " ".join(first.nets), " ".join(second.nets)))


def check_net(device, terminal, net):
    if device.nets[terminal] != net:
        raise ValueError("%s: the pump table expects %s on terminal %d, the schematic has %s"
                         % (device.path, net, terminal, device.nets[terminal]))


def mirrored(left, centre, right, supply, unit):
    # dummy units close each end, the left half is drawn flipped
    row = [(dummy_of(unit, supply, "dummy_left_" + unit.path), True)]
    row += [(device, True) for device in left]
    row += [(device, False) for device in centre]
    row += [(device, False) for device in right]
    row += [(dummy_of(unit, supply, "dummy_right_" + unit.path), False)]
    return row


def unit_paths(kind):
    return ["xcp.X%s%d" % (kind, index) for index in range(10)]


p_sources = pick(*unit_paths("PS"))
p_cascodes = pick(*unit_paths("PC"))
n_cascodes = pick(*unit_paths("NC"))
n_sources = pick(*unit_paths("NS"))
p_pair = pick("xcp.XPOUT", "xcp.XPDUM")
n_pair = pick("xcp.XNOUT", "xcp.XNDUM")
bias_p = pick("xbias.XPS", "xbias.XPC")
bias_n = {name: pick("xbias.%s_a" % name, "xbias.%s_b" % name)
          for name in ("XNSO", "XNS", "XNSP", "XNCO", "XNC", "XNCP")}
resistors = pick("xbias.XRI", "xbias.XRN", "xbias.XRP")
capacitor = pick("xcp.XCDUM")[0]

check_units(p_sources[0], *(p_sources[1:] + bias_p[:1]))
check_units(p_cascodes[0], *(p_cascodes[1:] + bias_p[1:]))
check_units(n_sources[0], *n_sources[1:])
check_units(n_cascodes[0], *n_cascodes[1:])
for name in ("XNSO", "XNS", "XNSP"):
    check_halves(n_sources[0], *bias_n[name])
for name in ("XNCO", "XNC", "XNCP"):
    check_halves(n_cascodes[0], *bias_n[name])
check_units(p_pair[0], p_pair[1])
check_units(n_pair[0], n_pair[1])
for device, net in ((p_pair[0], "CPOUT"), (p_pair[1], "DUMMY"), (n_pair[0], "CPOUT"), (n_pair[1], "DUMMY")):
    check_net(device, 0, net)
for device, net in ((p_pair[0], "UPB"), (p_pair[1], "UP"), (n_pair[0], "DN"), (n_pair[1], "DNB")):
    check_net(device, 1, net)
for resistor in resistors:
    if resistor.kind != "rppd":
        raise ValueError("%s: the pump table draws an rppd, the schematic has %s" % (resistor.path, resistor.kind))
if capacitor.kind != "cap_cmim":
    raise ValueError("%s: the pump table draws a cap_cmim, the schematic has %s" % (capacitor.path, capacitor.kind))

row1 = Row("p_source", "pmos", "VDD", "down")
row2 = Row("p_cascode", "pmos", "VDD", "up")
row3 = Row("n_cascode", "nmos", "VSS", "down")
row4 = Row("n_source", "nmos", "VSS", "up")


def halves(names, index):
    return [bias_n[name][index] for name in names]


# the nmos reference and its output into the pmos reference are split about the axis, the ota sink beside them
table = {
    row1: mirrored(p_sources[:5], [bias_p[0]], p_sources[5:], "VDD", p_sources[0]),
    row2: mirrored(p_cascodes[:5] + [p_pair[0]], [bias_p[1]], [p_pair[1]] + p_cascodes[5:], "VDD", p_cascodes[0]),
    row3: mirrored(n_cascodes[:5] + halves(("XNCO", "XNC", "XNCP"), 0) + [n_pair[0]], [],
                   [n_pair[1]] + halves(("XNCP", "XNC", "XNCO"), 1) + n_cascodes[5:], "VSS", n_cascodes[0]),
    row4: mirrored(n_sources[:5] + halves(("XNSO", "XNS", "XNSP"), 0), [],
                   halves(("XNSP", "XNS", "XNSO"), 1) + n_sources[5:], "VSS", n_sources[0]),
}
# the resistors lie beyond the dummies, so they leave the unit rows centred
row_ends = {row3: ([(resistors[0], False), (resistors[1], False)], [(resistors[2], False)])}
for row, entries in table.items():
    fill_row(row, entries, *row_ends.get(row, ((), ())))
placed.add(capacitor.path)

missing = [device.path for device in devices if device.path not in placed]
if missing:
    raise ValueError("devices with no place in the layout: " + ", ".join(missing))

# track order from the bottom of each channel
# the output pair sits next to its own switch row, and each switch-gate pair lies between two supply tracks,
# so both wires of a pair have the same neighbours
# an empty track ("") on each side of a gate wire keeps its coupling, and with it the switch-gate load, low
pump_channels = [
    Channel("p_pump", row2, row1, ["CPOUT", "DUMMY", "xcp.pswitch", "xcp.psource", "xbias.pinput", "VBPC", "VBP",
                                   "VDD", "", "UPB", "", "UP", "", shield("VDD", 5)]),
    Channel("n_pump", row4, row3, [shield("VSS", 5), "", "DN", "", "DNB", "", "VSS", "VBN", "VBNC", "xcp.nsource",
                                   "xbias.ninput", "xbias.npoutput", "xbias.notaoutput", "VBP", "VBPC", "OTA_BIAS",
                                   "IREF", "xcp.nswitch", "CPOUT", "DUMMY"]),
]
level_channels = [Channel("pfd%d" % index, rows_of["nmos"], rows_of["pmos"], None)
                  for index, rows_of in enumerate(levels)]
channels = level_channels + pump_channels
blocks = [pump_channels[1], pump_channels[0]] + level_channels

# pump nets join their channels on Metal2 spines outside the rows, inner first
left_spines = ["CPOUT", "VBP"]
right_spines = ["DUMMY", "VBPC"]
matched = ["UP", "UPB", "DN", "DNB"]
equal_length = [["UP", "UPB"], ["DN", "DNB"], ["CPOUT", "DUMMY"]]
channel_nets = {}
for channel in channels:
    for net in channel.nets():
        channel_nets.setdefault(net, []).append(channel)
rises = []
for net, found in channel_nets.items():
    if len(found) < 2 or net in ("VDD", "VSS") or net in left_spines + right_spines:
        continue
    if any(channel in level_channels for channel in found):
        rises.append(net)
    else:
        left_spines.append(net)
left_spines = [net for net in left_spines if len(channel_nets.get(net, [])) > 1]
right_spines = [net for net in right_spines if len(channel_nets.get(net, [])) > 1]
spines = left_spines + right_spines
# gate wires are placed first, so the other rises keep clear of them
rises.sort(key=lambda net: net not in matched)


mirror_of = {}
for net in rises:
    for other in rises:
        if other != net and net_key(net) is not None and net_key(net) == net_key(other):
            mirror_of[net] = other


def terminal_xs(channel, net):
    return [x for row in (channel.lower, channel.upper) for other, x, _ in row.points() if other == net]


# a rise joins a pfd net's tracks in different channels on Metal5, straight over rows and channels;
# it starts where the extra track it needs lies in the emptier channels, weighed by their net counts,
# except that a gate wire's drop starts halfway between its driver and its switch
rise_x = {}
for net in rises:
    found = [(min(terminal_xs(channel, net)), max(terminal_xs(channel, net)), len(channel.nets()))
             for channel in channel_nets[net]]
    middle = (max(low for low, _, _ in found) + min(high for _, high, _ in found)) / 2
    if net in matched:
        rise_x[net] = snap(middle, 0.05)
        continue

    def extra(x):
        return sum(weight * max(low - x, x - high, 0) for low, high, weight in found)

    ends = sorted({value for low, high, _ in found for value in (low, high)} | {middle})
    rise_x[net] = snap(min(ends, key=lambda x: (round(extra(x), 3), abs(x - middle))), 0.05)


# vertical floorplan

drawing = Drawing()
all_rows = [row for rows_of in levels for row in rows_of.values()] + [row1, row2, row3, row4]
half_width = snap(max(max(abs(value) for value in row.extent()) for row in all_rows) + 0.005)
spine_x = {}
for index, net in enumerate(left_spines):
    spine_x[net] = -(half_width + 1.0 + index * SPINE_PITCH)
for index, net in enumerate(right_spines):
    spine_x[net] = half_width + 1.0 + index * SPINE_PITCH
spines_out = half_width + 1.0 + max(len(left_spines), len(right_spines)) * SPINE_PITCH
strap_inner = spines_out + 0.6
strap_outer = strap_inner + STRAP
vdd_strap = (-strap_outer, -strap_inner)
vss_strap = (strap_inner, strap_outer)


def floorplan():
    rails = []
    wells = []
    y = 0.0
    for channel in blocks:
        lower, upper = channel.lower, channel.upper
        rails.append((lower.supply, y, y + RAIL, lower.kind))
        lower.base = snap(y + RAIL + BACK_GAP)
        nets = channel.nets()
        if channel.order is None:
            slots = pfd_track_slots(channel, nets)
        else:
            slots = [[net] for net in order_nets(nets, channel.order)]
        # a pfd channel starts just past the gate contacts, as its rows carry no pads of their own on Metal3
        lower_clear, upper_clear = (0.75, 1.0) if channel.order is None else (0.9 + CHANNEL_MARGIN,) * 2
        bottom = snap(lower.base + lower.height() + lower_clear)
        channel.tracks = {}
        for index, slot in enumerate(slots):
            for net in slot:
                if net:
                    channel.tracks[net] = snap(bottom + index * TRACK_PITCH)
        top = bottom + (len(slots) - 1) * TRACK_PITCH
        upper.base = snap(top + upper_clear + upper.height())
        rail_bottom = upper.base + BACK_GAP
        rails.append((upper.supply, rail_bottom, rail_bottom + RAIL, upper.kind))
        if lower.kind == "pmos" and upper.kind == "pmos":
            wells.append((y - 0.3, rail_bottom + RAIL + 0.3))
        elif upper.kind == "pmos":
            wells.append((upper.base - upper.height() - 0.31, rail_bottom + RAIL + 0.3))
        elif lower.kind == "pmos":
            wells.append((y - 0.3, lower.base + lower.height() + 0.31))
        y = rail_bottom + RAIL + BLOCK_GAP
    return rails, wells, y - BLOCK_GAP


RISE_SPACE = 1.0
GATE_RISE_SPACE = 1.5


def rise_span(net):
    tracks = [channel.tracks[net] for channel in channel_nets[net]]
    return min(tracks) - 0.5, max(tracks) + 0.5


def rise_clear(net, x, placed_rises):
    # the tap's Metal4 pad keeps clear of the far row's stubs, and the rise of other rises
    for channel in channel_nets[net]:
        track = channel.tracks[net]
        for other, stub_x, stub_y in channel.upper.points():
            # a rise on its own net's stub shares the stub's via, a rise beside it would make a notch
            if abs(stub_x - x) >= 0.5 or other == net and abs(stub_x - x) < 0.001:
                continue
            if channel.tracks[other] - 0.15 < track + 0.53 and stub_y + 0.15 > track - 0.53:
                return False
        if channel in level_channels and any(abs(x - post_x(channel.upper, side)) < 0.5 for side in (-1, 1)):
            return False
    low, high = rise_span(net)
    for other in placed_rises:
        other_low, other_high = rise_span(other)
        if other_low > high or other_high < low:
            continue
        space = RISE_SPACE
        if (net in matched or other in matched) and partner.get(net) != other:
            space = GATE_RISE_SPACE
        if abs(rise_x[other] - x) < space:
            return False
    return True


def place_rises():
    # the nearest free place to each rise's start, inside its tracks if there is one
    moved = False
    placed_rises = []
    for net in rises:
        start = rise_x[net]
        counterpart = mirror_of.get(net)
        if counterpart in placed_rises:
            # the second rise of a mirrored pair takes the mirror image of the first where it is free
            start = -rise_x[counterpart]
        inside = [min(max(extent) for extent in track_spans(net)), max(min(extent) for extent in track_spans(net))]
        candidates = [snap(start + step * 0.05, 0.05) for step in range(-600, 601)]
        candidates += [x for channel in channel_nets[net] for other, x, _ in channel.upper.points() if other == net]
        candidates.sort(key=lambda x: (not (min(inside) - 0.01 <= x <= max(inside) + 0.01), abs(x - start)))
        # a rise that is still clear stays, so the packing and the rises settle
        candidates = [start, rise_x[net]] + candidates
        for x in candidates:
            if rise_clear(net, x, placed_rises):
                break
        else:
            raise ValueError("%s: no free place for its rise" % net)
        if abs(x - rise_x[net]) > 1e-6:
            moved = True
            rise_x[net] = x
        placed_rises.append(net)
    return moved


def track_spans(net):
    result = []
    for channel in channel_nets[net]:
        xs = terminal_xs(channel, net)
        result.append((min(xs), max(xs)))
    return result


for attempt in range(12):
    rails, wells, height = floorplan()
    if not place_rises():
        break
else:
    raise ValueError("the rises did not settle")


# devices and their connections

for row in all_rows:
    draw_row(drawing, row)

extents = {}
segments = {}
for channel in channels:
    xs = {}
    for row in (channel.lower, channel.upper):
        for net, x, y in row.points():
            track = channel.tracks[net]
            if row is channel.lower:
                drawing.rect(METAL2, x - WIRE / 2, y - 0.15, x + WIRE / 2, track + 0.15)
                drawing.via(VIA2, x, track)
            else:
                drawing.rect(METAL4, x - WIRE / 2, track - 0.15, x + WIRE / 2, y + 0.15)
                drawing.via(VIA3, x, track)
            xs.setdefault(net, []).append(x)
    for net in channel.tracks:
        if shield_supply(net):
            continue
        left, right = min(xs[net]), max(xs[net])
        for joint in (spine_x, rise_x):
            if net in joint:
                left, right = min(left, joint[net]), max(right, joint[net])
        if net in ("VDD", "VSS") and channel in level_channels:
            segments[channel.name, net] = supply_segments(channel, net, xs[net])
            left = min(segment[0] for segment in segments[channel.name, net])
            right = max(segment[1] for segment in segments[channel.name, net])
        elif net == "VDD":
            left = vdd_strap[0]
        elif net == "VSS":
            right = vss_strap[1]
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        extents[channel.name, net] = [left, right]

spans = {}
for net in spines + rises:
    tracks = [channel.tracks[net] for channel in channel_nets[net]]
    spans[net] = [min(tracks), max(tracks)]


# equal runs from driver to pair, the shorter one of a pair runs on past its switch on the pump channel
# in the pfd channel only the drivers count, because a gate net also feeds the reset there
def run_length(net):
    joint = rise_x.get(net, spine_x.get(net))
    length = spans[net][1] - spans[net][0]
    for channel in channel_nets[net]:
        drivers = channel in level_channels
        taps = [(x, abs(channel.tracks[net] - y)) for row in (channel.lower, channel.upper)
                for other, x, y in row.points(gates=not drivers) if other == net]
        length += sum(stub for _, stub in taps) + max(abs(x - joint) for x, _ in taps)
    return length


runs = {}
for group in equal_length:
    lengths = {net: run_length(net) for net in group}
    longest = max(lengths.values())
    for net in group:
        channel = channel_nets[net][-1]
        joint = rise_x.get(net, spine_x.get(net))
        extent = extents[channel.name, net]
        end = 1 if joint <= sum(terminal_xs(channel, net)) / len(terminal_xs(channel, net)) else 0
        extent[end] = snap(extent[end] + (longest - lengths[net]) * (1 if end else -1), 0.005)
        if abs(extent[end]) > half_width:
            raise ValueError("%s: no room to lengthen its track by %.2f um" % (net, longest - lengths[net]))
        runs[net] = (lengths[net], longest)

# shield tracks cover their pair and end on their own strap
for channel in channels:
    for net in channel.tracks:
        supply = shield_supply(net)
        if not supply:
            continue
        pair = ("UP", "UPB") if supply == "VDD" else ("DN", "DNB")
        covered = [extents[channel.name, other] for other in pair if (channel.name, other) in extents]
        left, right = min(extent[0] for extent in covered), max(extent[1] for extent in covered)
        if channel in level_channels:
            post = post_x(supply_row(channel, net), -1 if supply == "VDD" else 1)
            left, right = min(left, post), max(right, post)
            segments[channel.name, net] = [(left, right, post)]
        elif supply == "VDD":
            left = vdd_strap[0]
        else:
            right = vss_strap[1]
        extents[channel.name, net] = [left, right]

# each gate wire lies beside its partner and a supply only, within two lines or rises
def beside(net, other):
    if other != partner[net] and other not in ("VDD", "VSS") and not shield_supply(other):
        raise ValueError("%s runs beside %s" % (net, other))


for channel in channels:
    for net in partner:
        if net not in channel.tracks:
            continue
        left, right = extents[channel.name, net]
        for other, track in channel.tracks.items():
            low, high = extents[channel.name, other]
            if other != net and abs(track - channel.tracks[net]) < 2.5 * TRACK_PITCH and low < right and high > left:
                beside(net, other)
for net in partner:
    if net not in rise_x:
        continue
    low, high = rise_span(net)
    for other in rises:
        other_low, other_high = rise_span(other)
        if other != net and abs(rise_x[other] - rise_x[net]) < GATE_RISE_SPACE and other_low < high and other_high > low:
            beside(net, other)

for channel in channels:
    for net, track in channel.tracks.items():
        for left, right, _ in segments.get((channel.name, net), [extents[channel.name, net] + [None]]):
            # track ends on the 5 nm grid, which a gate contact of an odd channel length is not
            left, right = math.floor(round(left / 0.005, 3)) * 0.005, math.ceil(round(right / 0.005, 3)) * 0.005
            drawing.rect(METAL3, left - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)

# supply posts, Metal2 down to the nmos rail or Metal4 up to the pmos rail
for (name, net), parts in segments.items():
    channel = next(channel for channel in channels if channel.name == name)
    row = supply_row(channel, net)
    track = channel.tracks[net]
    for _, _, x in parts:
        if row is channel.lower:
            rail = row.base - BACK_GAP - RAIL / 2
            drawing.rect(METAL2, x - WIRE / 2, rail - 0.31, x + WIRE / 2, track + 0.15)
            drawing.via(VIA1, x, rail)
            drawing.via(VIA2, x, track)
        else:
            rail = row.base + BACK_GAP + RAIL / 2
            drawing.rect(METAL4, x - WIRE / 2, track - 0.15, x + WIRE / 2, rail + 0.31)
            drawing.via(VIA3, x, track)
            drawing.via(VIA1, x, rail)
            drawing.pad(METAL2, x, rail, WIRE / 2, 0.31)
            drawing.via(VIA2, x, rail)
            drawing.pad(METAL3, x, rail, WIRE / 2, 0.31)
            drawing.via(VIA3, x, rail)

for net in spines:
    low, high = spans[net]
    x = spine_x[net]
    drawing.rect(METAL2, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    for channel in channel_nets[net]:
        drawing.via(VIA2, x, channel.tracks[net])

for net in rises:
    low, high = spans[net]
    x = rise_x[net]
    drawing.rect(METAL5, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    for channel in channel_nets[net]:
        track = channel.tracks[net]
        drawing.via(VIA3, x, track)
        drawing.pad(METAL4, x, track, WIRE / 2, 0.31)
        drawing.via(VIA4, x, track)


# supplies, wells and ties

tap_cells = {"nmos": ("ptap1", {"w": "1u", "l": "0.78u"}), "pmos": ("ntap1", {"w": "1u", "l": "0.78u"})}
for supply, bottom, top, kind in rails:
    drawing.rect(METAL1, -strap_outer, bottom, strap_outer, top)
    name, params = tap_cells[kind]
    count = int((2 * strap_outer - 1.0) // TAP_PITCH)
    start = -(count - 1) * TAP_PITCH / 2
    for index in range(count):
        x = start + index * TAP_PITCH
        drawing.pcell(name, params, pya.DCplxTrans(1, 0, False, x - 0.5, (bottom + top) / 2 - 0.39))
    strap = vdd_strap if supply == "VDD" else vss_strap
    centre = (bottom + top) / 2
    for column in range(4):
        x = strap[0] + 0.35 + column * 0.43
        for y in (centre - 0.21, centre + 0.21):
            drawing.via(VIA1, x, y)
            drawing.via(VIA2, x, y)
    drawing.rect(METAL2, strap[0], bottom + 0.1, strap[1], top - 0.1)

for bottom, top in wells:
    drawing.rect(NWELL, -strap_outer - 0.5, bottom, strap_outer + 0.5, top)

for left, right in (vdd_strap, vss_strap):
    drawing.rect(METAL3, left, 0, right, height)


# dummy-node capacitor beside the pump, top plate on DUMMY

cap_w, cap_l = um(capacitor.params["w"]), um(capacitor.params["l"])
gap_y = snap(rails[1][2] + BLOCK_GAP / 2)
cap_x = strap_outer + 3.0
cap_y = gap_y + 3.2
drawing.pcell("cmim", {"w": "%gu" % cap_w, "l": "%gu" % cap_l}, pya.DCplxTrans(1, 0, False, cap_x, cap_y))
island_x = cap_x + 2.0
drawing.rect(TOPMETAL1, island_x - 1.0, gap_y - 1.0, island_x + 1.0, cap_y + 1.0)
drawing.pad(METAL5, island_x, gap_y, 0.9, 0.9)
drawing.via(TOPVIA1, island_x, gap_y, 0.42)
drawing.pad(METAL4, island_x, gap_y, 0.9, 0.9)
for dx in (-0.25, 0.25):
    for dy in (-0.25, 0.25):
        drawing.via(VIA4, island_x + dx, gap_y + dy)
dummy_x = spine_x["DUMMY"]
drawing.pad(METAL3, dummy_x, gap_y, WIRE / 2, 0.31)
drawing.via(VIA2, dummy_x, gap_y)
drawing.via(VIA3, dummy_x, gap_y)
drawing.rect(METAL4, dummy_x - WIRE / 2, gap_y - 0.15, island_x, gap_y + 0.15)

plate_y = cap_y + cap_l / 2
drawing.rect(METAL5, vss_strap[0], plate_y - 2.0, cap_x, plate_y + 2.0)
drawing.rect(METAL4, vss_strap[0], plate_y - 2.0, vss_strap[1], plate_y + 2.0)
for column in range(4):
    for line in range(7):
        x = vss_strap[0] + 0.35 + column * 0.43
        y = plate_y - 1.5 + line * 0.5
        drawing.via(VIA3, x, y)
        drawing.via(VIA4, x, y)


# pins, each signal port on its lowest track

drawing.label("VDD", sum(vdd_strap) / 2, height / 2)
drawing.label("VSS", sum(vss_strap) / 2, height / 2)
for port in subcircuits["enndz_core"]["ports"]:
    if port in ("VDD", "VSS"):
        continue
    channel = next(channel for channel in blocks if port in channel.tracks)
    xs = [x for row in (channel.lower, channel.upper) for net, x, _ in row.points() if net == port]
    drawing.label(port, min(xs), channel.tracks[port])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
drawing.layout.write(OUTPUT, options)
box = drawing.top.dbbox()
print("enndz_core: %.2f x %.2f um, %d devices" % (box.width(), box.height(), len(devices)))
print("driver to pair: " + ", ".join("%s %.2f um" % (net, runs[net][1]) for group in equal_length for net in group))
