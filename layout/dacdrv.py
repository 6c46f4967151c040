# Layout of the DAC switch phase driver
from core import Sheet, mos_row, row_width, spines

STEMS = ("data", "datastack", "gate", "gatestack", "twin", "twinstack", "pre", "early", "late")
P_SIDE = ["q", "dp", "dpb"] + [stem + "p" for stem in STEMS]
SWAP = dict(zip(P_SIDE, ["qb", "dn", "dnb"] + [stem + "n" for stem in STEMS]))
SWAP.update({value: key for key, value in SWAP.items()})

# Outputs leave the top edge in this order at one pitch, the dp and dn paths mirrored about the dz pair.
OUTPUTS = ["dp", "dpb", "dz", "dzb", "dnb", "dn"]
OUTPUT_PITCH = 2.0

WIDTHS = {"vdd": 0.8, "vss": 0.8}
SUPPLIES = ["vdd", "vss"]


class TrimmedSheet(Sheet):
    """A sheet whose tracks run only as far as their own stubs.

    mos_row lays every track across the whole row. Here a row's tracks are held back until trim()
    draws them over the span of their stubs, so that a net of one path stays in its own half.
    """

    def __init__(self, layout, name, widths=None):
        super().__init__(layout, name, widths)
        self.pending, self.stubs = [], {}

    def track(self, net, y, x1, x2):
        self.pending.append((net, y))

    def trim(self):
        for net, y in self.pending:
            ends = self.stubs[round(y, 3)]
            Sheet.track(self, net, y, min(ends) - 0.3, max(ends) + 0.3)
        self.pending = []

    def stub(self, x, y_from, y_to, width=0.23):
        super().stub(x, y_from, y_to, width)
        self.stubs.setdefault(round(y_to, 3), []).append(x)

    def stubs_of(self, net):
        return [x for y, *_ in self.tracks[net] for x in self.stubs[round(y, 3)]]


def device(w, l, terms, gates):
    """Islands for a chain of fingers, split wherever the gate net changes.

    Gate bars of two nets on neighbouring fingers would sit closer than the poly spacing at these
    lengths, so a stack is drawn as one island a gate net with its inner node on a track.
    """
    islands, start = [], 0
    for k in range(1, len(gates) + 1):
        if k == len(gates) or gates[k] != gates[start]:
            islands.append(dict(w=w, l=l, terms=terms[start:k + 1], gates=gates[start:k]))
            start = k
    return islands


def twin(island):
    """The n path's copy of a dp path island, as its mirror image."""
    return dict(island, terms=[SWAP.get(net, net) for net in island["terms"][::-1]],
                gates=[SWAP.get(net, net) for net in island["gates"][::-1]])


def unique(nets):
    return list(dict.fromkeys(nets))


