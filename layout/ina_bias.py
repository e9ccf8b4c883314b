import sys

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_0p69"

# NETLIST
# MOS: generator, total width, length, fingers, drain, gate, source, body. A device with one finger is drawn
# as one unit, any other as units of two fingers (source, drain, source).
DEVICES = {
    "xtail_left": (PFET_LVT, 160, 10, 4, "left_tail", "VBP", "VDD", "VDD"),
    "xtail_right": (PFET_LVT, 160, 10, 4, "right_tail", "VBP", "VDD", "VDD"),
    "xtail_vbn": (PFET_LVT, 160, 10, 4, "vbn_tail", "VBP", "VDD", "VDD"),
    "xtail_vbnc": (PFET_LVT, 160, 10, 4, "vbnc_tail", "VBP", "VDD", "VDD"),
    "xcasc_left": (PFET_LVT, 80, 4, 4, "rref_top", "VBPC", "left_tail", "VDD"),
    "xcasc_right": (PFET_LVT, 40, 4, 2, "VBP", "VBPC", "right_tail", "VDD"),
    "xcasc_vbn": (PFET_LVT, 80, 4, 4, "VBN", "VBPC", "vbn_tail", "VDD"),
    "xcasc_vbnc": (PFET_LVT, 80, 4, 4, "VBNC", "VBPC", "vbnc_tail", "VDD"),
    "xdiode_vbpc": (PFET_LVT, 22, 10, 1, "VBPC", "VBPC", "VDD", "VDD"),
    "xpullup_cut": (PFET, 1, 0.5, 1, "pullup_top", "SDN", "VDD", "VDD"),
    "xpullup1": (PFET, 0.55, 20, 1, "pullup_1", "VSS", "pullup_top", "VDD"),
    "xpullup2": (PFET, 0.55, 20, 1, "pullup_2", "VSS", "pullup_1", "VDD"),
    "xpullup3": (PFET, 0.55, 20, 1, "pullup_3", "VSS", "pullup_2", "VDD"),
    "xpullup4": (PFET, 0.55, 20, 1, "start", "VSS", "pullup_3", "VDD"),
    "xsdn_p": (PFET, 1, 0.5, 1, "SDNB", "SDN", "VDD", "VDD"),
    "xoff_vbp": (PFET, 1, 0.5, 1, "VBP", "SDNB", "VDD", "VDD"),
    "xoff_vbpc": (PFET, 1, 0.5, 1, "VBPC", "SDNB", "VDD", "VDD"),
    "xcasc_left_n": (NFET, 60, 1, 6, "rref_bot", "VBNC", "left_stack", "VSS"),
    "xcasc_right_n": (NFET, 10, 1, 1, "VBP", "VBNC", "right_stack", "VSS"),
    "xcasc_vbn_n": (NFET, 10, 1, 1, "VBN", "VBNC", "vbn_stack", "VSS"),
    "xcasc_vbpc_n": (NFET, 10, 1, 1, "VBPC", "VBNC", "vbpc_stack", "VSS"),
    "xdiode_vbnc": (NFET, 1.2, 1, 1, "VBNC", "VBNC", "vbnc_replica", "VSS"),
    "xsense": (NFET, 8, 20, 1, "start", "VBN", "VSS", "VSS"),
    "xleg_vbp": (NFET, 2, 1, 1, "VBP", "start", "leg_top", "VSS"),
    "xleg_vbpc": (NFET, 2, 1, 1, "VBPC", "start", "leg_top", "VSS"),
    "xleg_return": (NFET, 2, 1, 1, "leg_bot", "start", "VSS", "VSS"),
    "xstart_off": (NFET, 1, 0.5, 1, "start", "SDN", "VSS", "VSS"),
    "xsdn_n": (NFET, 1, 0.5, 1, "SDNB", "SDN", "VSS", "VSS"),
    "xoff_vbn": (NFET, 1, 0.5, 1, "VBN", "SDN", "VSS", "VSS"),
    "xoff_vbnc": (NFET, 1, 0.5, 1, "VBNC", "SDN", "VSS", "VSS"),
}

