# Layout of the StrongARM comparator and its SR latch
import klayout.db as db

from core import Sheet, mos_row, row_width, spines

SWAP = {"fp": "fn", "lp": "ln", "resetb": "setb", "reset": "set", "q": "qb", "inp": "inn"}
SWAP.update({value: key for key, value in SWAP.items()})

# nets that the core's two halves share, drawn up to the axis from both sides
SHARED = {"vdd", "vss", "tail", "clkb"}

# Crossing columns, from the axis: the own net of a half at the first place, its twin's far
# pieces at the second. The pair's columns lie outside the latch's, so that they can run on
# below the pair's crossing.
LATCH_COLUMNS = (0.55, 2.15)
PAIR_COLUMNS = (1.35, 2.95)
GAP = 2.6
ZONE = 3.0

WIDTHS = {"vdd": 0.8, "vss": 0.8, "tail": 0.6, "shield": 1.2, "shield_top": 1.2}


def device(w, l, terms, gate, fingers=1):
    return dict(w=w, l=l, terms=terms, gates=[gate] * fingers)


def crossing(sheet, own, far, zone, columns, centred=False):
    """Join each half's net to the pieces of it that lie in the other half.

    own holds the heights of the net's tracks in its own (left) half, stretched to its column, and
    far the heights of its twin's far pieces in that half. The two bridges of each net cross the
    axis once on met2 and once on met4, so both nets see the same crossing. Centred columns run
    as far below the bridges as above them, which keeps a net's met2 bridge under a column as
    much as its twin's.
    """
    centre = zone - 0.35 + ZONE / 2
    low, high = centre - 0.4, centre + 0.4
    own_x, far_x = columns
    for x, spans in ((own_x, own), (far_x, far)):
        ys = spans + [low, high]
        bottom, top = min(ys) - 0.25, max(ys) + 0.25
        if centred:
            reach = max(top - centre, centre - bottom)
            bottom, top = centre - reach, centre + reach
        for sign in (-1, 1):
            sheet.box("met3", sign * x - 0.25, bottom, sign * x + 0.25, top)
            for y in spans:
                sheet.via("via2", sign * x, y)

    # net: met2 low, met4 high; its twin the other way round
    for sign, (first, second) in ((-1, ("met2", "met4")), (1, ("met4", "met2"))):
        for layer, y in ((first, low), (second, high)):
            sheet.box(layer, sign * own_x, y - 0.2, -sign * far_x, y + 0.2)
            cut = "via2" if layer == "met2" else "via3"
            sheet.via(cut, sign * own_x, y)
            sheet.via(cut, -sign * far_x, y)