def dacdrv(layout):
    sheet = TrimmedSheet(layout, "dacdrv", WIDTHS)
    joined = []

    # Each row holds the dp path's islands on the left, the shared ones in the middle and the dn
    # path's as their mirror image on the right. Each dp path net's track lies next to its dn twin's,
    # nearest the devices, and the shared nets lie beyond them.
    def row(base, kind, half, middle):
        half = [island for group in half for island in group]
        middle = [island for group in middle for island in group]
        islands = half + middle + [twin(island) for island in half[::-1]]
        bulk = "vss" if kind == "n" else "vdd"

        def order(nets):
            own = unique(net if net in P_SIDE else SWAP[net] for net in nets if net in SWAP)
            shared = [net for net in unique(nets) if net not in SWAP]
            return [net for pair in zip(own, [SWAP[net] for net in own]) for net in pair] + shared

        sd_nets = order([bulk] + [net for island in half + middle for net in island["terms"]])
        gate_nets = order([net for island in half + middle for net in island["gates"]])
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        sheet.trim()
        joined.extend(sd_nets + gate_nets)
        return top

    # data gates, gate and twin NOR pull-downs, enable, dz hold stack
    half = [device(0.42, 0.15, ["datap", "datastackp", "vss"], ["q", "en"]),
            device(1.0, 0.15, ["gatep", "vss", "gatep"], ["clk", "datap"]),
            device(1.0, 0.15, ["vss", "twinp", "vss"], ["gatep", "vss"])]
    middle = [device(0.42, 0.15, ["enb", "vss"], ["en"]),
              device(4.0, 0.15, ["hold", "holdtop", "holdmid", "vss", "holdmid"], ["twinp", "twinn", "clk", "enb"])]
    base = row(0.0, "n", half, middle)

    # data gate, gate and twin NOR pull-ups, enable, dz hold pull-ups
    half = [device(0.42, 0.18, ["datap", "vdd", "datap"], ["q", "en"]),
            device(4.8, 0.18, ["vdd", "gatestackp", "gatep"], ["datap", "clk"]),
            device(6.0, 0.18, ["vdd", "twinstackp", "twinp"], ["vss", "gatep"])]
    middle = [device(0.84, 0.18, ["enb", "vdd"], ["en"]),
              device(1.0, 0.18, ["hold", "vdd", "hold"], ["twinp", "twinn"]),
              device(3.6, 0.18, ["vdd", "holdstack", "hold", "holdstack", "vdd"], ["clk", "enb", "enb", "clk"])]
    base = row(base + 0.6, "p", half, middle)

    # driver pull-downs, dz and the dzb stack
    half = [device(6.0, 0.15, ["vss", "dpb", "vss", "dpb"], ["prep"] * 3),
            device(3.0, 0.15, ["prep", "vss"], ["twinp"]),
            device(3.25, 0.15, ["vss", "dp", "vss"], ["latep"] * 2),
            device(2.0, 0.15, ["latep", "vss"], ["earlyp"]),
            device(0.8, 0.15, ["earlyp", "vss"], ["twinp"])]
    middle = [device(2.0, 0.15, ["vss", "dz", "vss"], ["hold"] * 2),
              device(6.0, 0.15, ["dzb", "dzbtop", "dzbmid", "vss", "dzbmid"], ["twinp", "twinn", "clk", "enb"])]
    base = row(base + 0.6, "n", half, middle)

    # driver pull-ups, dz and dzb
    half = [device(4.8, 0.18, ["vdd"] + ["dpb", "vdd"] * 6, ["prep"] * 12),
            device(4.5, 0.18, ["prep", "vdd", "prep"], ["twinp"] * 2),
            device(3.9, 0.18, ["vdd", "dp", "vdd", "dp", "vdd"], ["latep"] * 4),
            device(3.0, 0.18, ["latep", "vdd", "latep"], ["earlyp"] * 2),
            device(2.4, 0.18, ["earlyp", "vdd"], ["twinp"])]
    middle = [device(4.5, 0.18, ["vdd", "dz", "vdd", "dz", "vdd"], ["hold"] * 4),
              device(1.0, 0.18, ["dzb", "vdd", "dzb"], ["twinp", "twinn"]),
              device(4.8, 0.18, ["vdd", "dzbstack", "dzb", "dzbstack", "vdd"], ["clk", "enb", "enb", "clk"])]
    top = row(base + 0.6, "p", half, middle)

    # Outputs on met3 columns up to the top edge, all from the lowest output track, so that every
    # output leaves the cell over the same length.
    low = min(sheet.extent(net)[0] for net in OUTPUTS)
    edge = top + 1.0
    for k, net in enumerate(OUTPUTS):
        sheet.reach[net] = (low, edge)
        x = (k - (len(OUTPUTS) - 1) / 2) * OUTPUT_PITCH
        sheet.column(net, x)
        sheet.label("met3", x, edge - 0.3, net)

    # Every other net with more than one track gets a column beside its devices, the dn path's at
    # the mirror places of the dp path's and a shared net's on both sides, because a run out to the
    # cell's edge and back added tens of fF to each stage and stretched the pulse. The dz gate has
    # one column on the axis, between the outputs, and the supplies run outside the rows.
    several = [net for net in unique(joined) if net not in OUTPUTS and len(sheet.tracks[net]) > 1]
    placed = [((k - (len(OUTPUTS) - 1) / 2) * OUTPUT_PITCH, low, edge) for k in range(len(OUTPUTS))]
    sheet.column("hold", 0.0)
    placed.append((0.0,) + sheet.extent("hold"))
    for net in [net for net in several if net in P_SIDE or net not in SWAP and net not in SUPPLIES + ["hold"]]:
        ends = sorted(x for x in sheet.stubs_of(net) if x < 0)
        low, high = sheet.extent(net)
        x = min(ends[len(ends) // 2], -OUTPUT_PITCH * len(OUTPUTS) / 2 - 1.0)
        while any(abs(x - other) < 1.0 and low < top_y + 0.5 and high > bottom_y - 0.5
                  for other, bottom_y, top_y in placed):
            x -= 0.1
        placed.append((x, low, high))
        sheet.column(net, x)
        sheet.column(SWAP.get(net, net), -x)
    outer = max(max(piece[2] for piece in pieces) for pieces in sheet.tracks.values()) + 0.6
    spines(sheet, -outer, SUPPLIES)
    spines(sheet, outer, SUPPLIES, direction=1)

    # ports
    for net in ["vdd", "vss", "en", "clk", "q", "qb"]:
        sheet.port(net)
    return sheet
