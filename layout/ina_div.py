import sys

# UNITS
# Slots from left to right. The FB-to-FOOT unit xr10 sits in slot 6, and the nine units above it sit at
# distances -5 to -1 and +2, +3, +4, +6 from it, which sum to zero. A linear gradient then moves the nine
# units' sum by the same fraction as xr10, and the ratio keeps only second-order terms. The two inner
# dummies fill the holes, so every unit sees a neighbour on both sides.
SLOTS = "dummy xr1 xr2 xr3 xr4 xr5 xr10 dummy xr6 xr7 xr8 dummy xr9 dummy".split()

# Top terminal, bottom terminal. The chain runs as a serpentine, so each inner node joins two unit heads
# on the same side.
RESISTORS = {
    "xr1": ("r1", "OUT"),
    "xr2": ("r1", "r2"),
    "xr3": ("r3", "r2"),
    "xr4": ("r3", "r4"),
    "xr5": ("r5", "r4"),
    "xr6": ("r5", "r6"),
    "xr7": ("r7", "r6"),
    "xr8": ("r7", "r8"),
    "xr9": ("FB", "r8"),
    "xr10": ("FB", "FOOT"),
}
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_LENGTH = 214.6

# SHUTDOWN SWITCH
# xon_div, w 200 l 0.5, as four units of two 25 um fingers: drain, gate, source.
SWITCH = ("REF", "SDNB", "FOOT")
SWITCH_UNITS = 4
SWITCH_FINGER = 25.0
SWITCH_LENGTH = 0.5

PORTS = "OUT FB FOOT REF SDNB".split()

