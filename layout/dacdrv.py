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
    sheet = Sheet(layout, "dacdrv", WIDTHS)
    joined = []

    # Each row holds the dp path's islands on the left, the shared ones in the middle and the dn
    # path's as their mirror image on the right. Tracks are stacked with the dp path's nets below
    # the shared ones and the dn path's above them in mirrored order.
    def row(base, kind, half, middle):
        half = [island for group in half for island in group]
        middle = [island for group in middle for island in group]
        islands = half + middle + [twin(island) for island in half[::-1]]
        bulk = "vss" if kind == "n" else "vdd"

        def order(nets):
            own = [net for net in unique(nets) if net in P_SIDE]
            shared = [net for net in unique(nets) if net not in SWAP]
            return own + shared + [SWAP[net] for net in own[::-1]]

        sd_nets = order([bulk] + [net for island in half + middle for net in island["terms"]])
        gate_nets = order([net for island in half + middle for net in island["gates"]])
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        joined.extend(sd_nets + gate_nets)
        return top

    # data gates, gate and twin NOR pull-downs, enable, dz hold stack in two mirrored chains
    half = [device(0.42, 0.15, ["datap", "datastackp", "vss"], ["q", "en"]),
            device(1.0, 0.15, ["gatep", "vss", "gatep"], ["clk", "datap"]),
            device(1.0, 0.15, ["vss", "twinp", "vss"], ["gatep", "vss"])]
    middle = [device(0.42, 0.15, ["enb", "vss"], ["en"]),
              device(2.0, 0.15, ["hold", "holdtop", "holdmid", "vss", "holdmid", "holdtop", "hold"],
                     ["twinp", "twinn", "clk", "clk", "twinn", "twinp"]),
              device(2.0, 0.15, ["holdmid", "vss", "holdmid"], ["enb", "enb"])]
    base = row(0.0, "n", half, middle)

    # data gate, gate and twin NOR pull-ups, enable, dz hold pull-ups
    half = [device(0.42, 0.18, ["datap", "vdd", "datap"], ["q", "en"]),
            device(4.8, 0.18, ["vdd", "gatestackp", "gatep"], ["datap", "clk"]),
            device(4.8, 0.18, ["vdd", "twinstackp", "twinp"], ["vss", "gatep"])]
    middle = [device(0.84, 0.18, ["enb", "vdd"], ["en"]),
              device(1.0, 0.18, ["hold", "vdd", "hold"], ["twinp", "twinn"]),
              device(3.6, 0.18, ["vdd", "holdstack", "hold", "holdstack", "vdd"], ["clk", "enb", "enb", "clk"])]
    base = row(base + 0.6, "p", half, middle)

    # driver pull-downs, dz and the dzb stack
    half = [device(3.0, 0.15, ["prep", "vss"], ["twinp"]),
            device(6.0, 0.15, ["vss", "dpb", "vss", "dpb"], ["prep"] * 3),
            device(0.8, 0.15, ["earlyp", "vss"], ["twinp"]),
            device(2.0, 0.15, ["latep", "vss"], ["earlyp"]),
            device(3.25, 0.15, ["vss", "dp", "vss"], ["latep"] * 2)]
    middle = [device(2.0, 0.15, ["vss", "dz", "vss"], ["hold"] * 2),
              device(3.0, 0.15, ["dzb", "dzbtop", "dzbmid", "vss", "dzbmid", "dzbtop", "dzb"],
                     ["twinp", "twinn", "clk", "clk", "twinn", "twinp"]),
              device(3.0, 0.15, ["dzbmid", "vss", "dzbmid"], ["enb", "enb"])]
    base = row(base + 0.6, "n", half, middle)

    # driver pull-ups, dz and dzb
    half = [device(4.5, 0.18, ["prep", "vdd", "prep"], ["twinp"] * 2),
            device(4.8, 0.18, ["vdd"] + ["dpb", "vdd"] * 6, ["prep"] * 12),
            device(2.4, 0.18, ["earlyp", "vdd"], ["twinp"]),
            device(3.0, 0.18, ["latep", "vdd", "latep"], ["earlyp"] * 2),
            device(3.9, 0.18, ["vdd", "dp", "vdd", "dp", "vdd"], ["latep"] * 4)]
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

    # Columns outside the rows for every other net with more than one track, the dp path's on the
    # left, the dn path's at mirrored places on the right and the shared nets on both sides.
    several = [net for net in unique(joined) if net not in OUTPUTS and len(sheet.tracks[net]) > 1]
    own = [net for net in several if net in P_SIDE]
    shared = [net for net in several if net not in SWAP]
    outer = max(max(piece[2] for piece in pieces) for pieces in sheet.tracks.values()) + 0.6
    spines(sheet, -outer, own + shared)
    spines(sheet, outer, [SWAP[net] for net in own] + shared, direction=1)

    for net in ["vdd", "vss", "en", "clk", "q", "qb"]:
        sheet.port(net)
    return sheet
