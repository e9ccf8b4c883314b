import sys

P = "sky130_fd_pr__pfet_01v8"
PL = "sky130_fd_pr__pfet_01v8_lvt"
N = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# MOS DEVICES
# Generator, total width and length in um, fingers, then drain, gate, source and body.
MOS = {
    "xbias_p1": (PL, 2, 20, 1, "bias_p1", "VBP", "VDD", "VDD"),
    "xbias_p2": (PL, 2, 20, 1, "bias_p2", "VBP", "bias_p1", "VDD"),
    "xbias_p3": (PL, 2, 20, 1, "bias_p3", "VBP", "bias_p2", "VDD"),
    "xbias_p4": (PL, 2, 20, 1, "bias_n", "VBP", "bias_p3", "VDD"),
    "xbias_n": (N, 20, 10, 20, "bias_n", "bias_n", "VSS", "VSS"),
    "xtail": (N, 1, 10, 1, "tail", "bias_n", "VSS", "VSS"),
    "xin_ref": (N, 10, 10, 2, "drain_ref", "REF", "tail", "VSS"),
    "xin_sense": (N, 10, 10, 2, "drain_sense", "sense", "tail", "VSS"),
    "xload_ref": (P, 13.44, 10, 16, "drain_ref", "drain_ref", "VDD", "VDD"),
    "xload_sense": (P, 13.44, 10, 16, "drain_sense", "drain_sense", "VDD", "VDD"),
    "xsource": (P, 0.84, 10, 1, "x", "drain_ref", "VDD", "VDD"),
    "xcopy": (P, 0.84, 10, 1, "flip", "drain_sense", "VDD", "VDD"),
    "xflip": (N, 1, 10, 1, "flip", "flip", "VSS", "VSS"),
    "xsink": (N, 1, 10, 1, "x", "flip", "VSS", "VSS"),
    "xbuffer_tail": (PL, 64, 10, 4, "buffer_tail", "VBP", "VDD", "VDD"),
    "xbuffer_in": (PL, 80, 8, 4, "in_drain", "x", "buffer_tail", "buffer_tail"),
    "xbuffer_fb": (PL, 80, 8, 4, "fb_drain", "vs", "buffer_tail", "buffer_tail"),
    "xbuffer_in_cascode": (PL, 200, 1, 4, "stage", "cbias", "in_drain", "buffer_tail"),
    "xbuffer_fb_cascode": (PL, 200, 1, 4, "mirror", "cbias", "fb_drain", "buffer_tail"),
    "xbuffer_shift1": (PL, 0.5, 20, 1, "shift", "cbias", "buffer_tail", "buffer_tail"),
    "xbuffer_shift2": (PL, 0.5, 20, 1, "cbias", "cbias", "shift", "buffer_tail"),
    "xbuffer_shift_sink": (N, 8, 10, 8, "cbias", "bias_n", "VSS", "VSS"),
    "xbuffer_mirror": (NL, 20, 20, 2, "mirror", "mirror", "VSS", "VSS"),
    "xbuffer_load": (NL, 20, 20, 2, "stage", "mirror", "VSS", "VSS"),
    "xbuffer_source": (PL, 128, 10, 8, "drive_c", "VBP", "VDD", "VDD"),
    "xbuffer_cascode": (PL, 64, 4, 4, "vs", "VBPC", "drive_c", "VDD"),
    "xbuffer_drive": (NL, 10, 1, 2, "vs", "stage", "VSS", "VSS"),
    "xservo_p": (P, 1, 0.5, 1, "servob", "SERVO", "VDD", "VDD"),
    "xservo_n": (N, 1, 0.5, 1, "servob", "SERVO", "VSS", "VSS"),
    "xhold": (N, 20, 0.5, 4, "REFB", "servob", "FOOT", "VSS"),
    "xconnect_n": (NL, 20, 0.15, 4, "connect", "SERVO", "REFB", "VSS"),
    "xconnect_p": (PL, 60, 0.35, 4, "connect", "servob", "REFB", "VDD"),
    "xsense_n": (N, 2, 0.5, 1, "sense", "SERVO", "OUT", "VSS"),
    "xsense_p": (P, 2, 0.5, 1, "sense", "servob", "OUT", "VDD"),
    "xhold_n": (N, 2, 0.5, 1, "sense", "servob", "vs", "VSS"),
    "xhold_p": (P, 2, 0.5, 1, "sense", "SERVO", "vs", "VDD"),
}

