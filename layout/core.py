# Layout of the drawn core, ota1, ota2, rnet1 and rnet2, written to build/gds
import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
COLUMN_WIDTH = 0.5

# metal pads around a cut: (cut size, lower pad, upper pad)
VIAS = {
    "via": (0.15, ("met1", 0.32), ("met2", 0.32)),
    "via2": (0.2, ("met2", 0.37), ("met3", 0.37)),
    "via3": (0.2, ("met3", 0.38), ("met4", 0.38)),
}


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, layout, name, widths=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tracks = {}
        self.widths = widths or {}
        self.reach = {}

    def width(self, net):
        return self.widths.get(net, TRACK_WIDTH)

    def stack(self, nets, start):
        """Centres of tracks stacked upwards from start, and the free edge above them."""
        centres, edge = {}, start
        for net in nets:
            centres[net] = edge + self.width(net) / 2
            edge += self.width(net) + TRACK_PITCH - TRACK_WIDTH
        return centres, edge

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Fill a box with square cuts, centred, at least one."""
        nx = max(1, int((abs(x2 - x1) - size) / pitch + 1e-6) + 1)
        ny = max(1, int((abs(y2 - y1) - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def via(self, name, x, y):
        size, (lower, lower_pad), (upper, upper_pad) = VIAS[name]
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.box(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
        self.box(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)

    def track(self, net, y, x1, x2):
        width = self.width(net)
        self.box("met2", x1, y - width / 2, x2, y + width / 2)
        self.tracks.setdefault(net, []).append([y, x1, x2, width])

    def stub(self, x, y_from, y_to, width=0.23):
        """Vertical met1 from a device terminal to a met2 track, with its via."""
        self.box("met1", x - width / 2, y_from, x + width / 2, y_to)
        self.via("via", x, y_to)

    def extent(self, net):
        """Lowest and highest edge of a net's tracks."""
        pieces = self.tracks[net]
        return (min(piece[0] - piece[3] / 2 for piece in pieces),
                max(piece[0] + piece[3] / 2 for piece in pieces))

    def column(self, net, x):
        """Vertical met3 joining every track of a net, each track stretched to reach it.

        The column runs on past the net's tracks to any span given in reach.
        """
        pieces = self.tracks[net]
        half = max(COLUMN_WIDTH, self.width(net)) / 2
        low, high = self.extent(net)
        if net in self.reach:
            low, high = min(low, self.reach[net][0]), max(high, self.reach[net][1])
        self.box("met3", x - half, low, x + half, high)
        for piece in pieces:
            y, x1, x2, width = piece
            if x - half < x1 or x + half > x2:
                self.box("met2", min(x1, x - half), y - width / 2, max(x2, x + half), y + width / 2)
            self.cuts("via2", x - half + 0.1, y - width / 2 + 0.1, x + half - 0.1, y + width / 2 - 0.1, 0.2, 0.4)

    def port(self, net):
        """Label a net on its first track."""
        y, x1, x2, width = self.tracks[net][0]
        self.label("met2", (x1 + x2) / 2, y, net)


def contact_column(sheet, x, y1, y2):
    """licon, mcon and li along a column of diffusion or tap; returns the span of the cuts."""
    count = max(1, int((y2 - y1 - 0.17) / 0.36) + 1)
    y0 = (y1 + y2) / 2 - ((count - 1) * 0.36 + 0.17) / 2
    for k in range(count):
        y = snap(y0 + k * 0.36)
        sheet.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
        sheet.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    top = y0 + (count - 1) * 0.36 + 0.17
    li_low, li_high = y0 - 0.08, top + 0.08
    if li_high - li_low < 0.34:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.17, middle + 0.17
    sheet.box("li", x - 0.085, li_low, x + 0.085, li_high)
    return y0 - 0.06, top + 0.06


def island_width(island):
    """Diffusion width of one island of fingers."""
    return len(island["gates"]) * (island["l"] + 0.29) + 0.29