# Five L = 20 devices in series, top first
STACKS = [
    ("xstack_left", 14.3, 1, "left_stack", "rref_top", "stack_left"),
    ("xstack_right", 52.5, 2, "right_stack", "rref_bot", "stack_right"),
    ("xstack_vbn", 28.6, 1, "vbn_stack", "VBN", "stack_vbn"),
    ("xstack_vbpc", 28.6, 1, "vbpc_stack", "VBN", "stack_vbpc"),
    ("xreplica", 30, 1, "vbnc_replica", "VBN", "replica"),
]
for prefix, width, fingers, top, gate, inner in STACKS:
    nodes = [top] + [f"{inner}_{index}" for index in (4, 3, 2, 1)] + ["VSS"]
    for index in range(5):
        DEVICES[f"{prefix}{index + 1}"] = (NFET, width, 20, fingers, nodes[index], gate, nodes[index + 1], "VSS")

# Resistors: generator, width, length, upper net, lower net, body. The reference units alternate in
# direction, so each joint of the chain is a short metal1 bar between neighbours instead of a track.
CHAIN = [f"rref_{index}" for index in range(1, 13)]
rref_nodes = ["rref_top"] + CHAIN + ["rref_bot"]
for index in range(13):
    upper, lower = rref_nodes[index], rref_nodes[index + 1]
    if index % 2:
        upper, lower = lower, upper
    DEVICES[f"xrref{index + 1}"] = (RESISTOR, 0.69, 20, upper, lower, "VSS")
DEVICES["xleg"] = (RESISTOR, 0.69, 20, "leg_top", "leg_bot", "VSS")

# FLOORPLAN
# Groups from top to bottom, each one well (or the substrate) inside one tap ring, and each of its rows a line
# of units: a device name per unit, "dummy:DEVICE" for a dummy of that size on the body net, "gap:UM" for space.
GROUPS = [
    ("pmos", "VDD", [
        "dummy:xtail_left xtail_left xtail_right xtail_vbn xtail_vbnc"
        " xtail_vbnc xtail_vbn xtail_right xtail_left dummy:xtail_left",
        "dummy:xcasc_left xcasc_left xcasc_vbn xcasc_vbnc xcasc_right xcasc_vbnc xcasc_vbn xcasc_left"
        " dummy:xcasc_left gap:4 xdiode_vbpc gap:4 xpullup_cut xpullup1 xpullup2 xpullup3 xpullup4"
        " xsdn_p xoff_vbp xoff_vbpc"]),
    ("nmos", "VSS", [
        "dummy:xstack_left1 xstack_left1 xstack_right1 xstack_left2 xstack_right2 xstack_left3 xstack_right3"
        " xstack_left4 xstack_right4 xstack_left5 xstack_right5 dummy:xstack_left1",
        "dummy:xstack_vbn1 xstack_vbn1 xstack_vbpc1 xreplica1 xstack_vbn2 xstack_vbpc2 xreplica2"
        " xstack_vbn3 xstack_vbpc3 xreplica3 xstack_vbn4 xstack_vbpc4 xreplica4"
        " xstack_vbn5 xstack_vbpc5 xreplica5 dummy:xreplica1",
        "dummy:xrref1 " + " ".join(f"xrref{index}" for index in range(1, 14)) + " xleg dummy:xrref1"
        " gap:4 dummy:xcasc_left_n xcasc_left_n xcasc_right_n xcasc_left_n xcasc_vbn_n xcasc_left_n"
        " xcasc_vbpc_n dummy:xcasc_left_n gap:4 xdiode_vbnc xsense xleg_vbp xleg_vbpc xleg_return"
        " xstart_off xsdn_n xoff_vbn xoff_vbnc"]),
]

PORTS = "VDD VSS VBP VBPC VBN VBNC SDN SDNB".split()

# GEOMETRY (nm)
TRACK = 800             # metal2 track width
TRACK_PITCH = 1600
STUB = 260              # metal1 stub and via1 width
SPINE = 1000            # metal3 spine width
SPINE_PITCH = 2000
UNIT_GAP = 2400         # room for a tap column
RESISTOR_GAP = 2000
RING = 600              # tap ring width
RING_MARGIN = 1500      # units to the inside of the ring
GROUP_GAP = 6000
BAR = 500               # metal1 bar across a chain joint


def nm(value):
    return int(round(value * 1000))


def um(value):
    assert value % 5 == 0, value
    return f"{value / 1000:.3f}um"