# Drawn one finger a unit: the pair so that it interdigitates, and xconnect_n because at l 0.15 the
# generator contacts every other gate from below.
SINGLE = {"xin_ref", "xin_sense", "xconnect_n"}

# ATTENUATOR
# Terminal above and below each unit, turned so that neighbours share a side.
RESISTORS = {
    "xatt1": ("vs", "att1"),
    "xatt2": ("att2", "att1"),
    "xatt3": ("att2", "att3"),
    "xatt4": ("att4", "att3"),
    "xatt5": ("att4", "att5"),
    "xatt6": ("att6", "att5"),
    "xatt7": ("att6", "att7"),
    "xatt8": ("connect", "att7"),
    "xatt9": ("REFB", "att9"),
    "xatt10": ("att10", "att9"),
    "xatt11": ("att10", "att11"),
    "xatt12": ("FOOT", "att11"),
}
RESISTOR_LENGTH = 214.6

# MIM CAPACITORS
# Top plate, bottom plate and side in um.
CAPACITORS = {
    "xci": ("x", "REF", 316.2),
    "xbuffer_cc": ("in_drain", "vs", 45),
}

# FLOORPLAN
# The transistor groups stack from top to bottom left of the spine channel, and the attenuator and the MIM
# array sit right of it. A group is one well (or the substrate) in one tap ring. Each row is a line of units:
# a device per unit, "dummy:DEVICE" for a dummy on the group's body, "gap:UM" for space.
GROUPS = [
    ("pmos", "VDD", [
        "dummy:xbuffer_source xbuffer_source xbuffer_source xbuffer_tail xbuffer_tail "
        "xbuffer_source xbuffer_source dummy:xbuffer_source",
        "dummy:xbuffer_cascode xbuffer_cascode xbuffer_cascode dummy:xbuffer_cascode gap:4 "
        "xconnect_p xconnect_p",
        "dummy:xload_ref xload_ref xload_sense xload_ref xload_sense xload_ref xload_sense dummy:xload_ref",
        "dummy:xload_ref xload_sense xload_ref xsource xcopy xload_ref xload_sense dummy:xload_ref",
        "dummy:xload_ref xload_sense xload_ref xload_sense xload_ref xload_sense xload_ref dummy:xload_ref",
        "xbias_p1 xbias_p2 xbias_p3 xbias_p4 gap:4 xservo_p xsense_p xhold_p"]),
    ("buffer", "buffer_tail", [
        "dummy:xbuffer_in xbuffer_in xbuffer_fb xbuffer_fb xbuffer_in dummy:xbuffer_in",
        "dummy:xbuffer_in_cascode xbuffer_in_cascode xbuffer_fb_cascode xbuffer_fb_cascode "
        "xbuffer_in_cascode dummy:xbuffer_in_cascode gap:4 xbuffer_shift1 xbuffer_shift2"]),
    ("nmos", "VSS", [
        "dummy:xbias_n xbias_n xbias_n xbias_n xbias_n xbias_n dummy:xbias_n",
        "dummy:xbias_n xbias_n xbias_n xtail xbias_n xbias_n xbias_n dummy:xbias_n",
        "dummy:xbuffer_shift_sink xbuffer_shift_sink xbuffer_shift_sink xbuffer_shift_sink "
        "xbuffer_shift_sink dummy:xbuffer_shift_sink gap:4 dummy:xflip xflip xsink dummy:xflip",
        "dummy:xin_ref xin_ref xin_sense xin_sense xin_ref dummy:xin_ref gap:4 xhold xhold xconnect_n "
        "xconnect_n xconnect_n xconnect_n xbuffer_drive xservo_n xsense_n xhold_n",
        "dummy:xbuffer_mirror xbuffer_mirror xbuffer_load dummy:xbuffer_mirror"]),
]
ATTENUATOR = ("attenuator", "REF", [
    "dummy:xatt1 " + " ".join(RESISTORS) + " dummy:xatt12"])

PORTS = "VDD VSS OUT REF FOOT REFB VBP VBPC SERVO".split()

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
CHANNEL_MARGIN = 4000
MIM_ROW_GAP = 4000      # room for two metal4 bars
MIM_BAR = 1300          # cell edge to bar centre

