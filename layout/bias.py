# Layout of the constant-gm bias and its start-up
from core import Sheet, mos_row, resistor_block, spines

WIDTHS = {"vdd": 0.8, "vss": 0.8}

# unit finger of both mirrors, as in mn1, and the strip of rref1 to rref3
UNIT_W, UNIT_L = 4.0, 2.0
STRIP_L = 25.31


def unit(terms, gate="bn", lvt=False):
    return dict(w=UNIT_W, l=UNIT_L, terms=terms, gates=[gate] * (len(terms) - 1), lvt=lvt)


def bias(layout):
    sheet = Sheet(layout, "bias", WIDTHS)

    # reference resistor, three strips in series between two dummies
    strips = [(STRIP_L, "vss", "vss"), (STRIP_L, "nres", "_a"), (STRIP_L, "_b", "_a"),
              (STRIP_L, "_b", "vss"), (STRIP_L, "vss", "vss")]
    resistor_right, _, _ = resistor_block(sheet, 0.0, 0.0, strips, ["nres", "vss"], ["vss"])

    # rows right of a gap that holds the nres and vss columns
    gap_start = resistor_right + 0.8
    x0 = gap_start + 0.5 + 0.8 + WIDTHS["vss"] + 0.8 + 1.3

    # NMOS mirror: mo1, mo2, moc and msense (A B C S) about mn1 as A B C S N S C B A, the two
    # halves of mn2 outside them and a dummy at each end. Fingers in one diffusion share their
    # drains in pairs, which would keep a device's two fingers side by side, so every finger is an
    # island of its own. The start-up devices, the clamp and the enable inverter sit beside it.
    dummy = unit(["vss", "vss"], gate="vss")
    half = [unit(["vss", "ibias_ota1"]), unit(["vss", "ibias_ota2"]), unit(["vss", "ibias_comp"]),
            unit(["vss", "arm"])]
    mirrored = [dict(island, terms=island["terms"][::-1]) for island in half[::-1]]
    mn2_half = unit(["nres", "bp", "nres"])
    islands = [dummy, mn2_half] + half + [unit(["vss", "bn"])] + mirrored + [mn2_half, dummy]
    islands += [dict(w=0.42, l=2.0, terms=["bp", "su", "vss"], gates=["arm", "en"]),
                dict(w=0.84, l=0.5, terms=["armb", "vss"], gates=["arm"]),
                dict(w=2.0, l=2.0, terms=["vss", "vss"], gates=["armb"]),
                dict(w=0.42, l=0.15, terms=["enb", "vss"], gates=["en"]),
                dict(w=0.42, l=0.15, terms=["vss", "bn"], gates=["enb"])]
    _, _, top = mos_row(sheet, x0, 0.0, "n", islands, "vss",
                        ["vss", "nres", "bp", "ibias_ota1", "ibias_ota2", "ibias_comp", "arm", "bn", "su",
                         "armb", "enb"],
                        ["vss", "bn", "arm", "en", "enb", "armb"])

    # PMOS mirror A B B A between lvt dummies, start-up latch and clamps beside it
    dummy = unit(["vdd", "vdd"], gate="vdd", lvt=True)
    islands = [dummy, unit(["bn", "vdd", "bp", "vdd", "bn"], gate="bp", lvt=True), dummy,
               dict(w=0.42, l=8.0, terms=["arm", "vdd"], gates=["armb"]),
               dict(w=0.42, l=0.5, terms=["vdd", "armb"], gates=["arm"]),
               dict(w=2.0, l=2.0, terms=["vdd", "vdd"], gates=["arm"]),
               dict(w=0.42, l=0.15, terms=["arm", "vdd", "bp"], gates=["en", "en"]),
               dict(w=0.84, l=0.15, terms=["vdd", "enb"], gates=["en"])]
    mos_row(sheet, x0, top + 0.6, "p", islands, "vdd", ["vdd", "bn", "bp", "arm", "armb", "enb"],
            ["bp", "vdd", "armb", "arm", "en"])

    # columns, the resistor's nets in the gap left of the rows, the rest right of them
    spines(sheet, gap_start, ["nres", "vss"], direction=1)
    edge = max(max(piece[2] for piece in pieces) for pieces in sheet.tracks.values()) + 0.6
    spines(sheet, edge, ["vdd", "bp", "bn", "arm", "armb", "en", "enb"], direction=1)

    # ports, and the inner nets that the benches read
    for net in ["vdd", "vss", "en", "ibias_ota1", "ibias_ota2", "ibias_comp", "nres", "bp", "bn", "arm", "armb",
                "su"]:
        sheet.port(net)
    return sheet
