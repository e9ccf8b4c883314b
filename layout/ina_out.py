import sys

# DEVICE SIZES
# Total width and length in um, and fingers. Even finger counts are drawn as nf / 2 units of two fingers,
# and a single finger as one unit.
SIZES = {
    "output_p": ("sky130_fd_pr__pfet_01v8_lvt", 100, 2, 2),
    "output_n": ("sky130_fd_pr__nfet_01v8", 10, 4, 1),
    "floating_p": ("sky130_fd_pr__pfet_01v8_lvt", 480, 1, 8),
    "floating_n": ("sky130_fd_pr__nfet_01v8", 10, 1, 1),
    "stack_p": ("sky130_fd_pr__pfet_01v8_lvt", 100, 10, 2),
    "stack_n": ("sky130_fd_pr__nfet_01v8", 2, 4, 1),
    "stack_source": ("sky130_fd_pr__pfet_01v8_lvt", 160, 10, 4),
    "stack_sink": ("sky130_fd_pr__nfet_01v8", 30, 20, 1),
    "switch_p": ("sky130_fd_pr__pfet_01v8", 1, 0.5, 1),
    "switch_n": ("sky130_fd_pr__nfet_01v8", 1, 0.5, 1),
    "cut_output": ("sky130_fd_pr__pfet_01v8", 200, 0.5, 8),
    "cut_source": ("sky130_fd_pr__pfet_01v8", 40, 0.5, 2),
    "cut_floating": ("sky130_fd_pr__nfet_01v8", 20, 0.5, 2),
}

# NETLIST
# Size, drain, gate, source, body.
DEVICES = {
    "xop": ("output_p", "OUT", "GP", "op_s", "VDD"),
    "xon": ("output_n", "OUT", "GN", "VSS", "VSS"),
    "xfp": ("floating_p", "fp_d", "VCP", "GP", "VDD"),
    "xfn": ("floating_n", "GP", "VCN", "GN", "VSS"),
    "xp1": ("stack_p", "p1", "p1", "VDD", "VDD"),
    "xp2": ("floating_p", "VCP", "VCP", "p1", "VDD"),
    "xps1": ("stack_sink", "VCP", "VBN", "ps1", "VSS"),
    "xps2": ("stack_sink", "ps1", "VBN", "ps2", "VSS"),
    "xps3": ("stack_sink", "ps2", "VBN", "ps3", "VSS"),
    "xps4": ("stack_sink", "ps3", "VBN", "ps4", "VSS"),
    "xps5": ("stack_sink", "ps4", "VBN", "VSS", "VSS"),
    "xn1": ("stack_n", "n1", "n1", "VSS", "VSS"),
    "xn2": ("floating_n", "VCN", "VCN", "n1", "VSS"),
    "xns": ("stack_source", "VCN", "VBP", "ns_s", "VDD"),
    "xoff_gp": ("switch_p", "GP", "SDNB", "VDD", "VDD"),
    "xoff_gn": ("switch_n", "GN", "SDN", "VSS", "VSS"),
    "xoff_vcp": ("switch_p", "VCP", "SDNB", "VDD", "VDD"),
    "xoff_vcn": ("switch_n", "VCN", "SDN", "VSS", "VSS"),
    "xcut_op": ("cut_output", "op_s", "SDN", "VDD", "VDD"),
    "xcut_fp": ("cut_floating", "fp_d", "SDNB", "GN", "VSS"),
    "xcut_ns": ("cut_source", "ns_s", "SDN", "VDD", "VDD"),
}

# FLOORPLAN
# Tiers from top to bottom, each a row of groups. A group is one well (or the substrate) inside one tap
# ring, and each of its rows is a line of units: a device name per unit, "dummy:DEVICE" for a dummy of that
# size on the group's body net, "gap:UM" for space.
TIERS = [
    [("nmos", "VSS", [
        "dummy:xps1 xps1 xps2 xps3 xps4 xps5 dummy:xps1",
        "dummy:xon xon xn1 dummy:xn1 gap:4 dummy:xfn xfn xn2 dummy:xfn gap:4 xoff_gn xoff_vcn xcut_fp"])],
    [("pmos", "VDD", [
        "dummy:xp1 xp1 dummy:xp1 gap:4 dummy:xop xop dummy:xop gap:4 xcut_op xcut_op xcut_op xcut_op",
        "dummy:xns xns xns dummy:xns gap:4 xoff_gp xoff_vcp xcut_ns"])],
    [("floating", "VDD", [
        "dummy:xfp xfp xp2 xfp xp2 xp2 xfp xp2 xfp dummy:xfp"])],
]