# Offsets in the generator's cells (nm). A transistor's diffusion ends DIFFUSION_DROP under w / 2, a MIM
# cell reaches MIM_RIM beyond its plate, and the metal4 strip on its bottom plate lies MIM_STRIP right of it.
DIFFUSION_DROP = {"pfet": 180, "nfet": 155}
MIM_RIM = (930, 200)
MIM_STRIP = (430, 910)


def nm(value):
    return int(round(value * 1000))


def um(value):
    assert value % 5 == 0, value
    return f"{value / 1000:.3f}um"


def rect(lines, layer, x0, y0, x1, y1):
    corners = [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]
    assert all(value % 5 == 0 for value in corners), corners
    lines.append(f"rect {layer} " + " ".join(str(value // 5) for value in corners))


# UNIT SHAPES
def fingers(device):
    return 1 if MOS[device][3] == 1 or device in SINGLE else 2


def prototype(device):
    if device in RESISTORS:
        return (RES, 1.41, RESISTOR_LENGTH, 1)
    kind, width, length, count = MOS[device][:4]
    return (kind, width / count, length, fingers(device))


def half_width(device):                # as the generator draws it
    if device in RESISTORS:
        return 905
    kind, width, length, count = prototype(device)
    length = nm(length)
    if count == 2:
        return length + (615 if "pfet" in kind else 560)
    return length // 2 + (470 if "pfet" in kind else 415)


def finger_width(device):
    return nm(prototype(device)[1])


def contact_pitch(device):
    return nm(MOS[device][2]) + 290


def connections(role, device, body):
    """Terminals of one unit: (x offset, net, side), "down" for diffusion and "up" for gates."""
    if device in RESISTORS:
        top, bottom = (body, body) if role == "dummy" else RESISTORS[device]
        return [(0, top, "up"), (0, bottom, "down")]
    drain, gate, source = (body,) * 3 if role == "dummy" else MOS[device][4:7]
    pitch = contact_pitch(device)
    if fingers(device) == 1:
        return [(-pitch // 2, source, "down"), (pitch // 2, drain, "down"), (0, gate, "up")]
    return [(-pitch, source, "down"), (0, drain, "down"), (pitch, source, "down"),
            (-pitch // 2, gate, "up"), (pitch // 2, gate, "up")]


def parse_row(row):
    slots = []
    for word in row.split():
        role, _, device = word.rpartition(":")
        if role == "gap":
            slots.append(("gap", None, nm(float(device))))
        else:
            slots.append((role or "unit", device, 2 * half_width(device)))
    return slots


def check_units():
    counts = {}
    for name, body, rows in GROUPS + [ATTENUATOR]:
        for row in rows:
            for role, device, _ in parse_row(row):
                if role == "unit":
                    counts[device] = counts.get(device, 0) + 1
                if role != "gap" and device in MOS:
                    assert MOS[device][7] == body, (device, body)
    for device in list(MOS) + list(RESISTORS):
        wanted = 1 if device in RESISTORS else MOS[device][3] // fingers(device)
        if counts.get(device, 0) != wanted:
            sys.exit(f"{device}: {counts.get(device, 0)} units placed, {wanted} wanted")


def track_order(net):
    """X is kept off the track next to FLIP, and the other tracks stay in name order."""
    return (0 if net == "x" else 1 if net == "VSS" else 2, net)


class Group:
    def __init__(self, name, body, rows):
        self.name, self.body = name, body
        self.bands = []
        self.width = 0
        for row in rows:
            slots = parse_row(row)
            total = sum(width for _, _, width in slots)
            for left, right in zip(slots, slots[1:]):
                total += self.gap(left, right)
            self.width = max(self.width, total)
            band = {"up": [], "down": [], "height": 0, "slots": slots}
            for role, device, width in slots:
                if role == "gap":
                    continue
                for offset, net, side in connections(role, device, body):
                    if net not in band[side]:
                        band[side].append(net)
                height = nm(RESISTOR_LENGTH) + 6000 if device in RESISTORS else finger_width(device)
                band["height"] = max(band["height"], height)
            band["up"].sort(key=track_order)
            band["down"].sort(key=track_order)
            self.bands.append(band)
        self.outer_width = self.width + 2 * (RING + RING_MARGIN)
        self.outer_height = 2 * (RING + RING_MARGIN) + sum(self.band_height(band) for band in self.bands)

    @staticmethod
    def gap(left, right):
        if any(slot[1] in RESISTORS for slot in (left, right)):
            return RESISTOR_GAP
        return UNIT_GAP

    @staticmethod
    def band_height(band):
        return TRACK_PITCH * (len(band["down"]) + len(band["up"])) + 2400 + band["height"] + 2800 + 1000

    def place(self, x0, y0):
        """Lower left corner of the ring; the first row is the top band. Units are (band, x centre, role,
        device) and tap columns (band, x centre)."""
        self.x0, self.y0 = x0, y0
        self.units, self.columns = [], []
        self.x1, self.y1 = x0 + self.outer_width, y0 + self.outer_height
        y = y0 + RING + RING_MARGIN
        for band in reversed(self.bands):
            band["bottom"] = y
            band["diffusion"] = y + TRACK_PITCH * len(band["down"]) + 2400
            band["above"] = band["diffusion"] + band["height"] + 2800
            y = band["above"] + TRACK_PITCH * len(band["up"]) + 1000
        inner = x0 + RING + RING_MARGIN
        for index, band in enumerate(self.bands):
            slots = band["slots"]
            cursor = inner
            previous = None
            for slot in slots:
                role, device, width = slot
                if previous is not None:
                    cursor += self.gap(previous, slot)
                    if self.gap(previous, slot) == UNIT_GAP and "gap" not in (role, previous[0]):
                        self.columns.append((index, cursor - UNIT_GAP // 2))
                if role == "gap":
                    self.columns.append((index, cursor + width // 2))
                else:
                    self.units.append((index, cursor + width // 2, role, device))
                cursor += width
                previous = slot

    def track_y(self, index, side, net):
        band = self.bands[index]
        if side == "down":
            return band["bottom"] + TRACK // 2 + TRACK_PITCH * band["down"].index(net)
        return band["above"] + TRACK // 2 + TRACK_PITCH * band["up"].index(net)


def build():
    check_units()
    lines = []
    groups = [Group(*entry) for entry in GROUPS]
    attenuator = Group(*ATTENUATOR)

    # SPINE NETS
    count = {}
    for group in groups + [attenuator]:
        for band in group.bands:
            for net in band["up"] + band["down"]:
                count[net] = count.get(net, 0) + 1
    plates = {net for top, bottom, side in CAPACITORS.values() for net in (top, bottom)}
    spine_nets = PORTS + sorted(net for net in count if net not in PORTS and (count[net] > 1 or net in plates))

    # The integrator node and REF take the first two slots, nearest the groups, and the attenuator's nets,
    # which sit at up to 133 kOhm, follow them. The supplies and the nets referred to
    # them take the last slots. FLIP, the sense mirror's nmos diode at a few picoamperes, lies between VSS
    # and BIAS_N, both referred to VSS like itself, because a few fF to a node that stays with REF moves its
    # current against X.
    first = ["x", "REF", "FOOT", "REFB", "connect", "OUT"]
    last = ["VBP", "VBPC", "VDD", "VSS", "flip", "bias_n"]
    spine_nets = first + [net for net in spine_nets if net not in first + last] + last

    # PLACEMENT
    y = 0
    for group in reversed(groups):
        group.place(0, y)
        y = group.y1 + GROUP_GAP
    left_top = y - GROUP_GAP
    channel = max(group.x1 for group in groups) + CHANNEL_MARGIN
    spine_x = {net: channel + SPINE // 2 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}
    right = channel + SPINE_PITCH * len(spine_nets) + CHANNEL_MARGIN

    sides = [nm(side) for _, _, side in CAPACITORS.values()]
    mim_width = max(sides) + 2 * MIM_RIM[0]
    mim_height = sum(side + 2 * MIM_RIM[1] + MIM_ROW_GAP for side in sides) - MIM_ROW_GAP + 2 * (MIM_BAR + SPINE // 2)
    top = max(left_top, attenuator.outer_height, mim_height)

    # The attenuator's tracks run left across the channel to their spines and the groups' tracks run right
    # to theirs, so the attenuator is lowered from the top until no two of them meet in the channel.
    def crossings(group):
        return [(group.track_y(index, side, net), spine_x[net]) for index, band in enumerate(group.bands)
                for side in ("up", "down") for net in band[side] if net in spine_x]

    left = [crossing for group in groups for crossing in crossings(group)]
    for step in range((top - attenuator.outer_height) // 100 + 1):
        attenuator.place(right, top - attenuator.outer_height - 100 * step)
        if all(abs(y - y_left) >= TRACK + 300 or x >= x_left
               for y, x in crossings(attenuator) for y_left, x_left in left):
            break
    else:
        sys.exit("the attenuator's tracks meet the groups' tracks at every height")
    mim_left = attenuator.x1 + GROUP_GAP

    # PROTOTYPE CELLS
    lines += [
        "drc off",
        "snap internal",
        "load ina_servo -silent",
        "proc rect {layer x0 y0 x1 y1} {box values $x0 $y0 $x1 $y1; paint $layer}",
        "proc prototype {generator args} {",
        "    set before [cellname list children ina_servo]",
        "    box 0 0 0 0",
        "    magic::gencell sky130::$generator prototype {*}$args",
        "    foreach cell [cellname list children ina_servo] {",
        "        if {[lsearch $before $cell] < 0} {set made $cell}",
        "    }",
        "    select cell prototype",
        "    delete",
        "    return $made",
        "}",
    ]
    cells = {}
    for device in list(MOS) + list(RESISTORS):
        key = prototype(device)
        if key in cells:
            continue
        cells[key] = f"c{len(cells)}"
        kind, width, length, count = key
        if kind == RES:
            lines.append(f"set cell({cells[key]}) [prototype {kind} l {length} guard 0]")
        else:
            lines.append(f"set cell({cells[key]}) [prototype {kind} w {width:g} l {length:g} nf {count} "
                         "guard 0 botc 0]")

    # The generator clamps w and l to 30 um unless its limits are raised. The kit's model and DRC rules set no
    # such bound.
    for side in sorted({side for _, _, side in CAPACITORS.values()}):
        lines.append(f"set cell(mim{side}) [prototype {MIM} w {side} l {side} wmax {side} lmax {side}]")

    # UNITS
    wires = {}          # (group, band, side, net) -> [x min, x max]
    serial = {}
    for group in groups + [attenuator]:
        for index, centre, role, device in group.units:
            band = group.bands[index]
            width = finger_width(device)
            if device in RESISTORS:
                origin_y = band["diffusion"] + band["height"] // 2
            else:
                origin_y = band["diffusion"] + width // 2
            lines.append(f"getcell $cell({cells[prototype(device)]}) child 0 0 parent {um(centre)} {um(origin_y)}")
            serial[device, role] = serial.get((device, role), 0) + 1
            lines.append(f"identify {device}_{role}_{serial[device, role]}")
            for offset, net, side in connections(role, device, group.body):
                x = centre + offset
                target = group.track_y(index, side, net)
                if device in RESISTORS:
                    start = origin_y + (1 if side == "up" else -1) * (nm(RESISTOR_LENGTH) // 2 + 1000)
                else:
                    drop = DIFFUSION_DROP["pfet" if "pfet" in MOS[device][0] else "nfet"]
                    start = origin_y + width // 2 - drop + (250 if side == "up" else 0)
                end = target + (TRACK // 2 if side == "up" else -TRACK // 2)
                rect(lines, "m1", x - STUB // 2, start, x + STUB // 2, end)
                rect(lines, "via1", x - STUB // 2, target - 250, x + STUB // 2, target + 250)
                span = wires.setdefault((group.name, index, side, net), [x, x])
                span[0] = min(span[0], x)
                span[1] = max(span[1], x)

    # TRACKS
    spine_span = {}
    by_name = {group.name: group for group in groups + [attenuator]}
    for (name, index, side, net), (x0, x1) in sorted(wires.items()):
        y = by_name[name].track_y(index, side, net)
        if net in spine_x:
            x0 = min(x0, spine_x[net])
            x1 = max(x1, spine_x[net])
            rect(lines, "via2", spine_x[net] - 300, y - 250, spine_x[net] + 300, y + 250)
            span = spine_span.setdefault(net, [y, y])
            span[0] = min(span[0], y)
            span[1] = max(span[1], y)
        rect(lines, "m2", x0 - 400, y - TRACK // 2, x1 + 400, y + TRACK // 2)

    # MIM CELLS
    # One column from the top: the integrator as a single cell, whose edge couples least to the substrate, and
    # xbuffer_cc below it. Each top plate has a metal4 bar above its cell and each bottom plate strip a bar
    # below it, and both bars run left over the attenuator to their spines.
    bars = {}           # (y, net) -> x extent
    cell_top = top - MIM_BAR - SPINE // 2
    for name, (top_net, bottom_net, side) in CAPACITORS.items():
        half = nm(side) // 2
        x = mim_left + MIM_RIM[0] + half
        centre_y = cell_top - MIM_RIM[1] - half
        cell_top = centre_y - half - MIM_RIM[1] - MIM_ROW_GAP
        lines.append(f"getcell $cell(mim{side}) child 0 0 parent {um(x)} {um(centre_y)}")
        lines.append(f"identify {name}")
        top_y = centre_y + half + MIM_RIM[1] + MIM_BAR
        bottom_y = centre_y - half - MIM_RIM[1] - MIM_BAR
        rect(lines, "m4", x - SPINE // 2, centre_y, x + SPINE // 2, top_y + SPINE // 2)
        rect(lines, "m4", x + half + MIM_STRIP[0], bottom_y - SPINE // 2, x + half + MIM_STRIP[1], centre_y)
        for y, net, x_end in [(top_y, top_net, x + SPINE // 2), (bottom_y, bottom_net, x + half + MIM_STRIP[1])]:
            bars[(y, net)] = max(bars.get((y, net), x_end), x_end)
    for (y, net), x_end in bars.items():
        x = spine_x[net]
        rect(lines, "m4", x - SPINE // 2, y - SPINE // 2, x_end, y + SPINE // 2)
        rect(lines, "via3", x - 300, y - 300, x + 300, y + 300)
        span = spine_span.setdefault(net, [y, y])
        span[0] = min(span[0], y)
        span[1] = max(span[1], y)

    # SPINES
    for net, x in spine_x.items():
        y0, y1 = spine_span[net]
        y1 = top if net in PORTS else y1 + 500
        rect(lines, "m3", x - SPINE // 2, y0 - 500, x + SPINE // 2, y1)

    # TAP RINGS, STRIPS AND WELLS
    # Every diffusion must lie within 15 um of a tap (LU.2, LU.3), so each band also has a tap strip below
    # and above its units and a tap column in each gap. Strips and columns stop at local interconnect, so
    # the metal1 stubs cross them.
    def tap(x0, y0, x1, y1, metal):
        rect(lines, diffusion, x0, y0, x1, y1)
        rect(lines, "li", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            cut = (x0 + 600, (y0 + y1) // 2 - 85, x1 - 600, (y0 + y1) // 2 + 85)
        else:
            cut = ((x0 + x1) // 2 - 85, y0 + 600, (x0 + x1) // 2 + 85, y1 - 600)
        rect(lines, contact, *cut)
        if metal:
            rect(lines, "m1", x0, y0, x1, y1)
            rect(lines, "mcon", *cut)

    for group in groups + [attenuator]:
        x0, y0, x1, y1 = group.x0, group.y0, group.x1, group.y1
        well = group.body != "VSS"
        diffusion, contact = ("nsd", "nsc") if well else ("psd", "psc")
        for sides in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                      (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
            tap(*sides, True)
        for index, band in enumerate(group.bands):
            low = band["diffusion"] - 1500
            high = band["diffusion"] + band["height"] + 1200
            tap(x0, low, x1, low + RING, False)
            tap(x0, high, x1, high + RING, False)
            for column_band, x in group.columns:
                if column_band == index:
                    tap(x - RING // 2, low, x + RING // 2, high + RING, False)
        if well:
            rect(lines, "nwell", x0 - 400, y0 - 400, x1 + 400, y1 + 400)

        # Body tie where the body's tracks cross the ring on their way to the channel.
        tie_x = x0 + RING // 2 if group is attenuator else x1 - RING // 2
        ties = [group.track_y(index, side, net) for (name, index, side, net) in wires
                if name == group.name and net == group.body]
        assert ties, group.name
        for y in ties:
            rect(lines, "via1", tie_x - 200, y - 250, tie_x + 200, y + 250)

    # PORT LABELS
    for net in PORTS:
        x = spine_x[net]
        lines.append(f"box values {(x - 250) // 5} {(top - 750) // 5} {(x + 250) // 5} {(top - 250) // 5}")
        lines.append(f"label {net} c m3")
        lines.append("port make")

    lines += ["select top cell", "gds write ina_servo.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
