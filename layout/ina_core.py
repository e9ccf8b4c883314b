import sys

# DEVICE SIZES
# Total width and length in um, and fingers. Every MOS device is drawn as nf / 2 units of two fingers.
SIZES = {
    "pair": ("sky130_fd_pr__pfet_01v8_lvt", 500, 8, 8),
    "tail": ("sky130_fd_pr__pfet_01v8_lvt", 400, 10, 8),
    "tail_cascode": ("sky130_fd_pr__pfet_01v8_lvt", 200, 4, 4),
    "sink": ("sky130_fd_pr__nfet_01v8", 200, 20, 8),
    "fold_cascode": ("sky130_fd_pr__nfet_01v8", 20, 1, 2),
    "replica_p": ("sky130_fd_pr__pfet_01v8_lvt", 480, 1, 8),
    "replica_n": ("sky130_fd_pr__nfet_01v8", 10, 1, 2),
    "mirror": ("sky130_fd_pr__pfet_01v8_lvt", 200, 10, 4),
    "mirror_cascode": ("sky130_fd_pr__pfet_01v8_lvt", 120, 2, 4),
    "rdeg": ("sky130_fd_pr__res_high_po_1p41", 1.41, 42, 1),
}

# NETLIST
# MOS: size, drain, gate, source, body. Resistors: size, top terminal, bottom terminal, body.
DEVICES = {
    "xta1": ("tail", "ta1", "VBP", "VDD", "VDD"),
    "xta2": ("tail", "ta2", "VBP", "VDD", "VDD"),
    "xtb1": ("tail", "tb1", "VBP", "VDD", "VDD"),
    "xtb2": ("tail", "tb2", "VBP", "VDD", "VDD"),
    "xca1": ("tail_cascode", "sa1", "VBPC", "ta1", "VDD"),
    "xca2": ("tail_cascode", "sa2", "VBPC", "ta2", "VDD"),
    "xcb1": ("tail_cascode", "sb1", "VBPC", "tb1", "VDD"),
    "xcb2": ("tail_cascode", "sb2", "VBPC", "tb2", "VDD"),
    "xa1": ("pair", "FOLDA", "INP", "sa1", "wella"),
    "xa2": ("pair", "FOLDB", "INN", "sa2", "wella"),
    "xb1": ("pair", "FOLDB", "FB", "sb1", "wellb"),
    "xb2": ("pair", "FOLDA", "REF", "sb2", "wellb"),
    "xra1": ("rdeg", "sa1", "wella", "wella"),
    "xra2": ("rdeg", "sa2", "wella", "wella"),
    "xrb1": ("rdeg", "sb1", "wellb", "wellb"),
    "xrb2": ("rdeg", "sb2", "wellb", "wellb"),
    "xsa1": ("sink", "FOLDA", "VBN", "sink_a1", "VSS"),
    "xsa2": ("sink", "sink_a1", "VBN", "sink_a2", "VSS"),
    "xsa3": ("sink", "sink_a2", "VBN", "sink_a3", "VSS"),
    "xsa4": ("sink", "sink_a3", "VBN", "sink_a4", "VSS"),
    "xsa5": ("sink", "sink_a4", "VBN", "VSS", "VSS"),
    "xsb1": ("sink", "FOLDB", "VBN", "sink_b1", "VSS"),
    "xsb2": ("sink", "sink_b1", "VBN", "sink_b2", "VSS"),
    "xsb3": ("sink", "sink_b2", "VBN", "sink_b3", "VSS"),
    "xsb4": ("sink", "sink_b3", "VBN", "sink_b4", "VSS"),
    "xsb5": ("sink", "sink_b4", "VBN", "VSS", "VSS"),
    "xna": ("fold_cascode", "GN", "VBNC", "FOLDA", "VSS"),
    "xnb": ("fold_cascode", "dn", "VBNC", "FOLDB", "VSS"),
    "xrp": ("replica_p", "dn", "VCP", "dp", "VDD"),
    "xrn": ("replica_n", "dp", "VCN", "dn", "VSS"),
    "xmb": ("mirror", "mb", "dp", "VDD", "VDD"),
    "xcb": ("mirror_cascode", "dp", "VBPC", "mb", "VDD"),
    "xma": ("mirror", "ma", "dp", "VDD", "VDD"),
    "xca": ("mirror_cascode", "GP", "VBPC", "ma", "VDD"),
}

