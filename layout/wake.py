# Layout of the wake-up chain: five wake_flop instances in a row, the release logic below them
import klayout.db as db

from core import Sheet, mos_row, spines

# nets that every stage shares, joined across the chain at the top level
SHARED = ["vdd", "vss", "en", "enb", "ckp", "ckb"]
STAGES = 5
GAP = 2.0


def device(w, l, terms, gate):
    return dict(w=w, l=l, terms=terms, gates=[gate])


def flop(layout):
    sheet = Sheet(layout, "wake_flop")

    # Every device has its own island, because gates of different nets at l = 0.15 and 0.18
    # are too close for their contact bars in one island.
    n = [device(0.42, 0.15, ["d", "m"], "ckb"), device(0.42, 0.15, ["m", "mfn"], "ckp"),
         device(0.42, 0.15, ["mfn", "vss"], "mb"), device(0.42, 0.15, ["vss", "mn"], "en"),
         device(0.42, 0.15, ["mn", "mb"], "m"), device(0.42, 0.15, ["mb", "s"], "ckp"),
         device(0.42, 0.15, ["s", "sfn"], "ckb"), device(0.42, 0.15, ["sfn", "vss"], "q"),
         device(0.42, 0.15, ["vss", "q"], "s"), device(0.42, 0.15, ["q", "vss"], "enb")]
    _, _, top = mos_row(sheet, 0.0, 0.0, "n", n, "vss",
                        ["vss", "d", "m", "mfn", "mn", "mb", "s", "sfn", "q"],
                        ["ckb", "ckp", "mb", "en", "m", "q", "s", "enb"])

    p = [device(0.42, 0.18, ["d", "m"], "ckp"), device(0.42, 0.18, ["m", "mfp"], "ckb"),
         device(0.42, 0.18, ["mfp", "vdd"], "mb"), device(0.42, 0.18, ["vdd", "mb"], "en"),
         device(0.42, 0.18, ["mb", "vdd"], "m"), device(0.42, 0.18, ["mb", "s"], "ckb"),
         device(0.42, 0.18, ["s", "sfp"], "ckp"), device(0.42, 0.18, ["sfp", "vdd"], "q"),
         device(0.84, 0.18, ["vdd", "sp"], "s"), device(0.84, 0.18, ["sp", "q"], "enb")]
    _, _, top = mos_row(sheet, 0.0, top + 0.6, "p", p, "vdd",
                        ["q", "sp", "sfp", "s", "mb", "mfp", "m", "d", "vdd"],
                        ["ckb", "ckp", "mb", "en", "m", "q", "s", "enb"])

    # Own columns on the right. d and q run the whole height, so that the top level can bridge
    # one stage's q to the next one's d at any height.
    for net in ("d", "q"):
        sheet.reach[net] = (0.0, top)
    edge = max(piece[2] for pieces in sheet.tracks.values() for piece in pieces) + 0.6
    order = ["q", "s", "mb", "m", "d"]
    spines(sheet, edge, order, direction=1)
    columns = {net: edge + 0.25 + 1.3 * k for k, net in enumerate(order)}
    return sheet, top, columns


def wake(layout):
    sheet = Sheet(layout, "wake")
    stage, stage_height, columns = flop(layout)

    # release logic: enable and clock inverters, then the output drivers
    n = [device(0.42, 0.15, ["enb", "vss"], "en"), device(0.42, 0.15, ["ckb", "vss"], "clk"),
         device(0.64, 0.15, ["ckp", "vss"], "ckb"), device(0.42, 0.15, ["holding", "vss"], "q5"),
         device(0.64, 0.15, ["ready", "vss"], "holding"), device(1.5, 0.15, ["rstb", "vss"], "holding"),
         device(1.5, 0.15, ["rst", "vss"], "rstb")]
    _, _, top = mos_row(sheet, 0.0, 0.0, "n", n, "vss",
                        ["vss", "enb", "ckb", "ckp", "holding", "ready", "rstb", "rst"],
                        ["en", "clk", "ckb", "q5", "holding", "rstb"])
    p = [device(0.84, 0.18, ["enb", "vdd"], "en"), device(0.84, 0.18, ["ckb", "vdd"], "clk"),
         device(1.26, 0.18, ["ckp", "vdd"], "ckb"), device(0.84, 0.18, ["holding", "vdd"], "q5"),
         device(1.26, 0.18, ["ready", "vdd"], "holding"), device(3.0, 0.18, ["rstb", "vdd"], "holding"),
         device(3.0, 0.18, ["rst", "vdd"], "rstb")]
    _, _, top = mos_row(sheet, 0.0, top + 0.6, "p", p, "vdd",
                        ["rst", "rstb", "ready", "holding", "ckp", "ckb", "enb", "vdd"],
                        ["en", "clk", "ckb", "q5", "holding", "rstb"])

    # the chain above, one stage a pitch
    box = stage.cell.dbbox()
    pitch = box.width() + GAP
    x0, y0 = -box.left, top + 1.0 - box.bottom
    for k in range(STAGES):
        sheet.cell.insert(db.DCellInstArray(stage.cell.cell_index(), db.DTrans(db.DVector(x0 + k * pitch, y0))))
    first, last = x0 + box.left, x0 + (STAGES - 1) * pitch + box.right

    # Shared tracks run through the whole chain. Stage 1 takes its d from vdd, and stage 5's q
    # goes down to the logic on a column of its own right of the chain.
    for net in SHARED:
        for y, x1, x2, width in stage.tracks[net]:
            sheet.track(net, y + y0, first, last)
    for y, x1, x2, width in stage.tracks["d"]:
        sheet.tracks.setdefault("vdd", []).append([y + y0, x0 + x1, x0 + x2, width])
    y, x1, x2, width = stage.tracks["q"][0]
    shift = x0 + (STAGES - 1) * pitch
    sheet.tracks.setdefault("q5", []).append([y + y0, shift + x1, shift + x2, width])

    # Each q goes to the next stage's d on met4, across the middle of the chain. A bridge ends
    # past the start of the next one, so they alternate between two heights.
    for k in range(STAGES - 1):
        bridge = y0 + stage_height / 2 + (1.0 if k % 2 else -1.0)
        start = x0 + k * pitch + columns["q"]
        end = x0 + (k + 1) * pitch + columns["d"]
        sheet.box("met4", start - 0.2, bridge - 0.2, end + 0.2, bridge + 0.2)
        sheet.via("via3", start, bridge)
        sheet.via("via3", end, bridge)

    # columns: the chain's and the logic's nets on the left, q5 on the right
    left = min(piece[1] for pieces in sheet.tracks.values() for piece in pieces) - 0.6
    spines(sheet, left, ["vss", "vdd", "en", "enb", "ckp", "ckb", "clk", "holding", "ready", "rstb", "rst"])
    sheet.column("q5", last + 0.85)

    # ports, then the inner nets that the power-down bench reads, on each stage's own tracks
    for net in ["vdd", "vss", "en", "clk", "rst", "rstb", "ready", "holding"]:
        sheet.port(net)
    for k in range(STAGES):
        shift = x0 + k * pitch
        for net, name in (("m", f"xstage{k + 1}_m"), ("q", f"q{k + 1}")):
            y, x1, x2, width = stage.tracks[net][0]
            sheet.label("met2", shift + (x1 + x2) / 2, y + y0, name)
    return sheet