# GEOMETRY (nm)
SLOT_PITCH = 3810
RESISTOR_HALF_HEIGHT = 109380
HEAD = 108300           # unit centre to the head's metal1
UNIT_PITCH = 4520
TRACK = 800
TRACK_PITCH = 1600
STUB = 260
SPINE = 1000
SPINE_PITCH = 2000
RING = 600
MARGIN = 1500
CLEARANCE = 2400        # last track to a unit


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

    def tap(self, x0, y0, x1, y1, metal):
        self.rect("psd", x0, y0, x1, y1)
        self.rect("li", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            cut = (x0 + 600, (y0 + y1) // 2 - 85, x1 - 600, (y0 + y1) // 2 + 85)
        else:
            cut = ((x0 + x1) // 2 - 85, y0 + 600, (x0 + x1) // 2 + 85, y1 - 600)
        self.rect("psc", *cut)
        if metal:
            self.rect("m1", x0, y0, x1, y1)
            self.rect("mcon", *cut)


def build():
    script = Script()
    script.emit("drc off")
    script.emit("snap internal")
    script.emit("load ina_div -silent")
    script.emit("proc rect {layer x0 y0 x1 y1} {box values $x0 $y0 $x1 $y1; paint $layer}")
    script.emit("proc prototype {generator args} {")
    script.emit("    set before [cellname list children ina_div]")
    script.emit("    box 0 0 0 0")
    script.emit("    magic::gencell sky130::$generator prototype {*}$args")
    script.emit("    foreach cell [cellname list children ina_div] {")
    script.emit("        if {[lsearch $before $cell] < 0} {set made $cell}")
    script.emit("    }")
    script.emit("    select cell prototype")
    script.emit("    delete")
    script.emit("    return $made")
    script.emit("}")
    script.emit(f"set resistor [prototype {RESISTOR} l {RESISTOR_LENGTH} guard 0]")
    script.emit(f"set switch [prototype sky130_fd_pr__nfet_01v8 w {SWITCH_FINGER} l {SWITCH_LENGTH} nf 2 guard 0 botc 0]")

    # Terminals of every unit: (x, net, side), side "down" below the unit and "up" above it.
    terminals = []
    below = list(dict.fromkeys(bottom_net for _, bottom_net in RESISTORS.values())) + ["VSS"]
    above = ["VSS"] + list(dict.fromkeys(top_net for top_net, _ in RESISTORS.values()))
    left = RING + MARGIN
    bottom = RING + MARGIN
    centre_y = bottom + TRACK_PITCH * len(below) + CLEARANCE + RESISTOR_HALF_HEIGHT
    above_y = centre_y + RESISTOR_HALF_HEIGHT + CLEARANCE
    top = above_y + TRACK_PITCH * len(above) + MARGIN + RING

    def track_y(net, side):
        if side == "down":
            return bottom + TRACK // 2 + TRACK_PITCH * below.index(net)
        return above_y + TRACK // 2 + TRACK_PITCH * above.index(net)

    # RESISTOR ROW
    serial = 0
    for slot, name in enumerate(SLOTS):
        x = left + SLOT_PITCH // 2 + SLOT_PITCH * slot
        script.emit(f"getcell $resistor child 0 0 parent {um(x)} {um(centre_y)}")
        if name == "dummy":
            serial += 1
            script.emit(f"identify xrd{serial}")
            top_net = bottom_net = "VSS"
        else:
            script.emit(f"identify {name}")
            top_net, bottom_net = RESISTORS[name]
        for net, side, start in [(top_net, "up", centre_y + HEAD), (bottom_net, "down", centre_y - HEAD)]:
            y = track_y(net, side)
            end = y + (TRACK // 2 if side == "up" else -TRACK // 2)
            script.rect("m1", x - STUB // 2, start, x + STUB // 2, end)
            script.rect("via1", x - STUB // 2, y - 250, x + STUB // 2, y + 250)
            terminals.append((x, net, side))

    # SPINE CHANNEL
    row_right = left + SLOT_PITCH * len(SLOTS) + MARGIN
    channel = row_right + 4000
    spine_x = {net: channel + SPINE // 2 + SPINE_PITCH * index for index, net in enumerate(PORTS)}

    # SWITCH
    # Its band sits level with the bottom tracks, with a tap strip above and below it inside the ring.
    width = round(SWITCH_FINGER * 1000)
    length = round(SWITCH_LENGTH * 1000)
    pitch = length + 290
    gate_offset = length // 2 + 145
    switch_left = channel + SPINE_PITCH * len(PORTS) + 4000
    switch_tracks = {"down": ["FOOT", "REF"], "up": ["SDNB"]}
    switch_bottom = bottom
    diffusion = switch_bottom + TRACK_PITCH * 2 + 2400
    switch_above = diffusion + width + 2800
    drain, gate, source = SWITCH
    for unit in range(SWITCH_UNITS):
        x = switch_left + 1060 + UNIT_PITCH * unit
        origin = diffusion + width // 2
        script.emit(f"getcell $switch child 0 0 parent {um(x)} {um(origin)}")
        script.emit(f"identify xon_div_{unit + 1}")
        for offset, net, side in [(-pitch, source, "down"), (0, drain, "down"), (pitch, source, "down"),
                                  (-gate_offset, gate, "up"), (gate_offset, gate, "up")]:
            if side == "down":
                y = switch_bottom + TRACK // 2 + TRACK_PITCH * switch_tracks["down"].index(net)
                start, end = origin - width // 2 + 1000, y - TRACK // 2
            else:
                y = switch_above + TRACK // 2
                start, end = origin + width // 2 - 600, y + TRACK // 2
            script.rect("m1", x + offset - STUB // 2, start, x + offset + STUB // 2, end)
            script.rect("via1", x + offset - STUB // 2, y - 250, x + offset + STUB // 2, y + 250)
            terminals.append((x + offset, net, f"switch_{side}", y))
    switch_right = switch_left + UNIT_PITCH * SWITCH_UNITS + MARGIN
    low = diffusion - 1500
    high = diffusion + width + 1200
    script.tap(switch_left - MARGIN, low, switch_right, low + RING, False)
    script.tap(switch_left - MARGIN, high, switch_right, high + RING, False)

    # TRACKS AND SPINES
    spans = {}
    for entry in terminals:
        x, net, side = entry[:3]
        y = entry[3] if len(entry) == 4 else track_y(net, side)
        span = spans.setdefault((net, y), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)
    spine_span = {}
    for (net, y), (x0, x1) in sorted(spans.items()):
        if net in spine_x:
            x0 = min(x0, spine_x[net])
            x1 = max(x1, spine_x[net])
            script.rect("via2", spine_x[net] - 300, y - 250, spine_x[net] + 300, y + 250)
            spine_span.setdefault(net, []).append(y)
        if net == "VSS":
            x0 = RING // 2
            script.rect("via1", RING // 2 - 200, y - 250, RING // 2 + 200, y + 250)
        script.rect("m2", x0 - 400, y - TRACK // 2, x1 + 400, y + TRACK // 2)
    for net, x in spine_x.items():
        script.rect("m3", x - SPINE // 2, min(spine_span[net]) - 500, x + SPINE // 2, top)

    # TAP RING
    # One ring ties the substrate under the row, the channel and the switch.
    right = switch_right + RING
    for sides in [(0, 0, right, RING), (0, top - RING, right, top), (0, 0, RING, top), (right - RING, 0, right, top)]:
        script.tap(*sides, True)

    # PORT LABELS
    for net in PORTS:
        x = spine_x[net]
        script.emit(f"box values {(x - 250) // 5} {(top - 750) // 5} {(x + 250) // 5} {(top - 250) // 5}")
        script.emit(f"label {net} c m3")
        script.emit("port make")
    script.emit(f"box values {1000 // 5} {(top - 500) // 5} {1500 // 5} {(top - 100) // 5}")
    script.emit("label VSS c m1")
    script.emit("port make")

    script.emit("select top cell")
    script.emit("gds write ina_div.gds")
    script.emit("quit -noprompt")
    return "\n".join(script.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
