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

    def trans(self, placement):
        x, width = placement.x, placement.geometry.width
        if placement.flip:
            return pya.DCplxTrans(1, 180, self.sign > 0, x + width, self.base)
        return pya.DCplxTrans(1, 0, self.sign < 0, x, self.base)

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


def fill_row(row, entries):
    # entries as (device, flip) from left to right, centred on the axis
    widths = [Geometry(device).width for device, _ in entries]
    x = snap(-sum(widths) / 2)
    for (device, flip), width in zip(entries, widths):
        row.add(device, snap(x, 0.005), flip)
        x += width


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
                drawing.box(METAL1, pya.DBox(x - 0.08, -BACK_GAP - 0.3, x + 0.08, 0.05).transformed(trans))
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


def net_key(net):
    parts = net.split(".")
    if len(parts) >= 3 and parts[0] == "xpfd" and side_of(net) != "shared":
        return ".".join([side_free(parts[1])] + parts[2:])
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


pfd_n = Row("pfd_n", "nmos", "VSS", "up")
pfd_p = Row("pfd_p", "pmos", "VDD", "down")
rows_of = {"nmos": pfd_n, "pmos": pfd_p}

shared_columns = []
for gate, members in groups["shared"].items():
    widths = {kind: sum(Geometry(d).width for _, d in members if d.kind == kind) for kind in rows_of}
    shared_columns.append((gate, members, max(widths.values())))
shared_width = sum(width for _, _, width in shared_columns)
x = snap(-shared_width / 2)
for gate, members, width in shared_columns:
    for kind, row in rows_of.items():
        offset = x
        for _, device in members:
            if device.kind == kind:
                row.add(device, snap(offset, 0.005))
                offset += Geometry(device).width
    x += width

x = snap(shared_width / 2 + 1.0)
for gate in side_gates:
    width = 0
    for kind, row in rows_of.items():
        slots = slot_widths(gate, kind)
        offset = x
        for key, slot in slots.items():
            for side, sign in (("dn", 1), ("up", -1)):
                for member_key, device in groups[side].get(gate, []):
                    if member_key == key and device.kind == kind:
                        own = Geometry(device).width
                        if sign > 0:
                            row.add(device, snap(offset, 0.005))
                        else:
                            row.add(device, snap(-offset - own, 0.005), flip=True)
            offset += slot
        width = max(width, offset - x)
    x += width

# per-side gates outside the mirrored columns, the last stage nearest the spines
for side, sign in (("dn", 1), ("up", -1)):
    offset = x
    order = sorted(own_gates[side], key=lambda name: -own_side[name][1])
    for name in order:
        members = own_gates[side][name]
        width = 0
        for kind, row in rows_of.items():
            column = offset
            for device in members:
                if device.kind == kind:
                    own = Geometry(device).width
                    if sign > 0:
                        row.add(device, snap(column, 0.005))
                    else:
                        row.add(device, snap(-column - own, 0.005), flip=True)
                    column += own
            width = max(width, column - offset)
        offset += width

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


def pack(units, spans):
    # left-edge packing, a unit joins the first line where its tracks keep clear of the others
    lines = []
    for unit in sorted(units, key=lambda unit: min(spans[net][0] for net in unit)):
        for line in lines:
            if all(spans[a][1] + LINE_GAP < spans[b][0] or spans[b][1] + LINE_GAP < spans[a][0]
                   for a in unit for b in line):
                line.extend(unit)
                break
        else:
            lines.append(list(unit))
    return lines