def comp(layout):
    sheet = Sheet(layout, "comp", WIDTHS)

    def row(base, kind, islands, bulk, sd_nets, gate_nets):
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        return top

    # SR latch pull-downs, enable and clock inverters and the tail parking switches
    q_half = [device(1.68, 0.15, ["vss", "q"], "enb"), device(1.68, 0.15, ["vss", "q"], "qb"),
              device(1.68, 0.15, ["vss", "q"], "reset")]
    qb_half = [device(1.68, 0.15, ["qb", "qbm"], "set"), device(1.68, 0.15, ["qb", "vss"], "q"),
               device(1.68, 0.15, ["qbm", "vss"], "en")]
    middle = [device(0.42, 0.15, ["limit", "vss"], "enb"), device(0.42, 0.15, ["vss", "enb"], "en"),
              device(0.84, 0.15, ["vss", "clkb"], "clk"), device(0.42, 0.15, ["tailgate", "vss"], "clk"),
              device(0.42, 0.15, ["tailgate", "vss"], "enb"), device(0.42, 0.15, ["vss", "tail"], "enb")]
    base = row(0.0, "n", q_half + middle + qb_half, "vss",
               ["vss", "q", "qb", "reset", "set", "qbm", "enb", "clkb", "tailgate", "limit", "tail"],
               ["reset", "set", "qb", "q", "enb", "en", "clk"])

    # SR latch pull-ups
    q_half = [device(3.0, 0.18, ["vdd", "qs1"], "enb"), device(3.0, 0.18, ["qs1", "qs2"], "qb"),
              device(3.0, 0.18, ["qs2", "q"], "reset")]
    qb_half = [device(3.0, 0.18, ["vdd", "qbs"], "set"), device(3.0, 0.18, ["qb", "qbs"], "q"),
               device(3.0, 0.18, ["qbs", "vdd"], "en")]
    middle = [device(0.84, 0.18, ["vdd", "enb"], "en"), device(1.68, 0.18, ["vdd", "clkb"], "clk"),
              device(1.68, 0.18, ["tgstack", "vdd"], "clk"), device(1.68, 0.18, ["tailgate", "tgstack"], "enb")]
    base = row(base + 0.6, "p", q_half + middle + qb_half, "vdd",
               ["vdd", "q", "qb", "reset", "set", "qs1", "qs2", "qbs", "tgstack", "enb", "clkb", "tailgate"],
               ["reset", "set", "qb", "q", "enb", "en", "clk"])

    # Differential core: the p half is drawn once into its own cell, left of the axis at x = 0,
    # and placed twice, the second time mirrored, which makes it the n half. Shared tracks run
    # to the axis. A p half holds its twin's pieces too (the cross-coupled gates, and the B
    # fingers of the input pair), named with a far_ prefix, and the crossings join them.
    half = Sheet(layout, "comp_half", WIDTHS)
    drawn = {}

    def half_row(base, kind, islands, bulk, sd_nets, gate_nets):
        before = {net: len(pieces) for net, pieces in half.tracks.items()}
        x0 = -GAP - 1.3 - row_width(islands)
        _, _, top = mos_row(half, x0, base, kind, islands, bulk, sd_nets, gate_nets)
        for net in [net for net in half.tracks if net.startswith("shield")]:
            half.tracks.setdefault("vss", []).extend(half.tracks.pop(net))
        for net, pieces in half.tracks.items():
            for piece in pieces[before.get(net, 0):]:
                drawn.setdefault(net, []).append(piece)
        return top

    # latch pull-downs, reset switches and both buffer stages
    islands = [device(0.84, 0.15, ["vss", "reset", "vss"], "resetb", 2), device(0.84, 0.5, ["vss", "resetb"], "lp"),
               device(0.42, 0.15, ["fp", "vss", "lp"], "clkb", 2), device(2.0, 0.15, ["vss", "lp", "vss"], "far_ln", 2)]
    latch_low = base + 0.6
    base = half_row(latch_low, "n", islands, "vss", ["lp", "fp", "resetb", "reset", "vss"],
                    ["resetb", "lp", "clkb", "far_ln", "shield"])
    latch_zone = base + 0.3
    base = latch_zone + ZONE

    # latch pull-ups and both buffer stages
    islands = [device(1.68, 0.18, ["vdd", "reset", "vdd"], "resetb", 2), device(2.0, 0.18, ["vdd", "resetb"], "lp"),
               device(2.0, 0.18, ["fp", "lp", "fp"], "far_ln", 2)]
    base = half_row(base, "p", islands, "vdd", ["lp", "fp", "resetb", "reset", "vdd", "shield"],
                    ["far_ln", "shield_middle", "lp", "resetb", "shield"])
    latch_high = base

    # Input pair in its own well on the tail: A B B A on this side and B A A B on the other, so
    # that the two sides have one centroid. Each island holds an A and a B finger on a common
    # tail source, and a dummy with every terminal on tail closes the row.
    pair_zone = base + 0.3
    base = pair_zone + ZONE
    ab = dict(w=0.5, l=0.35, terms=["fp", "tail", "far_fn"], gates=["inp", "far_inn"], lvt=True)
    ba = dict(w=0.5, l=0.35, terms=["far_fn", "tail", "fp"], gates=["far_inn", "inp"], lvt=True)
    dummy = dict(w=0.5, l=0.35, terms=["tail", "tail"], gates=["tail"], lvt=True)
    pair_low = base
    base = half_row(base, "p", [dummy, ab, ba], "tail", ["fp", "far_fn", "tail", "shield"],
                    ["vss", "inp", "shield", "far_inn", "tail", "shield_top"])
    input_zone = base + 0.3
    base = input_zone + ZONE

    # shared tracks to the axis, own tracks to their crossing column, far pieces to theirs
    crossed = {"lp": ("far_ln", latch_low, latch_high, LATCH_COLUMNS),
               "fp": ("far_fn", pair_low, input_zone, PAIR_COLUMNS),
               "inp": ("far_inn", pair_low, input_zone, LATCH_COLUMNS)}
    ends = {}
    for net, (far, low, high, (own_x, far_x)) in crossed.items():
        ends[net] = (low, high, own_x)
        ends[far] = (low, high, far_x)
    heights = {}
    for net, pieces in drawn.items():
        for y, x1, x2, width in pieces:
            if net in SHARED:
                half.box("met2", x2, y - width / 2, 0.0, y + width / 2)
            elif net in ends and ends[net][0] <= y <= ends[net][1]:
                if x2 < -ends[net][2] + 0.25:
                    half.box("met2", x2, y - width / 2, -ends[net][2] + 0.25, y + width / 2)
                heights.setdefault(net, []).append(y)
    sheet.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans()))
    sheet.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.M90)))

    crossing(sheet, heights["lp"], heights["far_ln"], latch_zone, LATCH_COLUMNS)
    crossing(sheet, heights["fp"], heights["far_fn"], pair_zone, PAIR_COLUMNS, centred=True)
    crossing(sheet, heights["inp"], heights["far_inn"], input_zone, LATCH_COLUMNS)

    # The core's tracks join the sheet's, the n half's as the mirror image of the p half's.
    for net, pieces in half.tracks.items():
        if net.startswith("far_"):
            continue
        for y, x1, x2, width in pieces:
            if net in SHARED:
                sheet.tracks.setdefault(net, []).append([y, x1, -x1, width])
            else:
                sheet.tracks.setdefault(net, []).append([y, x1, x2, width])
                sheet.tracks.setdefault(SWAP[net], []).append([y, -x2, -x1, width])

    # tail current limit and switch, over a vss track that keeps the tail row off the inputs
    islands = [device(0.42, 0.18, ["vdd", "ibias"], "en"), device(4.0, 1.0, ["ibias", "vdd"], "ibias"),
               device(8.0, 1.0, ["vdd"] + ["limit", "vdd"] * 4, "ibias", 8), device(2.0, 0.18, ["limit", "tail"], "tailgate")]
    base = row(base, "p", islands, "vdd", ["limit", "tail", "ibias", "vdd", "shield"], ["ibias", "en", "tailgate"])
    sheet.tracks["vss"] += sheet.tracks.pop("shield")

    # Columns outside everything, each p net at the mirror place of its n twin and every shared
    # net on both sides. The clocked nets and the tail move with every edge, so they must be
    # seen alike from both halves.
    edge = max(max(piece[2] for piece in pieces) for pieces in sheet.tracks.values()) + 0.6
    shared = ["vdd", "vss", "clkb", "tail", "clk", "tailgate", "limit", "ibias"]
    spines(sheet, -edge, ["fp", "resetb", "reset", "q"] + shared + ["en"])
    spines(sheet, edge, ["fn", "setb", "set", "qb"] + shared + ["enb"], direction=1)

    # ports, and the inner nets that the power-down bench reads
    for net in ["vdd", "vss", "en", "clk", "inp", "inn", "q", "qb", "ibias", "lp", "ln", "set", "reset"]:
        sheet.port(net)
    sheet.cell.flatten(-1, True)
    return sheet