# MIM CAPACITORS
# Name: top plate, bottom plate. Each is one square capacitor of MIM_SIDE.
MIM = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = {
    "xc1": ("GN", "OUT"),
    "xc2": ("GN", "OUT"),
}

PORTS = "VDD VSS GP GN OUT VBP VBN VCP VCN SDN SDNB".split()

# GEOMETRY (nm)
TRACK = 800             # metal2 track width
TRACK_PITCH = 1600
STUB = 260              # metal1 stub and via1 width
SPINE = 1000            # metal3 spine width
SPINE_PITCH = 2000
UNIT_GAP = 2400         # room for a tap column
RING = 600              # tap ring width
RING_MARGIN = 1500      # units to the inside of the ring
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


def finger(device):
    """Finger width, length, fingers in a unit and the half width of the unit's cell."""
    kind, width, length, fingers = SIZES[DEVICES[device][0]]
    pmos = "pfet" in kind
    if fingers == 1:
        half = (nm(length) + (940 if pmos else 700)) // 2
        return nm(width), nm(length), 1, half
    half = nm(length) + (615 if pmos else 560)
    return nm(width / fingers), nm(length), 2, half


def parse_row(row):
    slots = []
    for word in row.split():
        role, _, device = word.rpartition(":")
        if role == "gap":
            slots.append(("gap", None, nm(float(device))))
        else:
            slots.append((role or "unit", device, 2 * finger(device)[3]))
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
        fingers = SIZES[entry[0]][3]
        if fingers > 1 and fingers % 2:
            sys.exit(f"{device}: {fingers} fingers do not split into two-finger units")
        wanted = max(1, fingers // 2)
        if counts.get(device, 0) != wanted:
            sys.exit(f"{device}: {counts.get(device, 0)} units placed, {wanted} wanted")


def connections(role, device, body):
    """Terminals of one unit: (x offset, net, side) with side "down" for diffusion and "up" for gates."""
    width, length, fingers, half = finger(device)
    drain, gate, source = DEVICES[device][1:4]
    if role == "dummy":
        drain = gate = source = body
    pitch = length + 290
    if fingers == 1:
        return [(-pitch // 2, source, "down"), (pitch // 2, drain, "down"), (0, gate, "up")]
    gate_offset = length // 2 + 145
    return [(-pitch, source, "down"), (0, drain, "down"), (pitch, source, "down"),
            (-gate_offset, gate, "up"), (gate_offset, gate, "up")]


def build():
    check_units()
    script = Script()
    units = []          # (tier, band, x centre, role, device, body)
    columns = []        # (tier, band, x centre) of tap columns between units
    groups = []         # [name, body, tier, rows, x0, x1]

    # GROUP WIDTHS AND X POSITIONS
    for tier_index, tier in enumerate(TIERS):
        x = 0
        for name, body, rows in tier:
            widths = [sum(w for _, _, w in parse_row(row)) + UNIT_GAP * (len(row.split()) - 1) for row in rows]
            group_width = max(widths)
            groups.append([name, body, tier_index, rows, x, x + group_width + 2 * (RING_MARGIN + RING)])
            for band_index, row in enumerate(rows):
                cursor = x + RING + RING_MARGIN + (group_width - widths[band_index]) // 2
                for slot_index, (role, device, width) in enumerate(parse_row(row)):
                    if slot_index:
                        cursor += UNIT_GAP
                        columns.append((tier_index, band_index, cursor - UNIT_GAP // 2))
                    if role == "gap":
                        columns.append((tier_index, band_index, cursor + width // 2))
                    else:
                        units.append((tier_index, band_index, cursor + width // 2, role, device, body))
                    cursor += width
            x = groups[-1][5] + TIER_GAP

    # TRACKS PER BAND
    bands = {}
    for tier_index, band_index, centre, role, device, body in units:
        band = bands.setdefault((tier_index, band_index), {"up": [], "down": [], "height": 0})
        for offset, net, side in connections(role, device, body):
            if net not in band[side]:
                band[side].append(net)
        band["height"] = max(band["height"], finger(device)[0])
    for band in bands.values():
        band["up"].sort()
        band["down"].sort()

    # BAND Y POSITIONS, BOTTOM TIER FIRST
    y = 0
    tier_bounds = {}
    for tier_index in reversed(range(len(TIERS))):
        tier_bottom = y
        y += RING + RING_MARGIN
        for band_index in reversed(range(len(TIERS[tier_index][0][2]))):
            band = bands[(tier_index, band_index)]
            band["bottom"] = y
            band["diffusion"] = y + TRACK_PITCH * len(band["down"]) + 2400
            band["above"] = band["diffusion"] + band["height"] + 2800
            y = band["above"] + TRACK_PITCH * len(band["up"]) + 1000
        y += RING_MARGIN + RING
        tier_bounds[tier_index] = (tier_bottom, y)
        y += TIER_GAP
    top = y - TIER_GAP

    def track_y(band, side, net):
        base = band["bottom"] if side == "down" else band["above"]
        return base + TRACK // 2 + TRACK_PITCH * band[side].index(net)

    # SPINE NETS
    # The capacitors sit right of the lowest tier, so the channel also clears them.
    track_count = {}
    for band in bands.values():
        for side in ("up", "down"):
            for net in band[side]:
                track_count[net] = track_count.get(net, 0) + 1
    spine_nets = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
    lowest = len(TIERS) - 1
    lowest_right = max(group[5] for group in groups if group[2] == lowest)
    mim_room = 4000 + len(CAPACITORS) * (2 * MIM_HALF_WIDTH + MIM_GAP) + MIM_MARGIN
    channel = max(max(group[5] for group in groups) + 4000, lowest_right + mim_room)
    spine_x = {net: channel + SPINE // 2 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}

    # PROTOTYPE CELLS
    script.emit("drc off")
    script.emit("snap internal")
    script.emit("load ina_out -silent")
    script.emit("proc rect {layer x0 y0 x1 y1} {box values $x0 $y0 $x1 $y1; paint $layer}")
    script.emit("proc prototype {generator args} {")
    script.emit("    set before [cellname list children ina_out]")
    script.emit("    box 0 0 0 0")
    script.emit("    magic::gencell sky130::$generator prototype {*}$args")
    script.emit("    foreach cell [cellname list children ina_out] {")
    script.emit("        if {[lsearch $before $cell] < 0} {set made $cell}")
    script.emit("    }")
    script.emit("    select cell prototype")
    script.emit("    delete")
    script.emit("    return $made")
    script.emit("}")
    for kind, (gen, width, length, fingers) in SIZES.items():
        per_unit = 1 if fingers == 1 else 2
        script.emit(f"set cell({kind}) [prototype {gen} w {width / fingers:g} l {length:g} nf {per_unit} "
                    "guard 0 botc 0]")

    # The generator clamps w and l to 30 um unless its limits are raised. The kit's model and DRC rules set no
    # such bound.
    side = MIM_SIDE // 1000
    script.emit(f"set cell(mim) [prototype {MIM} w {side} l {side} wmax {side} lmax {side}]")

    # UNITS
    # Stubs leave the diffusion from its middle and the gate from the top of the channel, so that on short
    # fingers a gate stub never runs beside a source or drain stub.
    wires = {}          # (tier, band, side, net) -> [x min, x max]
    serial = {}
    for tier_index, band_index, centre, role, device, body in units:
        band = bands[(tier_index, band_index)]
        width = finger(device)[0]
        origin_y = band["diffusion"] + width // 2
        label = f"{device}_{'dummy' if role == 'dummy' else 'unit'}"
        serial[label] = serial.get(label, 0) + 1
        script.emit(f"getcell $cell({DEVICES[device][0]}) child 0 0 parent {um(centre)} {um(origin_y)}")
        script.emit(f"identify {label}_{serial[label]}")
        for offset, net, side in connections(role, device, body):
            x = centre + offset
            target = track_y(band, side, net)
            start = origin_y + width // 2 if side == "up" else origin_y
            end = target + (TRACK // 2 if side == "up" else -TRACK // 2)
            script.rect("m1", x - STUB // 2, start, x + STUB // 2, end)
            script.rect("via1", x - STUB // 2, target - 250, x + STUB // 2, target + 250)
            span = wires.setdefault((tier_index, band_index, side, net), [x, x])
            span[0] = min(span[0], x)
            span[1] = max(span[1], x)

    # TRACKS
    spine_span = {}
    for (tier_index, band_index, side, net), (x0, x1) in sorted(wires.items()):
        y = track_y(bands[(tier_index, band_index)], side, net)
        if net in spine_x:
            x1 = max(x1, spine_x[net])
            script.rect("via2", spine_x[net] - 300, y - 250, spine_x[net] + 300, y + 250)
            span = spine_span.setdefault(net, [y, y])
            span[0] = min(span[0], y)
            span[1] = max(span[1], y)
        script.rect("m2", x0 - 400, y - TRACK // 2, x1 + 400, y + TRACK // 2)

    # MIM CAPACITORS
    # Side by side right of the lowest tier, level with its top band's units, where no metal2 track runs. The
    # generator brings each bottom plate up to a metal4 strip on the cell's right, and a wire across the cells
    # would short it to the top plate. The top plates are therefore joined above the cells and the strips
    # below them, and both bars cross the channel on metal4 to their spines.
    band = bands[(lowest, 0)]
    centre_y = band["diffusion"] + band["height"] // 2
    assert band["bottom"] + TRACK_PITCH * len(band["down"]) < centre_y - MIM_HALF_HEIGHT
    assert centre_y + MIM_HALF_HEIGHT < band["above"]
    pitch = 2 * MIM_HALF_WIDTH + MIM_GAP
    right = channel - MIM_MARGIN - MIM_HALF_WIDTH
    centres = [right - pitch * index for index in reversed(range(len(CAPACITORS)))]
    assert centres[0] - MIM_HALF_WIDTH >= lowest_right + 4000
    # Top plates on different nets get bars at different heights, the net of the rightmost cell lowest, so that
    # no stub crosses another net's bar on its way up.
    assert len({bottom for _, bottom in CAPACITORS.values()}) == 1
    bottom_net = next(iter(CAPACITORS.values()))[1]
    first = {}
    for name, x in zip(CAPACITORS, centres):
        first.setdefault(CAPACITORS[name][0], x)
    top_nets = sorted(first, key=first.get, reverse=True)
    bar_y = {net: centre_y + MIM_HALF_HEIGHT + 1300 + 1500 * index for index, net in enumerate(top_nets)}
    bottom_y = centre_y - MIM_HALF_HEIGHT - 1300

    for name, x in zip(CAPACITORS, centres):
        script.emit(f"getcell $cell(mim) child 0 0 parent {um(x)} {um(centre_y)}")
        script.emit(f"identify {name}")
        script.rect("m4", x - SPINE // 2, centre_y, x + SPINE // 2, bar_y[CAPACITORS[name][0]])
        script.rect("m4", x + MIM_STRIP[0], bottom_y, x + MIM_STRIP[1], centre_y)
    bars = [(net, first[net] - SPINE // 2, bar_y[net]) for net in top_nets]
    for net, x0, y in bars + [(bottom_net, centres[0] + MIM_STRIP[0], bottom_y)]:
        x1 = spine_x[net]
        script.rect("m4", x0, y - SPINE // 2, x1 + SPINE // 2, y + SPINE // 2)
        script.rect("via3", x1 - 300, y - 300, x1 + 300, y + 300)
        span = spine_span.setdefault(net, [y, y])
        span[0] = min(span[0], y)
        span[1] = max(span[1], y)

    # SPINES
    for net, x in spine_x.items():
        y0, y1 = spine_span[net]
        y1 = top if net in PORTS else y1 + 500
        script.rect("m3", x - SPINE // 2, y0 - 500, x + SPINE // 2, y1)

    # TAP RINGS, STRIPS AND WELLS
    # Every diffusion must lie within 15 um of a tap (LU.2, LU.3), so each band also has a tap strip below
    # and above its units and a tap column in each gap. Strips and columns stop at local interconnect, so
    # the metal1 stubs cross them.
    def tap(x0, y0, x1, y1, metal):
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
            tap(*sides, True)
        for band_index in range(len(rows)):
            band = bands[(tier_index, band_index)]
            low = band["diffusion"] - 1500
            high = band["diffusion"] + band["height"] + 1200
            tap(x0, low, x1, low + RING, False)
            tap(x0, high, x1, high + RING, False)
            for tier, index, x in columns:
                if tier == tier_index and index == band_index and x0 < x < x1:
                    tap(x - RING // 2, low, x + RING // 2, high + RING, False)
        if pmos:
            script.rect("nwell", x0 - 400, y0 - 400, x1 + 400, y1 + 400)
        tied = False
        for (tier, band_index, side, net), (wx0, wx1) in wires.items():
            if tier == tier_index and net == body:
                y = track_y(bands[(tier, band_index)], side, net)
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
    script.emit("gds write ina_out.gds")
    script.emit("quit -noprompt")
    return "\n".join(script.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