def pfd_track_slots(channel, nets):
    # a side's own net shares its line with its mirror image, so the halves pack alike
    head = [[shield("VDD", 3)], [], ["UP"], [], ["UPB"], [], [shield("VDD", 4)]]
    tail = [[shield("VSS", 3)], [], ["DNB"], [], ["DN"], [], [shield("VSS", 4)]]
    middle = [net for net in nets if net not in ("UP", "UPB", "DNB", "DN")]
    spans, lean = terminal_spans(channel)
    for net in middle:
        low, high = spans[net]
        if net in spine_x:
            low, high = min(low, spine_x[net]), max(high, spine_x[net])
        if net == "VDD":
            low = vdd_strap[0]
        if net == "VSS":
            high = vss_strap[1]
        spans[net] = (low, high)
    local = {}
    for net in middle:
        if net_key(net) is not None:
            local.setdefault(net_key(net), []).append(net)
    mirrored = upward(pack([sorted(local[key]) for key in local_order if key in local], spans), lean)
    shared = upward(pack([[net] for net in middle if net_key(net) is None], spans), lean)
    # the two pairs share their lines when they meet no driver or reset gate of the other side
    if max(spans[net][1] for net in ("UP", "UPB")) + LINE_GAP < min(spans[net][0] for net in ("DN", "DNB")):
        return [up + dn for up, dn in zip(head, tail)] + mirrored + shared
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
bias_n = pick("xbias.XNSP", "xbias.XNS", "xbias.XNSO", "xbias.XNCP", "xbias.XNC", "xbias.XNCO")
resistors = pick("xbias.XRI", "xbias.XRN", "xbias.XRP")
capacitor = pick("xcp.XCDUM")[0]

check_units(p_sources[0], *(p_sources[1:] + bias_p[:1]))
check_units(p_cascodes[0], *(p_cascodes[1:] + bias_p[1:]))
check_units(n_sources[0], *(n_sources[1:] + [bias_n[0], bias_n[1], bias_n[2]]))
check_units(n_cascodes[0], *(n_cascodes[1:] + [bias_n[3], bias_n[4], bias_n[5]]))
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

table = {
    row1: mirrored(p_sources[:5], [bias_p[0]], p_sources[5:], "VDD", p_sources[0]),
    row2: mirrored(p_cascodes[:5] + [p_pair[0]], [bias_p[1]], [p_pair[1]] + p_cascodes[5:], "VDD", p_cascodes[0]),
    row3: [(resistors[0], False), (resistors[1], False)]
    + mirrored(n_cascodes[:5] + [bias_n[3], n_pair[0]], [bias_n[4]], [n_pair[1], bias_n[5]] + n_cascodes[5:], "VSS", n_cascodes[0])
    + [(resistors[2], False)],
    row4: mirrored(n_sources[:5] + [bias_n[0]], [bias_n[1]], [bias_n[2]] + n_sources[5:], "VSS", n_sources[0]),
}
for row, entries in table.items():
    fill_row(row, entries)
placed.add(capacitor.path)

missing = [device.path for device in devices if device.path not in placed]
if missing:
    raise ValueError("devices with no place in the layout: " + ", ".join(missing))

# track order from the bottom of each channel
# the output pair sits next to its own switch row, where its long runs to the spines have no long neighbour,
# and each switch-gate pair lies between two supply tracks, so both wires of a pair have the same neighbours
# an empty track ("") on each side of a gate wire keeps its coupling, and with it the switch-gate load, low
channels = [
    Channel("pfd", pfd_n, pfd_p, None),
    Channel("p_pump", row2, row1, ["CPOUT", "DUMMY", "xcp.pswitch", "xcp.psource", "xbias.pinput", "VBPC", "VBP",
                                   "VDD", "", "UPB", "", "UP", "", shield("VDD", 5)]),
    Channel("n_pump", row4, row3, [shield("VSS", 5), "", "DN", "", "DNB", "", "VSS", "VBN", "VBNC", "xcp.nsource",
                                   "xbias.ninput", "xbias.npoutput", "xbias.notaoutput", "VBP", "VBPC", "OTA_BIAS",
                                   "IREF", "xcp.nswitch", "CPOUT", "DUMMY"]),
]
blocks = [channels[2], channels[1], channels[0]]

# spines join a net's tracks in different channels, inner first
left_spines = ["CPOUT", "VBP", shield("VDD", 1), "", "UPB", "", "UP", "", shield("VDD", 2)]
right_spines = ["DUMMY", "VBPC", shield("VSS", 1), "", "DNB", "", "DN", "", shield("VSS", 2)]
matched = ["UP", "UPB", "DN", "DNB"]
equal_length = [matched, ["CPOUT", "DUMMY"]]
channel_nets = {}
for channel in channels:
    for net in channel.nets():
        channel_nets.setdefault(net, []).append(channel)
for net, found in channel_nets.items():
    if len(found) > 1 and net not in ("VDD", "VSS") and net not in left_spines + right_spines:
        left_spines.append(net)