# FLOORPLAN
# Tiers from top to bottom, each a row of groups. A group is one well (or the substrate) inside one tap
# ring, and each of its rows is a line of units: a device name per unit, "dummy:DEVICE" for a dummy of that
# size on the group's body net, "blank:DEVICE" for an empty slot of that width, "gap:UM" for space.
TIERS = [
    [("tails", "VDD", [
        "dummy:xta1 xta1 xta2 xtb1 xtb2 xtb2 xtb1 xta2 xta1 dummy:xta1",
        "dummy:xta1 xtb2 xtb1 xta2 xta1 xta1 xta2 xtb1 xtb2 dummy:xta1",
        "dummy:xca1 xca1 xca2 xcb1 xcb2 xcb2 xcb1 xca2 xca1 dummy:xca1"])],
    [("pair_a", "wella", [
        "xra1 dummy:xa1 xa1 xa2 xa2 xa1 dummy:xa1 blank:xra2",
        "blank:xra1 dummy:xa1 xa2 xa1 xa1 xa2 dummy:xa1 xra2"]),
     ("pair_b", "wellb", [
        "xrb1 dummy:xb1 xb1 xb2 xb2 xb1 dummy:xb1 blank:xrb2",
        "blank:xrb1 dummy:xb1 xb2 xb1 xb1 xb2 dummy:xb1 xrb2"])],
    [("nmos", "VSS", [
        "dummy:xsa1 xsa1 xsb1 xsb1 xsa1 dummy:xsa1",
        "dummy:xsa1 xsa2 xsb2 xsb2 xsa2 dummy:xsa1",
        "dummy:xsa1 xsa3 xsb3 xsb3 xsa3 dummy:xsa1",
        "dummy:xsa1 xsa4 xsb4 xsb4 xsa4 dummy:xsa1",
        "dummy:xsa1 xsa5 xsb5 xsb5 xsa5 dummy:xsa1",
        "dummy:xsa1 xsb5 xsa5 xsa5 xsb5 dummy:xsa1",
        "dummy:xsa1 xsb4 xsa4 xsa4 xsb4 dummy:xsa1",
        "dummy:xsa1 xsb3 xsa3 xsa3 xsb3 dummy:xsa1",
        "dummy:xsa1 xsb2 xsa2 xsa2 xsb2 dummy:xsa1",
        "dummy:xsa1 xsb1 xsa1 xsa1 xsb1 dummy:xsa1"])],
    [("mirror", "VDD", [
        "dummy:xma xma xmb xmb xma dummy:xma",
        "dummy:xca xca xcb xcb xca dummy:xca gap:4 dummy:xrp xrp xrp xrp xrp dummy:xrp"]),
     ("fold", "VSS", [
        "dummy:xna xna xnb dummy:xna gap:4 dummy:xrn xrn dummy:xrn"])],
]

# MIM CAPACITORS
# Name: top plate, bottom plate. Each is one square capacitor of MIM_SIDE.
MIM = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = {
    "xcr1": ("FOLDB", "REFC"),
    "xcr2": ("FOLDB", "REFC"),
}

# The ports' spines run in this order, so VDD shields the inputs from FB and REF.
PORTS = "VSS INP INN VDD FB REF REFC GP GN VBP VBPC VBN VBNC VCP VCN".split()

# The VSS spine precedes INP and a VSS shield spine follows each input's, so that both inputs run between
# two VSS spines.
INPUTS = ("INP", "INN")

