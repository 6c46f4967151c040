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
    sheet = Sheet(layout, "comp", {"vdd": 0.8, "vss": 0.8, "tail": 0.6})

    # Every row is centred on x = 0, the input pair's centre, and the p half of each row is
    # drawn once and mirrored into the n half.
    def row(base, kind, islands, bulk, sd_nets, gate_nets):
        _, _, top = mos_row(sheet, -row_width(islands) / 2, base, kind, islands, bulk, sd_nets, gate_nets)
        return top

    # SR latch and output buffer pull-downs, enable and clock inverters between the halves
    q_half = [device(0.84, 0.15, ["vss", "q"], "enb"), device(0.84, 0.15, ["vss", "q"], "qb"),
              device(0.84, 0.15, ["vss", "q"], "reset"), device(0.42, 0.15, ["vss", "reset"], "resetb"),
              device(0.42, 0.5, ["vss", "resetb"], "lp")]
    qb_half = [device(0.42, 0.5, ["setb", "vss"], "ln"), device(0.42, 0.15, ["set", "vss"], "setb"),
               device(0.84, 0.15, ["qb", "qbm"], "set"), device(0.84, 0.15, ["qb", "vss"], "q"),
               device(0.84, 0.15, ["qbm", "vss"], "en")]
    middle = [device(0.42, 0.15, ["vss", "enb"], "en"), device(0.84, 0.15, ["vss", "clkb"], "clk"),
              device(0.42, 0.15, ["tailgate", "vss"], "clk"), device(0.42, 0.15, ["tailgate", "vss"], "enb")]
    base = row(0.0, "n", q_half + middle + qb_half, "vss",
               ["vss", "q", "qb", "reset", "set", "resetb", "setb", "qbm", "enb", "clkb", "tailgate"],
               ["lp", "ln", "resetb", "setb", "reset", "set", "qb", "q", "enb", "en", "clk"])

    # SR latch and output buffer pull-ups
    q_half = [device(1.5, 0.18, ["vdd", "qs1"], "enb"), device(1.5, 0.18, ["qs1", "qs2"], "qb"),
              device(1.5, 0.18, ["qs2", "q"], "reset"), device(0.84, 0.18, ["vdd", "reset"], "resetb"),
              device(1.0, 0.18, ["vdd", "resetb"], "lp")]
    qb_half = [device(1.0, 0.18, ["setb", "vdd"], "ln"), device(0.84, 0.18, ["set", "vdd"], "setb"),
               device(1.5, 0.18, ["vdd", "qbs"], "set"), device(1.5, 0.18, ["qb", "qbs"], "q"),
               device(1.5, 0.18, ["qbs", "vdd"], "en")]
    middle = [device(0.84, 0.18, ["vdd", "enb"], "en"), device(1.68, 0.18, ["vdd", "clkb"], "clk"),
              device(1.68, 0.18, ["tgstack", "vdd"], "clk"), device(1.68, 0.18, ["tailgate", "tgstack"], "enb")]
    base = row(base + 0.6, "p", q_half + middle + qb_half, "vdd",
               ["vdd", "q", "qb", "reset", "set", "resetb", "setb", "qs1", "qs2", "qbs", "tgstack", "enb",
                "clkb", "tailgate"],
               ["lp", "ln", "resetb", "setb", "reset", "set", "qb", "q", "enb", "en", "clk"])

    # Latch pull-downs and reset switches, the cross-coupled pair on the axis. The tail and
    # limit parking switches close the row at either end.
    half = [device(0.42, 0.15, ["limit", "vss"], "enb"), device(0.42, 0.15, ["fp", "vss", "lp"], "clkb", 2),
            device(1.0, 0.15, ["vss", "lp"], "ln")]
    other = mirrored(half)
    other[-1] = device(0.42, 0.15, ["vss", "tail"], "enb")
    base = row(base + 0.6, "n", half + other, "vss", ["vss", "fp", "lp", "ln", "fn", "limit", "tail"],
               ["ln", "lp", "clkb", "enb"])

    # latch pull-ups
    half = [device(1.0, 0.18, ["fp", "lp"], "ln")]
    base = row(base + 0.6, "p", half + mirrored(half), "vdd", ["vdd", "fp", "lp", "ln", "fn"], ["ln", "lp"])

    # tail current limit and switch
    islands = [device(0.42, 0.18, ["vdd", "ibias"], "en"), device(4.0, 1.0, ["ibias", "vdd"], "ibias"),
               device(8.0, 1.0, ["vdd", "limit", "vdd"], "ibias", 2), device(2.0, 0.18, ["limit", "tail"], "tailgate")]
    base = row(base + 0.6, "p", islands, "vdd", ["vdd", "ibias", "limit", "tail"], ["ibias", "en", "tailgate"])

    # Input pair in its own well on the tail, A BB A between dummies whose every terminal is on
    # tail. The inputs come in on the top tracks with a vss line on each side, and no clock
    # line runs above this row.
    pair = dict(w=1.0, l=0.35, terms=["fp", "tail", "fn", "tail", "fp"], gates=["inp", "inn", "inn", "inp"], lvt=True)
    dummy = dict(w=1.0, l=0.35, terms=["tail", "tail"], gates=["tail"], lvt=True)
    row(base + 0.6, "p", [dummy, pair, dummy], "tail", ["fp", "tail", "fn"],
        ["tail", "vss", "inp", "shield_middle", "inn", "shield_top"])
    for shield in ("shield_middle", "shield_top"):
        sheet.tracks["vss"] += sheet.tracks.pop(shield)

    # Columns, each half's nets at mirrored places, shared nets outside them
    spines(sheet, -0.65, ["fp", "lp", "resetb", "reset", "q", "tail", "vdd", "en", "clk", "ibias"])
    spines(sheet, 0.65, ["fn", "ln", "setb", "set", "qb", "limit", "vss", "enb", "clkb", "tailgate"], direction=1)

    # ports, and the inner nets that the power-down bench reads
    for net in ["vdd", "vss", "en", "clk", "inp", "inn", "q", "qb", "ibias", "lp", "ln", "set", "reset"]:
        sheet.port(net)
    return sheet