def mos_row(sheet, x0, base, kind, islands, bulk, sd_nets, gate_nets, gap=0.8):
    """A row of MOS islands in one tap ring, gates contacted above the diffusion.

    Each island is dict(w, l, terms, gates, lvt): terms lists the nets of the source and drain
    columns from left to right, gates the net of each finger. Terminals go down to met2 tracks in
    the order of sd_nets, gates up to tracks in the order of gate_nets.
    """
    sd_y, sd_edge = sheet.stack(sd_nets[::-1], base)
    y0 = sd_edge + 0.8 + 0.99
    terminals, gate_groups, tops = [], [], []
    x = x0
    for island in islands:
        w, l = island["w"], island["l"]
        terms, gates = island["terms"], island["gates"]
        assert len(terms) == len(gates) + 1
        pitch = l + 0.29
        width = island_width(island)
        sheet.box("diff", x, y0, x + width, y0 + w)
        top = y0 + w
        tops.append(top)
        bar_low = top + 0.3
        pad = max(0.0, (0.33 - l) / 2)
        k = 0
        while k < len(gates):
            end = k
            while end + 1 < len(gates) and gates[end + 1] == gates[k]:
                end += 1
            left = x + 0.29 + k * pitch
            right = x + 0.29 + end * pitch + l
            for g in range(k, end + 1):
                gx = x + 0.29 + g * pitch
                sheet.box("poly", gx, y0 - 0.13, gx + l, bar_low)
            sheet.box("poly", left - pad, bar_low, right + pad, bar_low + 0.27)
            centres = [x + 0.29 + g * pitch + l / 2 for g in range(k, end + 1)]
            for c in centres:
                sheet.box("licon", c - 0.085, bar_low + 0.05, c + 0.085, bar_low + 0.22)
                sheet.box("mcon", c - 0.085, bar_low + 0.05, c + 0.085, bar_low + 0.22)
            li_half = max(0.175, l / 2)
            sheet.box("li", min(centres[0] - 0.165, centres[0] - li_half), bar_low + 0.05,
                      max(centres[-1] + 0.165, centres[-1] + li_half), bar_low + 0.22)
            sheet.box("met1", centres[0] - 0.145, bar_low - 0.01, centres[-1] + 0.145, bar_low + 0.28)
            sheet.box("npc", centres[0] - 0.185, bar_low - 0.05, centres[-1] + 0.185, bar_low + 0.32)
            gate_groups.append(((centres[0] + centres[-1]) / 2, gates[k], bar_low + 0.28))
            k = end + 1
        if island.get("lvt"):
            sheet.box("lvtn", x + 0.29 - 0.18, y0 - 0.18, x + width - 0.29 + 0.18, top + 0.18)
        for k, net in enumerate(terms):
            xc = x + 0.145 + k * pitch
            _, contact_top = contact_column(sheet, xc, y0 + 0.06, top - 0.06)
            terminals.append((xc, net, contact_top))
        x += width + gap
    x_end = x - gap

    # implants and tap ring
    implant, ring_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, max(tops) + 0.125)
    left, right = x0 - 0.7, x_end + 0.7
    low, high = y0 - 0.7, max(tops) + 0.3 + 0.27 + 0.55
    for (a, b, c, d) in ((left - 0.29, low - 0.29, right + 0.29, low),
                         (left - 0.29, high, right + 0.29, high + 0.29),
                         (left - 0.29, low, left, high), (right, low, right + 0.29, high)):
        sheet.box("tap", a, b, c, d)
        sheet.box(ring_implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for (a, b) in ((low - 0.145, low - 0.145), (high + 0.145, high + 0.145)):
        sheet.box("li", left - 0.23, a - 0.085, right + 0.23, a + 0.085)
        count = int((right - left) / 0.5)
        for k in range(count):
            cx = left + 0.25 + k * 0.5
            sheet.box("licon", cx - 0.085, a - 0.085, cx + 0.085, a + 0.085)
    side_x = (left - 0.145, right + 0.145)
    for sx in side_x:
        contact_column(sheet, sx, low + 0.05, high - 0.05)
        sheet.box("li", sx - 0.085, low - 0.23, sx + 0.085, high + 0.23)
    if kind == "p":
        sheet.box("nwell", left - 0.29 - 0.18, low - 0.29 - 0.18, right + 0.29 + 0.18, high + 0.29 + 0.18)

    # tracks below for terminals and bulk, above for gates
    track_left, track_right = left - 0.6, right + 0.6
    gate_y, gate_edge = sheet.stack(gate_nets, high + 0.29 + 0.4)
    for net, y in sd_y.items():
        sheet.track(net, y, track_left, track_right)
    for net, y in gate_y.items():
        sheet.track(net, y, track_left, track_right)
    for xc, net, y_top in terminals:
        sheet.stub(xc, y_top, sd_y[net])
    for xc, net, y_bar in gate_groups:
        sheet.stub(xc, y_bar - 0.2, gate_y[net])
    for sx in side_x:
        sheet.stub(sx, high, sd_y[bulk], width=0.29)
    return x_end + 1.3, base, gate_edge


def resistor_block(sheet, x0, base, strips, top_nets, bottom_nets, pitch=2.0):
    """res_high_po strips 1 um wide, bottoms aligned, heads joined on met1 where they share a net.

    Each strip is (l, top net, bottom net). Nets that start with an underscore are series joints:
    they get a met1 bridge and no track. Magic takes l between the contact slots, which end at the
    body, so the body is drawn at the netlist's l.
    """
    bottom_y, bottom_edge = sheet.stack(bottom_nets[::-1], base)
    y0 = bottom_edge + 0.6
    head = 2.08
    heads = []
    tallest = max(strip[0] for strip in strips) + 2 * head
    for k, (l, top_net, bottom_net) in enumerate(strips):
        x = x0 + k * pitch
        length = l + 2 * head
        sheet.box("poly", x, y0, x + 1.0, y0 + length)
        sheet.box("polyres", x, y0 + head, x + 1.0, y0 + head + l)
        for (a, b, net, end) in ((y0, y0 + head, bottom_net, "bottom"),
                                 (y0 + length - head, y0 + length, top_net, "top")):
            for cx in (x + 0.3, x + 0.7):
                slot_low = a + 0.08 if end == "bottom" else a
                sheet.box("licon", cx - 0.095, slot_low, cx + 0.095, slot_low + 2.0)
            sheet.box("li", x, a, x + 1.0, b)
            sheet.cuts("mcon", x + 0.1, a + 0.1, x + 0.9, b - 0.1, 0.17, 0.36)
            sheet.box("met1", x + 0.03, a + 0.03, x + 0.97, b - 0.03)
            heads.append((x, a, b, net, end))
    width = (len(strips) - 1) * pitch + 1.0
    sheet.box("rpm", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + tallest + 0.2)
    sheet.box("psdm", x0 - 0.11, y0 - 0.11, x0 + width + 0.11, y0 + tallest + 0.11)
    sheet.box("npc", x0 - 0.095, y0 - 0.095, x0 + width + 0.095, y0 + tallest + 0.095)

    top_y, top_edge = sheet.stack(top_nets, y0 + tallest + 0.6)
    left, right = x0 - 0.5, x0 + width + 0.5
    for net, y in list(top_y.items()) + list(bottom_y.items()):
        sheet.track(net, y, left, right)
    for k, (x, a, b, net, end) in enumerate(heads):
        if net.startswith("_"):
            for (x2, a2, b2, net2, end2) in heads[k + 1:]:
                if net2 == net:
                    sheet.box("met1", x + 0.5, a + 0.03, x2 + 0.5, a + 1.0)
            continue
        if end == "top":
            sheet.stub(x + 0.5, b - 0.5, top_y[net], width=0.5)
        else:
            sheet.stub(x + 0.5, a + 0.5, bottom_y[net], width=0.5)
    return x0 + width + 0.5, base, top_edge


def mim(sheet, x0, y0, w, l, top_net, bottom_net, track_y, flip=False, mirror=False):
    """cap_mim_m3_1 of capm w by l, both plates brought to met2 tracks on one side.

    With flip the tracks lie above the capacitor instead of below it. With mirror both tabs are
    drawn as the mirror image about the capacitor's centre, the bottom plate's on the right.
    """
    sheet.box("capm", x0, y0, x0 + w, y0 + l)
    sheet.box("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    sheet.cuts("via3", x0 + 0.4, y0 + 0.4, x0 + w - 0.4, y0 + l - 0.4, 0.2, 0.8)
    edge = y0 + l + 0.2 if flip else y0 - 0.2
    sign = 1 if flip else -1
    sheet.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)

    # bottom plate tab on the left, top plate tab on the right, unless mirrored
    tab = 2.0
    left, right = x0 - 0.2, x0 + w - 0.2 - tab
    if mirror:
        left, right = x0 + w + 0.2 - tab, x0 + 0.2
    far = track_y[bottom_net] + sign * 0.5
    sheet.box("met3", left, edge, left + tab, far)
    sheet.cuts("via2", left + 0.2, track_y[bottom_net] - 0.1, left + tab - 0.2, track_y[bottom_net] + 0.1, 0.2, 0.4)
    sheet.box("met2", left, track_y[bottom_net] - 0.2, left + tab, track_y[bottom_net] + 0.2)
    far_top = track_y[top_net] + sign * 0.5
    sheet.box("met4", right, y0 + l / 2, right + tab, edge + sign * 2.0)
    island_low, island_high = sorted((edge + sign * 1.5, far_top))
    sheet.box("met3", right, island_low, right + tab, island_high)
    sheet.cuts("via3", right + 0.2, edge + sign * 1.6, right + tab - 0.2, edge + sign * 1.9, 0.2, 0.4)
    sheet.cuts("via2", right + 0.2, track_y[top_net] - 0.1, right + tab - 0.2, track_y[top_net] + 0.1, 0.2, 0.4)
    sheet.box("met2", right, track_y[top_net] - 0.2, right + tab, track_y[top_net] + 0.2)


def spines(sheet, x, nets, direction=-1):
    """One met3 column a net, leftwards from x, or rightwards with direction 1."""
    for net in nets:
        half_width = max(COLUMN_WIDTH, sheet.width(net)) / 2
        x += direction * half_width
        sheet.column(net, x)
        x += direction * (half_width + 0.8)


def row_width(islands, gap=0.8):
    """Width of a mos_row's diffusion, from its first island's left edge to its last one's right edge."""
    return sum(island_width(island) for island in islands) + gap * (len(islands) - 1)


# finger widths, counts and lengths of the two OTAs, which share one drawing
OTA_SIZES = {
    "ota1": dict(nbias=(5.0, 8.0), load=(10.0, 8.0), stage=8.0, pair_fingers=10, cmfb=10.0, tail_fingers=8,
                 source=5.0, pout_fingers=2, tail_cm_fingers=12, ctrl_fingers=2, zero=5.0, degen=21.9, miller=28.1),
    "ota2": dict(nbias=(3.0, 4.0), load=(3.0, 4.0), stage=4.0, pair_fingers=4, cmfb=5.0, tail_fingers=4,
                 source=2.5, pout_fingers=4, tail_cm_fingers=12, ctrl_fingers=4, zero=9.6, degen=44.9, miller=22.2),
}


def ota(layout, name, sizes):
    sheet = Sheet(layout, name, {"vdd": 1.0, "vss": 1.0, "tail": 1.0, "outp": 0.8, "outn": 0.8})

    # Every row is centred on x = 0, the input pair's centre. Paired nets keep their p and n
    # tracks in mirrored order about a shared net where the row allows it.
    def row(base, kind, islands, bulk, sd_nets, gate_nets):
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        return top

    # load bias, clamps, CMFB mirror and output-source feed
    nbias_w, nbias_l = sizes["nbias"]
    islands = [
        dict(w=2.0, l=2.0, terms=["nfast", "vss", "pout", "vss"], gates=["nfast"] * 3),
        dict(w=4.0, l=1.0, terms=["tail_ctrl", "vss", "cm_mirror"], gates=["cm_mirror"] * 2),
        dict(w=0.42, l=0.15, terms=["enb", "vss"], gates=["en"]),
        dict(w=0.42, l=0.15, terms=["nfast", "vss", "nbias"], gates=["enb"] * 2),
        dict(w=0.42, l=0.15, terms=["cm_dump", "vss", "cm_mirror"], gates=["enb"] * 2),
        dict(w=4.0, l=1.0, terms=["vss", "cm_dump"], gates=["cm_dump"]),
        dict(w=nbias_w, l=nbias_l, terms=["nbias_s", "nbias"], gates=["nbias"]),
    ]
    base = row(0.0, "n", islands, "vss",
               ["vss", "nfast", "pout", "tail_ctrl", "cm_mirror", "cm_dump", "enb", "nbias", "nbias_s"],
               ["nfast", "cm_mirror", "cm_dump", "en", "enb", "nbias"])

    # first-stage loads A BB A between the o1 clamps
    load_w, load_l = sizes["load"]
    islands = [
        dict(w=0.42, l=0.15, terms=["vcm", "o1p", "vcm"], gates=["enb"] * 2),
        dict(w=load_w, l=load_l, terms=["degen_p", "o1p"], gates=["nbias"]),
        dict(w=load_w, l=load_l, terms=["o1n", "degen_n", "o1n"], gates=["nbias"] * 2),
        dict(w=load_w, l=load_l, terms=["o1p", "degen_p"], gates=["nbias"]),
        dict(w=0.42, l=0.15, terms=["vcm", "o1n", "vcm"], gates=["enb"] * 2),
    ]
    base = row(base + 0.6, "n", islands, "vss", ["degen_p", "o1p", "vss", "o1n", "degen_n", "vcm"], ["nbias", "enb"])

    # second stage A BB A between its foot switches
    stage_w = sizes["stage"]

    def pair(drain, foot, gate):
        return dict(w=stage_w, l=0.5, terms=[foot, drain, foot], gates=[gate] * 2)

    islands = [
        dict(w=stage_w, l=0.15, terms=["vss", "foot_p", "vss"], gates=["en"] * 2),
        pair("outp", "foot_p", "o1p"), pair("outn", "foot_n", "o1n"),
        pair("outn", "foot_n", "o1n"), pair("outp", "foot_p", "o1p"),
        dict(w=stage_w, l=0.15, terms=["vss", "foot_n", "vss"], gates=["en"] * 2),
    ]
    base = row(base + 0.6, "n", islands, "vss", ["foot_p", "outp", "vss", "outn", "foot_n"], ["o1p", "en", "o1n"])

    # Input pair in its own well on the tail, common centroid. The outermost columns are o1p
    # drains, so the dummies get their own diffusion rather than sharing it. Every terminal of a
    # dummy is on tail, which LVS drops as a shorted device.
    fingers = "A" + "BBAA" * ((sizes["pair_fingers"] - 2) // 2) + "BB" + "A"
    drains = {"A": "o1p", "B": "o1n"}
    terms = [drains[fingers[0]]]
    for k, side in enumerate(fingers):
        terms.append("tail" if k % 2 == 0 else drains[side])
    gates = ["inp" if side == "A" else "inn" for side in fingers]
    dummy = dict(w=25.0, l=1.0, terms=["tail", "tail"], gates=["tail"], lvt=True)
    islands = [dummy, dict(w=25.0, l=1.0, terms=terms, gates=gates, lvt=True), dummy]
    base = row(base + 0.6, "p", islands, "tail", ["o1n", "tail", "o1p"], ["inp", "tail", "inn"])

    # CMFB pair, A BB A in pairs
    terms = ["cm_tail", "cm_dump", "cm_tail", "cm_mirror", "cm_tail", "cm_mirror", "cm_tail", "cm_dump", "cm_tail"]
    gates = ["cmi", "cmi", "vcm", "vcm", "vcm", "vcm", "cmi", "cmi"]
    islands = [dict(w=sizes["cmfb"], l=0.5, terms=terms, gates=gates, lvt=True)]
    base = row(base + 0.6, "p", islands, "cm_tail", ["cm_dump", "cm_tail", "cm_mirror"], ["cmi", "vcm"])

    # PMOS mirror off ibias, and the clamps
    terms = ["vdd"]
    for drain, count in (("cm_tail", 8), ("nbias", 4), ("ibias", 4), ("nfast", 2), ("tail", sizes["tail_fingers"])):
        terms += [drain, "vdd"] * (count // 2)
    islands = [dict(w=0.42, l=0.15, terms=["ibias", "vdd", "tail_ctrl"], gates=["en"] * 2),
               dict(w=5.0, l=1.0, terms=terms, gates=["ibias"] * (len(terms) - 1)),
               dict(w=0.42, l=0.15, terms=["pout", "vdd", "enb", "vdd"], gates=["en"] * 3)]
    base = row(base + 0.6, "p", islands, "vdd",
               ["vdd", "cm_tail", "nbias", "ibias", "nfast", "tail", "tail_ctrl", "pout", "enb"], ["ibias", "en"])

    # Output sources A BB A in pairs, with the pout diode and the CMFB tail part split over both
    # ends, so that the outp and outn fingers sit at mirrored places.
    tail_cm = sizes["tail_cm_fingers"]
    terms = ["vdd"] + ["pout", "vdd"] * (sizes["pout_fingers"] // 2) + ["tail", "vdd"] * (tail_cm // 4)
    for side in "ABBA" * 4 + "AB":
        terms += ["outp" if side == "A" else "outn", "vdd"]
    terms += ["tail", "vdd"] * (tail_cm // 4) + ["tail_ctrl", "vdd"] * (sizes["ctrl_fingers"] // 2)
    gates = (["pout"] * sizes["pout_fingers"] + ["tail_ctrl"] * (tail_cm // 2) + ["pout"] * 36
             + ["tail_ctrl"] * (tail_cm // 2 + sizes["ctrl_fingers"]))
    islands = [dict(w=sizes["source"], l=0.5, terms=terms, gates=gates)]
    base = row(base + 0.6, "p", islands, "vdd", ["pout", "tail", "tail_ctrl", "outp", "vdd", "outn"],
               ["pout", "tail_ctrl"])

    # CM sense string in four segments a side around the load bias resistor, flanked by the
    # Miller zero and load degeneration resistors of each side
    segment = 614.0 / 4
    sense = [(segment, "vss", "vss"),
             (segment, "outp", "_p1"), (segment, "_p2", "_p1"), (segment, "_p2", "_p3"), (segment, "cms", "_p3"),
             (91.0, "nbias_s", "vss"),
             (segment, "cms", "_n3"), (segment, "_n2", "_n3"), (segment, "_n2", "_n1"), (segment, "outn", "_n1"),
             (segment, "vss", "vss")]
    width = (len(sense) - 1) * 2.0 + 1.0
    _, _, top = resistor_block(sheet, -width / 2, base + 0.6, sense, ["outp", "cms", "outn", "vss", "nbias_s"],
                               ["vss"])
    zero, degen = sizes["zero"], sizes["degen"]
    short = [(zero, "vss", "vss"), (zero, "o1p", "zero_p"), (degen, "degen_p", "vss")]
    resistor_block(sheet, -width / 2 - 7.0, base + 0.6, short, ["o1p", "degen_p", "vss"], ["zero_p", "vss"])
    short = [(degen, "degen_n", "vss"), (zero, "o1n", "zero_n"), (zero, "vss", "vss")]
    resistor_block(sheet, width / 2 + 2.0, base + 0.6, short, ["o1n", "degen_n", "vss"], ["zero_n", "vss"])

    # Miller and CM sense capacitors, mirrored
    band, edge = sheet.stack(["zero_p", "outp", "cms", "outn", "zero_n"], top + 0.6)
    y_caps = edge + 2.6
    miller, sense_cap, inner, gap = sizes["miller"], 12.1, 1.45, 1.9
    outer = inner + miller + gap
    caps = [(-outer - sense_cap, sense_cap, "outp", "cms", False), (-inner - miller, miller, "zero_p", "outp", False),
            (inner, miller, "zero_n", "outn", True), (outer, sense_cap, "outn", "cms", True)]
    for x, size, top_net, bottom_net, mirror in caps:
        mim(sheet, x, y_caps, size, size, top_net, bottom_net, band, mirror=mirror)
    for net, y in band.items():
        sheet.track(net, y, -outer - sense_cap - 1.0, outer + sense_cap + 1.0)

    # Shared nets in a channel on the axis, cms in its middle where it passes between the Miller
    # capacitors, vss at both edges, then each half's nets at mirrored places outside it. The
    # tracks of a pair are stacked at different heights, so both columns of a pair are drawn over
    # the span of the two and keep equal lengths.
    for pair in (("o1p", "o1n"), ("degen_p", "degen_n"), ("zero_p", "zero_n"), ("outp", "outn")):
        spans = [sheet.extent(net) for net in pair]
        for net in pair:
            sheet.reach[net] = (min(span[0] for span in spans), max(span[1] for span in spans))
    sheet.column("cms", 0.0)
    spines(sheet, -1.05, ["vcm", "nbias", "nbias_s", "nfast", "ibias", "cm_tail", "vdd", "vss",
                          "o1p", "degen_p", "zero_p", "outp"])
    spines(sheet, 1.05, ["pout", "en", "enb", "tail_ctrl", "cm_dump", "cm_mirror", "tail", "vss",
                         "o1n", "degen_n", "zero_n", "outn"], direction=1)

    # port labels
    for net in ["vss", "vdd", "en", "vcm", "inp", "inn", "outp", "outn", "cms", "cmi", "ibias"]:
        sheet.port(net)
    return sheet


# capacitor unit length and resistor units of the two networks, which share one drawing
RNET_SIZES = {
    "rnet1": dict(unit_l=35.1, units=["dp", "dn", "inp", "inn", "dn", "dp"]),
    "rnet2": dict(unit_l=30.1, units=["dp", "inn", "inp", "dn"]),
}


def rnet(layout, name, unit_l, units):
    """An integrator network: input and DAC resistors, integrating capacitor, DAC and reset switches.

    unit_l is the length of each MIM unit. units names the resistor units from left to right
    (dp, dn for the DAC, inp, inn for the input), each one Ru drawn as two strips in series.
    """
    sheet = Sheet(layout, name, {"vrefp": 2.0, "vrefn": 2.0, "vcm": 2.0, "dacp": 2.0, "dacn": 2.0,
                                 "vss": 1.0, "vdd": 1.0, "sp": 0.8, "sn": 0.8, "outp": 0.8, "outn": 0.8})

    # Capacitor units in common centroid, p units on sp, n units on sn. Both rows bring their plates
    # to one band of tracks between them, so the lower row is shifted to keep its tabs clear.
    unit_w, pitch, shift = 30.0, 32.0, 8.0
    x0, y_low = 0.0, 0.0
    band, edge = sheet.stack(["outp", "outn", "sp", "sn"], y_low + unit_l + 0.2 + 2.6)
    y_high = edge + 2.2
    nets = {"p": ("sp", "outn"), "n": ("sn", "outp")}
    for k, side in enumerate("nppn"):
        mim(sheet, x0 + shift + k * pitch, y_low, unit_w, unit_l, *nets[side], band, flip=True)
    for k, side in enumerate("pnnp"):
        mim(sheet, x0 + k * pitch, y_high, unit_w, unit_l, *nets[side], band)
    for net, y in band.items():
        sheet.track(net, y, x0 - 1.0, x0 + shift + 4 * pitch)
    base = y_high + unit_l + 2.0

    # DAC and reset switches, the n half mirrors the p half
    # The reference switches scale with the DAC units, to keep their share of the DAC resistance.
    dac_units = units.count("dp")

    def switches(kind, side):
        other = "n" if side == "p" else "p"
        dac = "dac" + side
        if kind == "n":
            ref, ref_gate, zero_gate, reset_gate = "vrefn", "d" + side, "dz", "rst"
            w_ref, l, fingers, w_reset = 3.0, 0.15, 2 * dac_units, 2.0
        else:
            ref, ref_gate, zero_gate, reset_gate = "vrefp", "d" + other + "b", "dzb", "rstb"
            w_ref, l, fingers, w_reset = 5.0, 0.35, 12 * dac_units, 4.0
        return [dict(w=w_ref, l=l, terms=[ref, dac] * (fingers // 2) + [ref], gates=[ref_gate] * fingers, lvt=True),
                dict(w=4.0, l=l, terms=["vcm", dac, "vcm"], gates=[zero_gate] * 2, lvt=True),
                dict(w=w_reset, l=0.15, terms=["s" + side, "out" + other], gates=[reset_gate])]

    def mirrored(kind):
        flipped = [dict(island, terms=island["terms"][::-1], gates=island["gates"][::-1])
                   for island in switches(kind, "n")[::-1]]
        return switches(kind, "p") + flipped

    tracks = ["vrefn", "vcm", "dacp", "dacn", "outn", "outp", "sp", "sn"]
    _, _, base = mos_row(sheet, x0, base, "n", mirrored("n"), "vss", ["vss"] + tracks, ["dp", "dn", "dz", "rst"])
    tracks[0] = "vrefp"
    _, _, base = mos_row(sheet, x0, base + 0.6, "p", mirrored("p"), "vdd", ["vdd"] + tracks,
                         ["dnb", "dpb", "dzb", "rstb"])

    # input and DAC units, two segments each in series, p and n interleaved between dummies
    segment = 245.15 / 2
    ends = {"dp": ("dacp", "sp"), "dn": ("dacn", "sn"), "inp": ("vinp", "sp"), "inn": ("vinn", "sn")}
    strips = [(segment, "vss", "vss")]
    for k, unit in enumerate(units):
        outer, inner = ends[unit]
        strips += [(segment, outer, f"_{k}"), (segment, inner, f"_{k}")]
    strips.append((segment, "vss", "vss"))
    resistor_block(sheet, x0 + 2.0, base + 0.6, strips, ["dacp", "dacn", "vinp", "vinn", "sp", "sn", "vss"], ["vss"])

    # spines and port labels
    spines(sheet, x0 - 2.0, ["vss", "vcm", "dacp", "dacn", "sp", "sn", "outp", "outn"])
    for net in ["vdd", "vss", "vinp", "vinn", "sp", "sn", "outp", "outn", "vrefp", "vrefn", "vcm",
                "dp", "dpb", "dn", "dnb", "dz", "dzb", "rst", "rstb"]:
        sheet.port(net)
    return sheet


def main():
    from bias import bias
    from clkbuf import clkbuf
    from comp import comp
    from dacdrv import dacdrv
    from wake import wake
    from top import abstract, mod2

    drawings = {"comp": comp, "bias": bias, "clkbuf": clkbuf, "wake": wake, "dacdrv": dacdrv}
    os.makedirs("build/gds", exist_ok=True)
    for name in (*OTA_SIZES, *RNET_SIZES, *drawings):
        layout = db.Layout()
        layout.dbu = 0.001
        if name in OTA_SIZES:
            sheet = ota(layout, name, OTA_SIZES[name])
        elif name in RNET_SIZES:
            sheet = rnet(layout, name, **RNET_SIZES[name])
        else:
            sheet = drawings[name](layout)
        layout.write(f"build/gds/{sheet.cell.name}.gds")

    layout = db.Layout()
    layout.dbu = 0.001
    sheet = mod2(layout)
    layout.write("build/gds/mod2.gds")
    abstract(sheet, "build/gds/mod2.lef")


if __name__ == "__main__":
    main()