left_spines = [net for net in left_spines if len(channel_nets.get(net, [])) > 1 or shield_supply(net) or not net]
right_spines = [net for net in right_spines if len(channel_nets.get(net, [])) > 1 or shield_supply(net) or not net]
spines = [net for net in left_spines + right_spines if net]


# vertical floorplan

drawing = Drawing()
all_rows = [pfd_n, pfd_p, row1, row2, row3, row4]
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
    bottom = snap(lower.base + lower.height() + 0.9 + CHANNEL_MARGIN)
    for index, slot in enumerate(slots):
        for net in slot:
            if net:
                channel.tracks[net] = snap(bottom + index * TRACK_PITCH)
    top = bottom + (len(slots) - 1) * TRACK_PITCH + CHANNEL_MARGIN
    upper.base = snap(top + 0.9 + upper.height())
    rail_bottom = upper.base + BACK_GAP
    rails.append((upper.supply, rail_bottom, rail_bottom + RAIL, upper.kind))
    if lower.kind == "pmos" and upper.kind == "pmos":
        wells.append((y - 0.3, rail_bottom + RAIL + 0.3))
    elif upper.kind == "pmos":
        wells.append((upper.base - upper.height() - 0.31, rail_bottom + RAIL + 0.3))
    elif lower.kind == "pmos":
        wells.append((y - 0.3, lower.base + lower.height() + 0.31))
    y = rail_bottom + RAIL + BLOCK_GAP
height = y - BLOCK_GAP


# devices and their connections

for row in all_rows:
    draw_row(drawing, row)

extents = {}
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
        if net in spine_x:
            left, right = min(left, spine_x[net]), max(right, spine_x[net])
        if net == "VDD":
            left = vdd_strap[0]
        if net == "VSS":
            right = vss_strap[1]
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        extents[channel.name, net] = [left, right]

spans = {}
for net in spines:
    if not shield_supply(net):
        tracks = [channel.tracks[net] for channel in channel_nets[net]]
        spans[net] = [min(tracks), max(tracks)]
matched_span = [min(spans[net][0] for net in matched if net in spans), max(spans[net][1] for net in matched if net in spans)]
for net in spines:
    if net in matched or shield_supply(net):
        spans[net] = matched_span

# equal runs from driver to pair, the shorter ones run on past the pair on the pump channel
# in the pfd channel only the drivers count, because a gate net also feeds the reset there
def run_length(net):
    length = spans[net][1] - spans[net][0]
    for channel in channel_nets[net]:
        drivers = channel is channels[0]
        taps = [(x, abs(channel.tracks[net] - y)) for row in (channel.lower, channel.upper)
                for other, x, y in row.points(gates=not drivers) if other == net]
        length += sum(stub for _, stub in taps) + max(abs(x - spine_x[net]) for x, _ in taps)
    return length


runs = {}
for group in equal_length:
    lengths = {net: run_length(net) for net in group}
    longest = max(lengths.values())
    for net in group:
        extent = extents[channel_nets[net][-1].name, net]
        end = 1 if spine_x[net] < 0 else 0
        extent[end] += (longest - lengths[net]) * (1 if end else -1)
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
        if supply == "VDD":
            left = vdd_strap[0]
        else:
            right = vss_strap[1]
        extents[channel.name, net] = [left, right]

# each gate wire lies beside its partner and a supply only, within two lines or spines
partner = {"UP": "UPB", "UPB": "UP", "DN": "DNB", "DNB": "DN"}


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
for line in ([net for net in left_spines if net], [net for net in right_spines if net]):
    for index, net in enumerate(line):
        if net in partner:
            for other in line[max(index - 1, 0):index] + line[index + 1:index + 2]:
                beside(net, other)

for channel in channels:
    for net, track in channel.tracks.items():
        left, right = extents[channel.name, net]
        drawing.rect(METAL3, left - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)

for net in spines:
    low, high = spans[net]
    x = spine_x[net]
    drawing.rect(METAL2, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    supply = shield_supply(net)
    for channel in channels:
        for other, track in channel.tracks.items():
            left, right = extents[channel.name, other]
            if supply and supply in (other, shield_supply(other)) and left <= x <= right and low <= track <= high:
                drawing.via(VIA2, x, track)
            elif other == net:
                drawing.via(VIA2, x, track)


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