# Track order from the units outwards. Over pair B the gate tracks of FB and REF lie next to the units and
# the input tracks furthest away, so that neither input couples more to them than the other.
TRACK_ORDER = ["REF", "FB", "wellb", "sb1", "sb2", "sa1", "sa2", "wella", "INP", "INN"]

# Pair A's body runs one more track outside the inputs, and the inputs trade places in every second band.
# Each input then lies beside the other and one wella track, and its stubs cross the other's track once.
INPUT_SHIELD = "wella"

# GEOMETRY (nm)
TRACK = 500             # metal2 track width
TRACK_PITCH = 1000
STUB = 260              # metal1 stub and via1 width
SPINE = 600             # metal3 spine width
SPINE_PITCH = 1200
UNIT_GAP = 1400         # room for a tap column
RESISTOR_GAP = 2000
RING = 600              # tap ring width
RING_MARGIN = 1000      # units to the inside of the ring
GUARD = 1400            # n-well ring to its substrate guard ring
GROUP_GAP = 6000
TIER_GAP = 6000
MIM_SIDE = 50000        # capm square
MIM_GAP = 2000          # cell to cell
MIM_MARGIN = 4000       # cell to the channel

# MIM CELL FROM THE GENERATOR AT MIM_SIDE (nm from its origin)
MIM_HALF_WIDTH = 25930
MIM_HALF_HEIGHT = 25200
MIM_STRIP = (25430, 25910)  # metal4 strip on the bottom plate's via3 column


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


def generator(device):
    return SIZES[DEVICES[device][0]][0]


def is_resistor(device):
    return "res_" in generator(device)


def finger(device):
    """Finger width, length and the half width of the unit's cell."""
    kind, width, length, fingers = SIZES[DEVICES[device][0]]
    if is_resistor(device):
        return nm(width), nm(length), 905
    half = nm(length) + (615 if "pfet" in kind else 560)
    return nm(width / fingers), nm(length), half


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
    for tier in TIERS:
        for name, body, rows in tier:
            for row in rows:
                for role, device, _ in parse_row(row):
                    if role == "unit":
                        counts[device] = counts.get(device, 0) + 1
                        assert DEVICES[device][-1] == body, (device, body)
    for device, entry in DEVICES.items():
        kind, width, length, fingers = SIZES[entry[0]]
        wanted = 1 if is_resistor(device) else fingers // 2
        if not is_resistor(device) and fingers % 2:
            sys.exit(f"{device}: {fingers} fingers do not split into two-finger units")
        if counts.get(device, 0) != wanted:
            sys.exit(f"{device}: {counts.get(device, 0)} units placed, {wanted} wanted")


def connections(role, device, body):
    """Terminals of one unit: (x offset, net, side) with side "down" for diffusion and "up" for gates."""
    width, length, half = finger(device)
    if is_resistor(device):
        top, bottom = DEVICES[device][1:3]
        return [(0, top, "up"), (0, bottom, "down")]
    drain, gate, source = DEVICES[device][1:4]
    if role == "dummy":
        drain = gate = source = body
    pitch = length + 290
    gate_offset = length // 2 + 145
    return [(-pitch, source, "down"), (0, drain, "down"), (pitch, source, "down"),
            (-gate_offset, gate, "up"), (gate_offset, gate, "up")]


