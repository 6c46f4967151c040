# Layout of the StrongARM comparator and its SR latch
from core import Sheet, mos_row, row_width, spines

SWAP = {"fp": "fn", "lp": "ln", "resetb": "setb", "reset": "set", "q": "qb", "inp": "inn"}
SWAP.update({value: key for key, value in SWAP.items()})


def device(w, l, terms, gate, fingers=1):
    return dict(w=w, l=l, terms=terms, gates=[gate] * fingers)


def mirrored(islands):
    """The islands as their mirror image about the axis, every p net swapped for its n twin."""
    return [dict(island, terms=[SWAP.get(net, net) for net in island["terms"][::-1]],
                 gates=[SWAP.get(net, net) for net in island["gates"][::-1]])
            for island in islands[::-1]]


def comp(layout):
    sheet = Sheet(layout, "comp", {"vdd": 0.8, "vss": 0.8, "tail": 0.6, "tail_upper": 0.6})

    # Every row is centred on x = 0, the input pair's centre, and the p half of each row is
    # drawn once and mirrored into the n half.
    def row(base, kind, islands, bulk, sd_nets, gate_nets):
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        return top

    # SR latch pull-downs and second buffer stages, enable and clock inverters and the tail
    # parking switches between the halves
    q_half = [device(0.84, 0.15, ["vss", "q"], "enb"), device(0.84, 0.15, ["vss", "q"], "qb"),
              device(0.84, 0.15, ["vss", "q"], "reset"), device(0.42, 0.15, ["vss", "reset"], "resetb")]
    qb_half = [device(0.42, 0.15, ["set", "vss"], "setb"), device(0.84, 0.15, ["qb", "qbm"], "set"),
               device(0.84, 0.15, ["qb", "vss"], "q"), device(0.84, 0.15, ["qbm", "vss"], "en")]
    middle = [device(0.42, 0.15, ["limit", "vss"], "enb"), device(0.42, 0.15, ["vss", "enb"], "en"),
              device(0.84, 0.15, ["vss", "clkb"], "clk"), device(0.42, 0.15, ["tailgate", "vss"], "clk"),
              device(0.42, 0.15, ["tailgate", "vss"], "enb"), device(0.42, 0.15, ["vss", "tail"], "enb")]
    base = row(0.0, "n", q_half + middle + qb_half, "vss",
               ["vss", "q", "qb", "reset", "set", "resetb", "setb", "qbm", "enb", "clkb", "tailgate", "limit",
                "tail"],
               ["resetb", "setb", "reset", "set", "qb", "q", "enb", "en", "clk"])

    # SR latch pull-ups and second buffer stages
    q_half = [device(1.5, 0.18, ["vdd", "qs1"], "enb"), device(1.5, 0.18, ["qs1", "qs2"], "qb"),
              device(1.5, 0.18, ["qs2", "q"], "reset"), device(0.84, 0.18, ["vdd", "reset"], "resetb")]
    qb_half = [device(0.84, 0.18, ["set", "vdd"], "setb"), device(1.5, 0.18, ["vdd", "qbs"], "set"),
               device(1.5, 0.18, ["qb", "qbs"], "q"), device(1.5, 0.18, ["qbs", "vdd"], "en")]
    middle = [device(0.84, 0.18, ["vdd", "enb"], "en"), device(1.68, 0.18, ["vdd", "clkb"], "clk"),
              device(1.68, 0.18, ["tgstack", "vdd"], "clk"), device(1.68, 0.18, ["tailgate", "tgstack"], "enb")]
    base = row(base + 0.6, "p", q_half + middle + qb_half, "vdd",
               ["vdd", "q", "qb", "reset", "set", "resetb", "setb", "qs1", "qs2", "qbs", "tgstack", "enb",
                "clkb", "tailgate"],
               ["resetb", "setb", "reset", "set", "qb", "q", "enb", "en", "clk"])

    # The latch rows are drawn as two halves, the n half the mirror image of the p half with its
    # terminal tracks at the same heights. Each half's lp and ln gate lines run across both
    # halves, lp nearest the devices in one row and ln in the other, so the two latch nodes see
    # the same wiring. A p or n net's mismatch in capacitance here is an offset.
    def halves(base, kind, half, bulk, sd_nets, gate_nets):
        gap = 3.8
        mos_row(sheet, -gap / 2 - row_width(half), base, kind, half, bulk, sd_nets, gate_nets)
        _, _, top = mos_row(sheet, gap / 2, base, kind, mirrored(half), bulk,
                            [SWAP.get(net, net) for net in sd_nets], gate_nets)
        return top

    # latch pull-downs, reset switches and first buffer stages
    half = [device(0.42, 0.5, ["vss", "resetb"], "lp"), device(0.42, 0.15, ["fp", "vss", "lp"], "clkb", 2),
            device(1.0, 0.15, ["vss", "lp"], "ln")]
    base = halves(base + 0.6, "n", half, "vss", ["lp", "fp", "resetb", "vss"], ["lp", "clkb", "ln"])

    # latch pull-ups and first buffer stages
    half = [device(1.0, 0.18, ["vdd", "resetb"], "lp"), device(1.0, 0.18, ["fp", "lp"], "ln")]
    base = halves(base + 0.6, "p", half, "vdd", ["lp", "fp", "resetb", "vdd"], ["ln", "lp"])

    # Input pair in its own well on the tail, AA BBBB AA between dummies whose every terminal is
    # on tail. Each drain is shared by two fingers and has tail on both sides. The inputs come in
    # on the top tracks with a vss line on each side, and the tail row above
    # brings its static tracks nearest them.
    fingers = "AABBBBAA"
    drains = {"A": "fp", "B": "fn"}
    terms = ["tail"]
    for k in range(0, len(fingers), 2):
        terms += [drains[fingers[k]], "tail"]
    gates = ["inp" if side == "A" else "inn" for side in fingers]
    pair = dict(w=0.5, l=0.35, terms=terms, gates=gates, lvt=True)
    dummy = dict(w=0.5, l=0.35, terms=["tail", "tail"], gates=["tail"], lvt=True)
    # A second tail track above fp gives fp and fn the same neighbours and the same crossings,
    # and a vss track keeps the tail off the latch row below.
    base = row(base + 0.6, "p", [dummy, pair, dummy], "tail", ["tail_upper", "fp", "fn", "tail", "vss"],
               ["vss", "inp", "shield_middle", "inn", "shield_top", "tail"])
    sheet.tracks["tail"] += sheet.tracks.pop("tail_upper")
    for shield in ("shield_middle", "shield_top"):
        sheet.tracks["vss"] += sheet.tracks.pop(shield)

    # tail current limit and switch
    islands = [device(0.42, 0.18, ["vdd", "ibias"], "en"), device(4.0, 1.0, ["ibias", "vdd"], "ibias"),
               device(8.0, 1.0, ["vdd", "limit", "vdd"], "ibias", 2), device(2.0, 0.18, ["limit", "tail"], "tailgate")]
    base = row(base + 0.6, "p", islands, "vdd", ["limit", "tail", "ibias", "vdd"], ["ibias", "en", "tailgate"])

    # Columns, each half's nets at mirrored places, shared nets outside them.
    # The clocked and tail nets keep their columns outside the latch and input rows, so that
    # they cross the p and n tracks nowhere but on the full-width lines.
    spines(sheet, -0.65, ["fp", "lp", "resetb", "reset", "q", "vdd", "en", "tail", "clk", "ibias"])
    spines(sheet, 0.65, ["fn", "ln", "setb", "set", "qb", "vss", "enb", "limit", "clkb", "tailgate"], direction=1)

    # ports, and the inner nets that the power-down bench reads
    for net in ["vdd", "vss", "en", "clk", "inp", "inn", "q", "qb", "ibias", "lp", "ln", "set", "reset"]:
        sheet.port(net)
    return sheet
