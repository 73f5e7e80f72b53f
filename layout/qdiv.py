# Quadrature divider layout
import sys
import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

shapes = {name: db.Region() for name in LAYERS}
labels = []
mirror = False
axis = 0.0


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    if mirror:
        x1, x2 = 2 * axis - x2, 2 * axis - x1
    shapes[layer].insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, x, y, text):
    if mirror:
        x = 2 * axis - x
    labels.append((layer, x, y, text))


def cut_row(layer, x1, y1, x2, y2, size, space):
    # Centre as many cuts as fit in the box
    count_x = max(1, int((x2 - x1 + space) // (size + space)))
    count_y = max(1, int((y2 - y1 + space) // (size + space)))
    start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round(start_x + i * (size + space), 3)
            y = round(start_y + j * (size + space), 3)
            box(layer, x, y, x + size, y + size)


VIA = {1: ("m1", "via1", "m2", 0.15, 0.085), 2: ("m2", "via2", "m3", 0.2, 0.1), 3: ("m3", "via3", "m4", 0.2, 0.1)}


def via(level, x, y):
    lower, cut, upper, size, pad = VIA[level]
    half = size / 2
    box(cut, x - half, y - half, x + half, y + half)
    box(lower, x - half - pad, y - half - pad, x + half + pad, y + half + pad)
    box(upper, x - half - pad, y - half - pad, x + half + pad, y + half + pad)


def stack(x, y, top, bottom=1):
    for level in range(bottom, top):
        via(level, x, y)


def wire(layer, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def nfet(x0, y0, fingers, width, length, lvt=False, flip=False, sd=0.43):
    """Draw a fingered nfet with its gate bar below (above if flipped); return strip x, gate bar y and extent."""
    def ybox(layer, x1, v1, x2, v2):
        if flip:
            v1, v2 = width - v1, width - v2
        box(layer, x1, y0 + v1, x2, y0 + v2)

    right = x0 + fingers * length + (fingers + 1) * sd
    ybox("diff", x0, 0, right, width)
    ybox("nsdm", x0 - 0.13, -0.13, right + 0.13, width + 0.13)
    if lvt:
        ybox("lvtn", x0 - 0.18, -0.8, right + 0.18, width + 0.18)
    strips = []
    for j in range(fingers + 1):
        xc = round(x0 + sd / 2 + j * (length + sd), 3)
        strips.append(xc)
        for v in cuts(0.06, width - 0.06, 0.17, 0.17):
            ybox("licon", xc - 0.085, v, xc + 0.085, v + 0.17)
        for v in cuts(0.06, width - 0.06, 0.17, 0.19):
            ybox("mcon", xc - 0.085, v, xc + 0.085, v + 0.17)
        ybox("li", xc - 0.085, -0.05, xc + 0.085, width + 0.05)
        ybox("m1", xc - 0.13, 0, xc + 0.13, width)

    # Join the fingers with a contacted poly bar
    low, high = -0.63, -0.30
    for i in range(fingers):
        xg = x0 + sd + i * (length + sd)
        ybox("poly", xg, high, xg + length, width + 0.13)
        xc = xg + length / 2
        ybox("licon", xc - 0.085, low + 0.08, xc + 0.085, high - 0.08)
        ybox("mcon", xc - 0.085, low + 0.08, xc + 0.085, high - 0.08)
        ybox("via1", xc - 0.075, low + 0.09, xc + 0.075, high - 0.09)
    left_gate = x0 + sd + length / 2 - 0.185
    right_gate = right - sd - length / 2 + 0.185
    ybox("poly", left_gate, low, right_gate, high)
    ybox("npc", left_gate - 0.1, low - 0.1, right_gate + 0.1, high + 0.05)
    ybox("li", left_gate, low, right_gate, high)
    ybox("m1", left_gate, low, right_gate, high)
    ybox("m2", left_gate, low - 0.035, right_gate, high + 0.035)
    gate_y = y0 + (width + 0.465 if flip else -0.465)
    return strips, gate_y, right


def cuts(low, high, size, space):
    count = max(1, int((high - low + space) // (size + space)))
    start = (low + high - count * size - (count - 1) * space) / 2
    return [round(start + k * (size + space), 3) for k in range(count)]


def strap(strips, picks, y):
    """Join the picked source/drain strips with a metal2 bar at height y."""
    xs = [strips[k] for k in picks]
    for x in xs:
        box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m2", min(xs) - 0.13, y - 0.2, max(xs) + 0.13, y + 0.2)


def ptap(x1, y1, x2, y2):
    """Substrate tap strip under metal1."""
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    cut_row("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.33)
    box("li", x1, y1, x2, y2)
    cut_row("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.33)
    box("m1", x1, y1, x2, y2)


def hpo(x0, y0, width, length, horizontal=False):
    """High-resistance poly resistor from its lower left corner; return the centres of its two metal1 heads."""
    def rbox(layer, u1, v1, u2, v2):
        if horizontal:
            box(layer, x0 + u1, y0 + v1, x0 + u2, y0 + v2)
        else:
            box(layer, x0 + v1, y0 + u1, x0 + v2, y0 + u2)

    total = 4.16 + length
    rbox("poly", 0, 0, total, width)
    rbox("polyres", 2.08, 0, 2.08 + length, width)
    for head in (0, total - 2.16):
        for v in cuts(0.08, width - 0.08, 0.19, 0.52):
            rbox("licon", head + 0.08, v, head + 2.08, v + 0.19)
        rbox("li", head, 0, head + 2.16, width)
        for u in cuts(head + 0.3, head + 1.86, 0.17, 0.19):
            for v in cuts(0.06, width - 0.06, 0.17, 0.19):
                rbox("mcon", u, v, u + 0.17, v + 0.17)
        rbox("m1", head + 0.2, 0, head + 1.96, width)
    grow = max(0.2, (1.27 - width) / 2)
    rbox("rpm", -0.2, -grow, total + 0.2, width + grow)
    rbox("psdm", -0.11, -0.11, total + 0.11, width + 0.11)
    rbox("npc", -0.095, -0.095, total + 0.095, width + 0.095)
    ends = (1.08, total - 1.08)
    if horizontal:
        return [(x0 + u, y0 + width / 2) for u in ends]
    return [(x0 + width / 2, y0 + u) for u in ends]


def mim(x0, y0, size):
    """MIM capacitor; metal3 bottom plate grown 0.2, top plate contacted to metal4."""
    box("capm", x0, y0, x0 + size, y0 + size)
    box("m3", x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)
    cut_row("via3", x0 + 0.3, y0 + 0.3, x0 + size - 0.3, y0 + size - 0.3, 0.2, 0.4)
    box("m4", x0 + 0.1, y0 + 0.1, x0 + size - 0.1, y0 + size - 0.1)


def write(cell_name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    # Close small implant gaps so that neighbouring devices share one implant
    for name, gap in (("rpm", 0.45), ("npc", 0.14), ("lvtn", 0.2)):
        shapes[name] = shapes[name].sized(nm(gap)).sized(-nm(gap))
    for name, (number, datatype) in LAYERS.items():
        cell.shapes(layout.layer(number, datatype)).insert(shapes[name].merged())
    for layer, x, y, text in labels:
        number, datatype = TEXT[layer]
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    layout.write(path)


# Floorplan, in um
COLUMN = 17.6
AXIS = 2 * COLUMN
BUS_TOP = {"oip": 7.0, "oin": 7.8, "oqp": 8.6, "oqn": 9.4}
BUS_BOTTOM = {"nbias": -18.8, "gip": -20.0, "gin": -21.2, "gqp": -22.4, "gqn": -23.6, "vbias": -24.8}
BUS = {**BUS_TOP, **BUS_BOTTOM}
LEFT, RIGHT = -2.0, 2 * AXIS + 2.0
TAPS = {"top": (10.0, 10.5), "quad": (-4.1, -3.6), "tail": (-18.0, -17.5), "bottom": (-44.5, -44.0)}


def drop(x, y, net):
    """Metal3 from a metal2 bar at (x, y) to the bus of its net."""
    via(2, x, y)
    via(2, x, BUS[net])
    box("m3", x - 0.2, min(y, BUS[net]) - 0.2, x + 0.2, max(y, BUS[net]) + 0.2)


def column(x0, quad, gate_p, gate_n):
    """One Miller quad with its gate pair, tails and resistors, symmetric about its own centre."""
    centre = x0 + 8.425
    for k, (drain, gate) in enumerate(quad):
        xd = x0 + 0.3 + 4.3 * k
        strips, gate_y, right = nfet(xd, 0, 4, 6, 0.3, lvt=True)
        strap(strips, [1, 3], 5.65)
        strap(strips, [0, 2, 4], 0.35)
        up, down = (strips[1], strips[3]) if k < 2 else (strips[3], strips[1])
        drop(up, 5.65, drain)
        drop(down, gate_y, gate)
    box("m2", x0 + 0.385, 0.15, x0 + 7.865, 0.55)
    box("m2", x0 + 8.985, 0.15, x0 + 16.465, 0.55)

    # Degeneration between the two source nodes
    ends = hpo(centre - 7.08, -2.545, 0.69, 10, horizontal=True)
    for side, (xh, yh) in zip((-1, 1), ends):
        xs = centre + side * 4.3
        stack(xh, yh, 3)
        wire("m3", [(xh, yh), (xs, yh)], 0.4)
        via(2, xs, 0.35)
        via(2, xs, -5.35)
        wire("m3", [(xs, 0.35), (xs, -5.35)], 0.4)

    # Gate pair, tails and the split-tail resistor
    for side, gate in ((-1, gate_p), (1, gate_n)):
        def at(x):
            return centre + side * x
        strips, gate_y, right = nfet(at(4.3) - 0.795, -9, 2, 4, 0.15, lvt=True)
        strap(strips, [1], -5.35)
        strap(strips, [0, 2], -8.65)
        drop(at(4.125), gate_y, gate)
        strips, gate_y, right = nfet(at(4.75) - 1.675, -17, 4, 6, 0.3, flip=True)
        strap(strips, [1, 3], -11.35)
        for k in (0, 2, 4):
            box("m1", strips[k] - 0.13, -17.6, strips[k] + 0.13, -16.9)
        drop(at(5.925), gate_y, "nbias")
        tail = at(4.88)
        via(2, tail, -8.65)
        via(2, tail, -11.35)
        head_y = -12.42 if side < 0 else -15.42
        via(2, tail, head_y)
        wire("m3", [(tail, -8.65), (tail, head_y)], 0.4)
        wire("m2", [(tail, head_y), (centre, head_y)], 0.4)
        via(1, centre, head_y)
    hpo(centre - 1.425, -16.5, 2.85, 1.0)


def half(nets, kicked):
    """Draw the I half; the Q half is the same drawing mirrored about the axis."""
    out_p, out_n, cross_p, cross_n = nets["outputs"]
    column(0, [(out_p, cross_p), (out_n, cross_n), (out_p, cross_n), (out_n, cross_p)], *nets["cross_gates"])
    column(COLUMN, [(out_p, out_p), (out_n, out_n), (out_p, out_n), (out_n, out_p)], *nets["own_gates"])

    # Loads, two per output
    for xc, net in ((4.125, out_p), (12.725, out_n), (21.725, out_p), (30.325, out_n)):
        bottom, top = hpo(xc - 0.705, 11.2, 1.41, 5.6)
        stack(*bottom, 3)
        via(2, xc, BUS[net])
        box("m3", xc - 0.2, BUS[net] - 0.2, xc + 0.2, bottom[1] + 0.2)
        via(1, *top)

    # Kick device and its dummies, one drain on each output
    for x0, net, tied in ((31.7, out_n, True), (33.4, out_p, not kicked)):
        strips, gate_y, right = nfet(x0, 11.0, 1, 2, 0.15, lvt=True, flip=True)
        strap(strips, [1], 11.5)
        drop(strips[1], 11.5, net)
        box("m1", strips[0] - 0.13, 10.4, strips[0] + 0.13, 11.1)
        if tied:
            box("m1", strips[0] - 0.13, 12.9, strips[0] + 0.13, 13.63)
            box("m1", strips[0] - 0.13, 13.3, x0 + 0.72, 13.63)

    # Coupling capacitors and gate bias resistors
    for row, (cap_x, net, port, resistor_x, resistor_y) in enumerate(
            ((13.6, *nets["near_cap"], 2.0, -26.5), (2.0, *nets["far_cap"], 3.22, -28.0))):
        mim(cap_x, -39.8, 10.0)
        xc = cap_x + 5.0
        box("m4", xc - 0.5, -30.6, xc + 0.5, -24.8)
        via(3, xc, -25.0)
        via(2, xc, BUS[net])
        box("m3", xc - 0.2, -25.2, xc + 0.2, BUS[net] + 0.2)
        label("m3", cap_x - 0.1, -35.0, port)
        bias, gate = hpo(resistor_x, resistor_y - 0.175, 0.35, 20, horizontal=True)[::-1]
        for (xh, yh), target in ((gate, net), (bias, "vbias")):
            stack(xh, yh, 3)
            via(2, xh, BUS[target])
            box("m3", xh - 0.2, yh - 0.2, xh + 0.2, BUS[target] + 0.2)

    # Kick capacitor, top plate on the bias
    mim(AXIS - 7.0, -39.0, 14.0)
    box("m4", 31.75, -25.2, 32.15, -18.6)
    via(3, 31.95, BUS["nbias"])


def build():
    global mirror, axis
    axis = AXIS
    halves = (
        ({"outputs": ("oip", "oin", "oqp", "oqn"), "cross_gates": ("gqp", "gqn"), "own_gates": ("gip", "gin"),
          "near_cap": ("gip", "ip"), "far_cap": ("gqp", "qp")}, True),
        ({"outputs": ("oqp", "oqn", "oip", "oin"), "cross_gates": ("gqp", "gqn"), "own_gates": ("gin", "gip"),
          "near_cap": ("gin", "in"), "far_cap": ("gqn", "qn")}, False),
    )
    for flipped, (nets, kicked) in zip((False, True), halves):
        mirror = flipped
        half(nets, kicked)
    mirror = False

    # Buses, taps and the vss rails that join the taps
    for net, y in BUS.items():
        box("m2", 0, y - 0.2, 2 * AXIS, y + 0.2)
        if not net.startswith("g"):
            label("m2", 0.3, y, net)
    box("m2", 0, 19.58, 2 * AXIS, 20.18)
    label("m2", 0.3, 19.88, "vdd")
    for y1, y2 in TAPS.values():
        ptap(LEFT, y1, RIGHT, y2)
    for x in (LEFT, RIGHT - 0.6):
        box("m1", x, TAPS["bottom"][0], x + 0.6, TAPS["top"][1])
    label("m1", LEFT + 0.3, 0, "vss")

    # Kick net from the capacitor plate up the axis to the kick gate
    box("m3", AXIS - 0.2, -24.9, AXIS + 0.2, 13.665)
    via(2, AXIS, 13.465)
    box("m2", 33.72, 13.265, AXIS + 0.2, 13.665)

    # Kick resistor, two 45 um segments in series down to vss
    rows = [hpo(AXIS - 24.58, y - 0.175, 0.35, 45, horizontal=True) for y in (-41.5, -43.0)]
    wire("m1", [rows[0][1], rows[1][1]], 0.35)
    wire("m1", [rows[1][0], (rows[1][0][0], TAPS["bottom"][1])], 0.35)
    stack(*rows[0][0], 3)
    wire("m3", [rows[0][0], (29.0, -41.5), (29.0, -39.0)], 0.4)


if __name__ == "__main__":
    build()
    write("qdiv", sys.argv[1])
