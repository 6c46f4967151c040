# Layout of the clock buffer
from core import Sheet, mos_row, spines

WIDTHS = {"vdd": 1.5, "vss": 1.5, "clk": 0.8}


def device(w, l, terms, gates):
    return dict(w=w, l=l, terms=terms, gates=gates)


def clkbuf(layout):
    sheet = Sheet(layout, "clkbuf", WIDTHS)

    # Each stage has its own pair of rows, stacked upwards in signal order, so that every net's
    # tracks are only as long as the two stages that it joins. Full-width rows gave each inner
    # net about 30 fF and took the twin's cancellation apart (0.09 ns of duty change at ss).
    def stage(base, n_islands, p_islands, n_nets, p_nets, gate_nets):
        _, _, top = mos_row(sheet, 0.0, base, "n", n_islands, "vss", n_nets, gate_nets)
        _, _, top = mos_row(sheet, 0.0, top + 0.6, "p", p_islands, "vdd", p_nets, gate_nets)
        return top + 0.6

    # The twin NAND is drawn as two copies of the gate, so the stacked pull-downs of the two
    # stages see the same diffusion, contacts and spacing. Gates of different nets at l = 0.15
    # are too close for their contact bars in one island, so every stacked device has its own.
    n_gate = [device(0.84, 0.15, ["gated", "gstack"], ["clkin"]), device(0.84, 0.15, ["gstack", "vss"], ["en"])]
    p_gate = [device(1.2, 0.18, ["gated", "vdd"], ["clkin"]), device(1.2, 0.18, ["vdd", "gated"], ["en"])]
    base = stage(0.0, n_gate, p_gate, ["vss", "gstack", "gated"], ["gated", "vdd"], ["clkin", "en"])

    n_twin = [device(0.84, 0.15, ["buffered", "tstack"], ["gated"]), device(0.84, 0.15, ["tstack", "vss"], ["vdd"])]
    p_twin = [device(1.2, 0.18, ["buffered", "vdd"], ["gated"]), device(1.2, 0.18, ["vdd", "buffered"], ["vdd"])]
    base = stage(base, n_twin * 2, p_twin * 2, ["vss", "tstack", "buffered"], ["buffered", "vdd"], ["gated", "vdd"])

    # output pair on wide straps
    n_out = [device(1.5, 0.15, ["drive", "vss"], ["buffered"]), device(1.5, 0.15, ["clk", "vss", "clk"], ["drive"] * 2)]
    p_out = [device(2.4, 0.18, ["drive", "vdd", "drive"], ["buffered"] * 2),
             device(4.8, 0.18, ["vdd", "clk", "vdd"], ["drive"] * 2)]
    stage(base, n_out, p_out, ["vss", "drive", "clk"], ["clk", "drive", "vdd"], ["buffered", "drive"])

    # columns on the right, the inner nets nearest
    edge = max(piece[2] for pieces in sheet.tracks.values() for piece in pieces) + 0.6
    spines(sheet, edge, ["gated", "buffered", "drive", "clk", "clkin", "en", "vdd", "vss"], direction=1)

    for net in ["vdd", "vss", "en", "clkin", "clk"]:
        sheet.port(net)
    return sheet