def build():
    check_units()
    script = Script()
    units = []          # (tier, band, group, x centre, role, device, body)
    columns = []        # (tier, band, x centre) of tap columns between units
    groups = []         # [name, body, tier, rows, x0, x1]

    # GROUP WIDTHS AND X POSITIONS
    for tier_index, tier in enumerate(TIERS):
        x = 0
        for name, body, rows in tier:
            widths = []
            for row in rows:
                slots = parse_row(row)
                total = sum(width for _, _, width in slots)
                for left, right in zip(slots, slots[1:]):
                    resistor = any(s[1] and is_resistor(s[1]) for s in (left, right))
                    total += RESISTOR_GAP if resistor else UNIT_GAP
                widths.append(total)
            group_width = max(widths)
            groups.append([name, body, tier_index, rows, x, x + group_width + 2 * (RING_MARGIN + RING)])
            inner = x + RING + RING_MARGIN
            for band_index, row in enumerate(rows):
                slots = parse_row(row)
                cursor = inner + (group_width - widths[band_index]) // 2
                previous = None
                for role, device, width in slots:
                    if previous is not None:
                        resistor = any(s[1] and is_resistor(s[1]) for s in (previous, (role, device, width)))
                        cursor += RESISTOR_GAP if resistor else UNIT_GAP
                        if not resistor and "gap" not in (role, previous[0]):
                            columns.append((tier_index, band_index, cursor - UNIT_GAP // 2))
                    if role == "gap":
                        columns.append((tier_index, band_index, cursor + width // 2))
                    if role in ("unit", "dummy"):
                        units.append((tier_index, band_index, name, cursor + width // 2, role, device, body))
                    cursor += width
                    previous = (role, device, width)
            x += group_width + 2 * (RING_MARGIN + RING) + GROUP_GAP

    # TRACKS PER BAND
    bands = {}
    for tier_index, band_index, group, centre, role, device, body in units:
        band = bands.setdefault((tier_index, band_index), {"up": [], "down": [], "shield": [], "height": 0})
        for offset, net, side in connections(role, device, body):
            if net not in band[side]:
                band[side].append(net)
        width, length, half = finger(device)
        band["height"] = max(band["height"], length + 6000 if is_resistor(device) else width)
    def order(net):
        return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER), net)

    for (tier_index, band_index), band in bands.items():
        band["up"].sort(key=order)
        band["down"].sort(key=order)
        if set(INPUTS) <= set(band["up"]):
            band["shield"].append(INPUT_SHIELD)
            if band_index % 2:
                first, second = (band["up"].index(net) for net in INPUTS)
                band["up"][first], band["up"][second] = band["up"][second], band["up"][first]

    # BAND Y POSITIONS, BOTTOM TIER FIRST
    y = 0
    tier_bounds = {}
    for tier_index in reversed(range(len(TIERS))):
        tier_bottom = y
        y += RING + RING_MARGIN
        band_count = len(TIERS[tier_index][0][2])
        for band_index in reversed(range(band_count)):
            band = bands[(tier_index, band_index)]
            band["bottom"] = y
            band["diffusion"] = y + TRACK_PITCH * len(band["down"]) + 1000
            band["above"] = band["diffusion"] + band["height"] + 1400
            y = band["above"] + TRACK_PITCH * (len(band["up"]) + len(band["shield"])) + 600
        y += RING_MARGIN + RING
        tier_bounds[tier_index] = (tier_bottom, y)
        y += TIER_GAP
    top = y - TIER_GAP

    def track_y(band, side, net):
        if side == "down":
            return band["bottom"] + TRACK // 2 + TRACK_PITCH * band["down"].index(net)
        if side == "shield":
            return band["above"] + TRACK // 2 + TRACK_PITCH * (len(band["up"]) + band["shield"].index(net))
        return band["above"] + TRACK // 2 + TRACK_PITCH * band["up"].index(net)

    # SPINE NETS
    track_count = {}
    for band in bands.values():
        for side in ("up", "down", "shield"):
            for net in band[side]:
                track_count[net] = track_count.get(net, 0) + 1
    spine_nets = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
    channel = max(group[5] for group in groups) + 4000

    # PROTOTYPE CELLS
    script.emit("drc off")
    script.emit("snap internal")
    script.emit("load ina_core -silent")
    script.emit("proc rect {layer x0 y0 x1 y1} {box values $x0 $y0 $x1 $y1; paint $layer}")
    script.emit("proc prototype {generator args} {")
    script.emit("    set before [cellname list children ina_core]")
    script.emit("    box 0 0 0 0")
    script.emit("    magic::gencell sky130::$generator prototype {*}$args")
    script.emit("    foreach cell [cellname list children ina_core] {")
    script.emit("        if {[lsearch $before $cell] < 0} {set made $cell}")
    script.emit("    }")
    script.emit("    select cell prototype")
    script.emit("    delete")
    script.emit("    return $made")
    script.emit("}")
    for kind, (gen, width, length, fingers) in SIZES.items():
        if "res_" in gen:
            script.emit(f"set cell({kind}) [prototype {gen} l {length} guard 0]")
        else:
            script.emit(f"set cell({kind}) [prototype {gen} w {width / fingers:g} l {length:g} nf 2 guard 0 botc 0]")

    # The generator clamps w and l to 30 um unless its limits are raised. The kit's model and DRC rules set no
    # such bound.
    side = MIM_SIDE // 1000
    script.emit(f"set cell(mim) [prototype {MIM} w {side} l {side} wmax {side} lmax {side}]")

    # UNITS
    wires = {}          # (tier, band, side, net) -> [x min, x max]
    serial = {}
    for tier_index, band_index, group, centre, role, device, body in units:
        band = bands[(tier_index, band_index)]
        width, length, half = finger(device)
        origin_y = band["diffusion"] + (band["height"] // 2 if is_resistor(device) else width // 2)
        label = f"{device}_{'dummy' if role == 'dummy' else 'unit'}"
        serial[label] = serial.get(label, 0) + 1
        script.emit(f"getcell $cell({DEVICES[device][0]}) child 0 0 parent {um(centre)} {um(origin_y)}")
        script.emit(f"identify {label}_{serial[label]}")
        for offset, net, side in connections(role, device, body):
            x = centre + offset
            target = track_y(band, side, net)
            if is_resistor(device):
                start = origin_y + (1 if side == "up" else -1) * (length // 2 + 1000)
            elif side == "up":
                start = origin_y + width // 2 - 600
            else:
                start = origin_y - width // 2 + 1000
            end = target + (TRACK // 2 if side == "up" else -TRACK // 2)
            script.rect("m1", x - STUB // 2, start, x + STUB // 2, end)
            script.rect("via1", x - STUB // 2, target - STUB // 2, x + STUB // 2, target + STUB // 2)
            span = wires.setdefault((tier_index, band_index, side, net), [x, x])
            span[0] = min(span[0], x)
            span[1] = max(span[1], x)

    # INPUT SHIELD TRACKS
    for (tier_index, band_index), band in bands.items():
        for net in band["shield"]:
            spans = [wires[(tier_index, band_index, "up", name)] for name in INPUTS]
            wires[(tier_index, band_index, "shield", net)] = [min(span[0] for span in spans),
                                                             max(span[1] for span in spans)]

    # MIM CAPACITORS
    # Stacked beside the lowest tier, over its metal2 tracks. The generator brings each bottom plate up to a
    # metal4 strip on the cell's right, and a wire across the cells would short it to the top plate. The top
    # plates are therefore joined through the cells' centres and the strips along their right edge, and one
    # bar from above and one from below cross to their spines on metal4.
    lowest = len(TIERS) - 1
    tier_bottom, tier_top = tier_bounds[lowest]
    pitch = 2 * MIM_HALF_HEIGHT + MIM_GAP
    x = channel - MIM_MARGIN - MIM_HALF_WIDTH
    middle = (tier_bottom + tier_top) // 2
    centres = [middle + pitch * index - pitch * (len(CAPACITORS) - 1) // 2 for index in range(len(CAPACITORS))]
    assert x - MIM_HALF_WIDTH > max(group[5] for group in groups if group[2] == lowest) + 4000
    assert len(set(CAPACITORS.values())) == 1
    top_net, bottom_net = next(iter(CAPACITORS.values()))
    top_y = centres[-1] + MIM_HALF_HEIGHT + 1300
    bottom_y = centres[0] - MIM_HALF_HEIGHT - 1300
    assert tier_bottom < bottom_y - SPINE and top_y + SPINE < tier_top

    # SPINE SLOTS
    # Ports run to the top edge on slots of their own, and a VSS shield slot follows each input's. Other nets
    # share a slot where their spans are apart. Both inputs start at the lower of their two ends, so that
    # they run the same length beside their shields.
    spine_span = {}
    for (tier_index, band_index, side, net) in wires:
        if net in spine_nets:
            y = track_y(bands[(tier_index, band_index)], side, net)
            span = spine_span.setdefault(net, [y, y])
            span[0] = min(span[0], y)
            span[1] = max(span[1], y)
    for net, y in [(top_net, top_y), (bottom_net, bottom_y)]:
        span = spine_span.setdefault(net, [y, y])
        span[0] = min(span[0], y)
        span[1] = max(span[1], y)
    for net in PORTS:
        spine_span[net][1] = top
    input_bottom = min(spine_span[net][0] for net in INPUTS)
    for net in INPUTS:
        spine_span[net][0] = input_bottom
    channel_order = []
    for net in PORTS:
        channel_order.append(net)
        if net in INPUTS:
            channel_order.append(None)
    slots = [[spine_span[net] if net else [input_bottom, top]] for net in channel_order]
    slot_x = [channel + SPINE // 2 + SPINE_PITCH * index for index in range(len(slots))]
    spine_x = {net: x for net, x in zip(channel_order, slot_x) if net}
    shield_x = [x for net, x in zip(channel_order, slot_x) if not net]
    for net in sorted(spine_nets[len(PORTS):], key=lambda name: spine_span[name][0]):
        y0, y1 = spine_span[net]
        index = len(channel_order)
        while index < len(slots) and any(y0 < b1 + 2000 and y1 > b0 - 2000 for b0, b1 in slots[index]):
            index += 1
        if index == len(slots):
            slots.append([])
        slots[index].append([y0, y1])
        spine_x[net] = channel + SPINE // 2 + SPINE_PITCH * index

    # TRACKS
    # Both inputs run on to the farther input spine, so that their tracks have one length and cross the same
    # spines.
    for (tier_index, band_index, side, net), (x0, x1) in sorted(wires.items()):
        y = track_y(bands[(tier_index, band_index)], side, net)
        if net in INPUTS:
            x1 = max([x1] + [spine_x[name] for name in INPUTS])
        if net in spine_x:
            x1 = max(x1, spine_x[net])
            script.rect("via2", spine_x[net] - 250, y - 200, spine_x[net] + 250, y + 200)
        script.rect("m2", x0 - 400, y - TRACK // 2, x1 + 400, y + TRACK // 2)

    # MIM CAPACITORS
    for name, centre_y in zip(CAPACITORS, centres):
        script.emit(f"getcell $cell(mim) child 0 0 parent {um(x)} {um(centre_y)}")
        script.emit(f"identify {name}")
    script.rect("m4", x - SPINE // 2, centres[0], x + SPINE // 2, top_y)
    script.rect("m4", x + MIM_STRIP[0], bottom_y, x + MIM_STRIP[1], centres[-1])
    for net, x0, y in [(top_net, x - SPINE // 2, top_y), (bottom_net, x + MIM_STRIP[0], bottom_y)]:
        x1 = spine_x[net]
        script.rect("m4", x0, y - SPINE // 2, x1 + SPINE // 2, y + SPINE // 2)
        script.rect("via3", x1 - 250, y - 250, x1 + 250, y + 250)

    # TAP RINGS, STRIPS AND WELLS
    # Every diffusion must lie within 15 um of a tap (LU.2, LU.3), so each band also has a tap strip below
    # and above its units and a tap column in each gap. Strips and columns stop at local interconnect, so
    # the metal1 stubs cross them.
    def tap(x0, y0, x1, y1, diffusion, contact, metal):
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

    for name, body, tier_index, rows, x0, x1 in groups:
        y0, y1 = tier_bounds[tier_index]
        pmos = body != "VSS"
        diffusion, contact = ("nsd", "nsc") if pmos else ("psd", "psc")
        for sides in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                      (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
            tap(*sides, diffusion, contact, True)
        for band_index in range(len(rows)):
            band = bands[(tier_index, band_index)]
            low = band["diffusion"] - 1500
            high = band["diffusion"] + band["height"] + 1200
            tap(x0, low, x1, low + RING, diffusion, contact, False)
            tap(x0, high, x1, high + RING, diffusion, contact, False)
            for tier, index, x in columns:
                if tier == tier_index and index == band_index and x0 < x < x1:
                    tap(x - RING // 2, low, x + RING // 2, high + RING, diffusion, contact, False)
        if pmos:
            script.rect("nwell", x0 - 400, y0 - 400, x1 + 400, y1 + 400)

            # Substrate guard ring, tied to the VSS spine along its lower side.
            g0, g1 = GUARD, GUARD + RING
            for sides in [(x0 - g1, y0 - g1, x1 + g1, y0 - g0), (x0 - g1, y1 + g0, x1 + g1, y1 + g1),
                          (x0 - g1, y0 - g1, x0 - g0, y1 + g1), (x1 + g0, y0 - g1, x1 + g1, y1 + g1)]:
                tap(*sides, "psd", "psc", True)
            y = y0 - g0 - RING // 2
            x = x1 + g0 + RING // 2
            script.rect("via1", x - STUB // 2, y - STUB // 2, x + STUB // 2, y + STUB // 2)
            script.rect("m2", x - TRACK // 2, y - TRACK // 2, spine_x["VSS"] + TRACK // 2, y + TRACK // 2)
            script.rect("via2", spine_x["VSS"] - 250, y - 200, spine_x["VSS"] + 250, y + 200)
            spine_span["VSS"][0] = min(spine_span["VSS"][0], y)
        tied = False
        for (tier, band_index, side, net), (wx0, wx1) in wires.items():
            if tier == tier_index and net == body and net in spine_x:
                y = track_y(bands[(tier, band_index)], side, net)
                script.rect("via1", x1 - RING // 2 - STUB // 2, y - STUB // 2, x1 - RING // 2 + STUB // 2, y + STUB // 2)
                tied = True
        assert tied, name

    # SPINES
    for net, x in spine_x.items():
        y0, y1 = spine_span[net]
        script.rect("m3", x - SPINE // 2, y0 - 500, x + SPINE // 2, y1 + 500 if net not in PORTS else y1)

    # INPUT SHIELD SPINES
    # Tied to VSS by a metal4 strap below the port labels, which crosses both inputs alike.
    strap_y = top - 1500
    for x in shield_x:
        script.rect("m3", x - SPINE // 2, input_bottom - 500, x + SPINE // 2, top)
    for x in [spine_x["VSS"]] + shield_x:
        script.rect("via3", x - 250, strap_y - 250, x + 250, strap_y + 250)
    script.rect("m4", spine_x["VSS"] - SPINE // 2, strap_y - SPINE // 2,
                shield_x[-1] + SPINE // 2, strap_y + SPINE // 2)

    # PORT LABELS
    for net in PORTS:
        x = spine_x[net]
        script.emit(f"box values {(x - 250) // 5} {(top - 750) // 5} {(x + 250) // 5} {(top - 250) // 5}")
        script.emit(f"label {net} c m3")
        script.emit("port make")

    script.emit("select top cell")
    script.emit("gds write ina_core.gds")
    script.emit("quit -noprompt")
    return "\n".join(script.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