class Script:
    def __init__(self):
        self.lines = []

    def emit(self, line):
        self.lines.append(line)

    def rect(self, layer, x0, y0, x1, y1):
        corners = [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]
        assert all(value % 5 == 0 for value in corners), corners
        self.emit(f"rect {layer} " + " ".join(str(value // 5) for value in corners))


def is_resistor(device):
    return DEVICES[device][0] == RESISTOR


def unit_fingers(device):
    return 1 if is_resistor(device) or DEVICES[device][3] == 1 else 2


def finger(device):
    """Finger width, length and the half width of the unit's cell."""
    kind, width, length = DEVICES[device][:3]
    if is_resistor(device):
        return nm(width), nm(length), 905
    margin = 615 if "pfet" in kind else 560
    fingers = DEVICES[device][3]
    if fingers == 1:
        return nm(width), nm(length), nm(length) // 2 + margin
    return nm(width / fingers), nm(length), nm(length) + margin


def prototype(device):
    kind, width, length = DEVICES[device][:3]
    if is_resistor(device):
        return (kind, 0, nm(length), 1)
    return (kind, finger(device)[0], nm(length), unit_fingers(device))


def parse_row(row):
    slots = []
    for word in row.split():
        role, _, device = word.rpartition(":")
        if role == "gap":
            slots.append(("gap", None, nm(float(device))))
        else:
            slots.append((role or "unit", device, 2 * finger(device)[2]))
    return slots


def check_units():
    counts = {}
    for name, body, rows in GROUPS:
        for row in rows:
            for role, device, _ in parse_row(row):
                if role == "unit":
                    counts[device] = counts.get(device, 0) + 1
                    assert DEVICES[device][-1] == body, (device, body)
    for device, entry in DEVICES.items():
        fingers = 1 if is_resistor(device) else entry[3]
        if fingers > 1 and fingers % 2:
            sys.exit(f"{device}: {fingers} fingers do not split into two-finger units")
        wanted = 1 if fingers == 1 else fingers // 2
        if counts.get(device, 0) != wanted:
            sys.exit(f"{device}: {counts.get(device, 0)} units placed, {wanted} wanted")


def connections(role, device, body):
    """Terminals of one unit: (x offset, net, side) with side "down" for diffusion and "up" for gates."""
    width, length, half = finger(device)
    if is_resistor(device):
        upper, lower = DEVICES[device][3:5]
        if role == "dummy":
            upper = lower = body
        return [(0, upper, "up"), (0, lower, "down")]
    drain, gate, source = DEVICES[device][4:7]
    if role == "dummy":
        drain = gate = source = body
    if unit_fingers(device) == 1:
        pitch = length // 2 + 145
        return [(-pitch, source, "down"), (pitch, drain, "down"), (0, gate, "up")]
    pitch = length + 290
    gate_offset = length // 2 + 145
    return [(-pitch, source, "down"), (0, drain, "down"), (pitch, source, "down"),
            (-gate_offset, gate, "up"), (gate_offset, gate, "up")]


def build():
    check_units()
    script = Script()
    units = []          # (group, band, x centre, role, device, body)
    columns = []        # (group, band, x centre) of tap columns between units
    bounds = []         # x0, x1 of each group

    # GROUP WIDTHS AND X POSITIONS
    for group_index, (name, body, rows) in enumerate(GROUPS):
        widths = []
        for row in rows:
            slots = parse_row(row)
            total = sum(width for _, _, width in slots)
            for left, right in zip(slots, slots[1:]):
                resistor = any(s[1] and is_resistor(s[1]) for s in (left, right))
                total += RESISTOR_GAP if resistor else UNIT_GAP
            widths.append(total)
        group_width = max(widths)
        bounds.append((0, group_width + 2 * (RING_MARGIN + RING)))
        inner = RING + RING_MARGIN
        for band_index, row in enumerate(rows):
            cursor = inner + (group_width - widths[band_index]) // 2
            previous = None
            for role, device, width in parse_row(row):
                if previous is not None:
                    resistor = any(s[1] and is_resistor(s[1]) for s in (previous, (role, device, width)))
                    cursor += RESISTOR_GAP if resistor else UNIT_GAP
                    if not resistor and "gap" not in (role, previous[0]):
                        columns.append((group_index, band_index, cursor - UNIT_GAP // 2))
                if role == "gap":
                    columns.append((group_index, band_index, cursor + width // 2))
                else:
                    units.append((group_index, band_index, cursor + width // 2, role, device, body))
                cursor += width
                previous = (role, device, width)

    # TRACKS PER BAND
    bands = {}
    for group_index, band_index, centre, role, device, body in units:
        band = bands.setdefault((group_index, band_index), {"up": [], "down": [], "height": 0})
        for offset, net, side in connections(role, device, body):
            if net not in band[side] and net not in CHAIN:
                band[side].append(net)
        width, length, half = finger(device)
        band["height"] = max(band["height"], length + 6000 if is_resistor(device) else width)
    for band in bands.values():
        band["up"].sort()
        band["down"].sort()

    # BAND Y POSITIONS, BOTTOM GROUP FIRST
    y = 0
    group_bounds = {}
    for group_index in reversed(range(len(GROUPS))):
        group_bottom = y
        y += RING + RING_MARGIN
        for band_index in reversed(range(len(GROUPS[group_index][2]))):
            band = bands[(group_index, band_index)]
            band["bottom"] = y
            band["diffusion"] = y + TRACK_PITCH * len(band["down"]) + 2400
            band["above"] = band["diffusion"] + band["height"] + 2800
            y = band["above"] + TRACK_PITCH * len(band["up"]) + 1000
        y += RING_MARGIN + RING
        group_bounds[group_index] = (group_bottom, y)
        y += GROUP_GAP
    top = y - GROUP_GAP

    def track_y(band, side, net):
        if side == "down":
            return band["bottom"] + TRACK // 2 + TRACK_PITCH * band["down"].index(net)
        return band["above"] + TRACK // 2 + TRACK_PITCH * band["up"].index(net)

    # SPINE NETS
    track_count = {}
    for band in bands.values():
        for side in ("up", "down"):
            for net in band[side]:
                track_count[net] = track_count.get(net, 0) + 1
    spine_nets = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
    channel = max(x1 for x0, x1 in bounds) + 4000
    spine_x = {net: channel + SPINE // 2 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}

    # PROTOTYPE CELLS
    script.emit("drc off")
    script.emit("snap internal")
    script.emit("load ina_bias -silent")
    script.emit("proc rect {layer x0 y0 x1 y1} {box values $x0 $y0 $x1 $y1; paint $layer}")
    script.emit("proc prototype {generator args} {")
    script.emit("    set before [cellname list children ina_bias]")
    script.emit("    box 0 0 0 0")
    script.emit("    magic::gencell sky130::$generator prototype {*}$args")
    script.emit("    foreach cell [cellname list children ina_bias] {")
    script.emit("        if {[lsearch $before $cell] < 0} {set made $cell}")
    script.emit("    }")
    script.emit("    select cell prototype")
    script.emit("    delete")
    script.emit("    return $made")
    script.emit("}")
    cells = {}
    for device in DEVICES:
        key = prototype(device)
        if key in cells:
            continue
        cells[key] = f"cell{len(cells)}"
        kind, width, length, fingers = key
        if kind == RESISTOR:
            script.emit(f"set {cells[key]} [prototype {kind} l {length / 1000:g} guard 0]")
        else:
            script.emit(f"set {cells[key]} [prototype {kind} w {width / 1000:g} l {length / 1000:g} "
                        f"nf {fingers} guard 0 botc 0]")

    # UNITS
    wires = {}          # (group, band, side, net) -> [x min, x max]
    joints = {}         # chain net -> [(x, y)]
    serial = {}
    for group_index, band_index, centre, role, device, body in units:
        band = bands[(group_index, band_index)]
        width, length, half = finger(device)
        origin_y = band["diffusion"] + (band["height"] // 2 if is_resistor(device) else width // 2)
        label = f"{device}_{'dummy' if role == 'dummy' else 'unit'}"
        serial[label] = serial.get(label, 0) + 1
        script.emit(f"getcell ${cells[prototype(device)]} child 0 0 parent {um(centre)} {um(origin_y)}")
        script.emit(f"identify {label}_{serial[label]}")
        for offset, net, side in connections(role, device, body):
            x = centre + offset
            if is_resistor(device):
                start = origin_y + (1 if side == "up" else -1) * (length // 2 + 1000)
            elif side == "up":
                start = origin_y + width // 2 + 100
            else:
                start = origin_y - width // 2 + min(1000, width // 2)
            if net in CHAIN:
                joints.setdefault(net, []).append((x, start))
                continue
            target = track_y(band, side, net)
            end = target + (TRACK // 2 if side == "up" else -TRACK // 2)
            script.rect("m1", x - STUB // 2, start, x + STUB // 2, end)
            script.rect("via1", x - STUB // 2, target - 250, x + STUB // 2, target + 250)
            span = wires.setdefault((group_index, band_index, side, net), [x, x])
            span[0] = min(span[0], x)
            span[1] = max(span[1], x)

    # CHAIN JOINTS
    for net, ends in joints.items():
        (xa, ya), (xb, yb) = ends
        assert ya == yb, net
        script.rect("m1", xa - STUB // 2, ya - BAR // 2, xb + STUB // 2, ya + BAR // 2)

    # TRACKS
    spine_span = {}
    for (group_index, band_index, side, net), (x0, x1) in sorted(wires.items()):
        y = track_y(bands[(group_index, band_index)], side, net)
        if net in spine_x:
            x1 = max(x1, spine_x[net])
            script.rect("via2", spine_x[net] - 300, y - 250, spine_x[net] + 300, y + 250)
            span = spine_span.setdefault(net, [y, y])
            span[0] = min(span[0], y)
            span[1] = max(span[1], y)
        script.rect("m2", x0 - 400, y - TRACK // 2, x1 + 400, y + TRACK // 2)

    # SPINES
    for net, x in spine_x.items():
        y0, y1 = spine_span[net]
        script.rect("m3", x - SPINE // 2, y0 - 500, x + SPINE // 2, top if net in PORTS else y1 + 500)

    # TAP RINGS, STRIPS AND WELLS
    # Every diffusion must lie within 15 um of a tap (LU.2, LU.3), so each band also has a tap strip below
    # and above its units and a tap column in each gap. Strips and columns stop at local interconnect, so
    # the metal1 stubs cross them.
    def tap(x0, y0, x1, y1, contact, metal):
        script.rect(diffusion, x0, y0, x1, y1)
        script.rect("li", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            cx0, cy0, cx1, cy1 = x0 + 600, (y0 + y1) // 2 - 85, x1 - 600, (y0 + y1) // 2 + 85
        else:
            cx0, cy0, cx1, cy1 = (x0 + x1) // 2 - 85, y0 + 600, (x0 + x1) // 2 + 85, y1 - 600
        script.rect(contact, cx0, cy0, cx1, cy1)
        if metal:
            script.rect("m1", x0, y0, x1, y1)
            script.rect("mcon", cx0, cy0, cx1, cy1)

    for group_index, (name, body, rows) in enumerate(GROUPS):
        x0, x1 = bounds[group_index]
        y0, y1 = group_bounds[group_index]
        pmos = body != "VSS"
        diffusion, contact = ("nsd", "nsc") if pmos else ("psd", "psc")
        for sides in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                      (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
            tap(*sides, contact, True)
        for band_index in range(len(rows)):
            band = bands[(group_index, band_index)]
            low = band["diffusion"] - 1500
            high = band["diffusion"] + band["height"] + 1200
            tap(x0, low, x1, low + RING, contact, False)
            tap(x0, high, x1, high + RING, contact, False)
            for group, index, x in columns:
                if group == group_index and index == band_index:
                    tap(x - RING // 2, low, x + RING // 2, high + RING, contact, False)
        if pmos:
            script.rect("nwell", x0 - 400, y0 - 400, x1 + 400, y1 + 400)
        tied = False
        for (group, band_index, side, net), (wx0, wx1) in wires.items():
            if group == group_index and net == body:
                y = track_y(bands[(group, band_index)], side, net)
                script.rect("via1", x1 - RING // 2 - 200, y - 250, x1 - RING // 2 + 200, y + 250)
                tied = True
        assert tied, name

    # PORT LABELS
    for net in PORTS:
        x = spine_x[net]
        script.emit(f"box values {(x - 250) // 5} {(top - 750) // 5} {(x + 250) // 5} {(top - 250) // 5}")
        script.emit(f"label {net} c m3")
        script.emit("port make")

    script.emit("select top cell")
    script.emit("gds write ina_bias.gds")
    script.emit("quit -noprompt")
    return "\n".join(script.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
