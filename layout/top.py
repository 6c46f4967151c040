# Top level of the modulator: the leaf cells placed as instances in mod2 and wired by hand
import klayout.db as db

from core import OTA_SIZES, RNET_SIZES, Sheet, ota, rnet
from comp import comp
from bias import bias

# Both networks keep their switch rows at one height, so their phase, reference and supply tracks
# join in straight lines across the middle channel. rnet2 is mirrored to face rnet1 there, and
# sits 10 um higher because its capacitor units are 5 um shorter.
RNET1 = (25.0, 90.0)
RNET2 = (311.0, 100.0)
OTA1 = (114.0, 230.0)
OTA2 = (219.0, 230.0)
COMP = (299.5, 371.0)
BIAS = (180.0, 563.0)

# rnet1 and rnet2 track indices of the lines that cross the middle channel
BUS = ["vcm", "vrefn", "vss", "dp", "dn", "dz", "rst", "vcm", "vrefp", "vdd", "dnb", "dpb", "dzb", "rstb"]
REFERENCES = ["vcm", "vrefn", "vss", "vcm", "vrefp", "vdd"]

WIRE = 0.5


class Block:
    """A leaf cell placed in the top cell, with its tracks in chip coordinates."""

    def __init__(self, top, sheet, x, y, mirror=False):
        self.sheet = sheet
        self.trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), self.trans))

    def track(self, net, index=0):
        """(y, left, right, width) of a net's track in chip coordinates."""
        y, x1, x2, width = self.sheet.tracks[net][index]
        box = self.trans * db.DBox(x1, y - width / 2, x2, y + width / 2)
        return box.center().y, box.left, box.right, width


def reach(top, block, net, x, index=0):
    """Stretch a block's track on met2 to x, and return its height."""
    y, left, right, width = block.track(net, index)
    if x < left:
        top.box("met2", x - 0.2, y - width / 2, left, y + width / 2)
    elif x > right:
        top.box("met2", right, y - width / 2, x + 0.2, y + width / 2)
    return y


def riser(top, x, y1, y2, width=WIRE):
    """met3 from y1 to y2 at x, with a via2 at each end onto met2."""
    top.box("met3", x - width / 2, min(y1, y2) - 0.25, x + width / 2, max(y1, y2) + 0.25)
    top.via("via2", x, y1)
    top.via("via2", x, y2)


def drop(top, block, net, x, y_to, index=0):
    """A block's track stretched to x, then met3 to y_to."""
    y = reach(top, block, net, x, index)
    riser(top, x, y, y_to)
    return y


def hop(top, y, x1, x2, width=0.6):
    """met4 from x1 to x2 at y, with a via3 at each end onto met3."""
    top.box("met4", min(x1, x2) - 0.25, y - width / 2, max(x1, x2) + 0.25, y + width / 2)
    top.via("via3", x1, y)
    top.via("via3", x2, y)


def column(top, x, y1, y2, width=WIRE):
    top.box("met3", x - width / 2, min(y1, y2) - 0.25, x + width / 2, max(y1, y2) + 0.25)


def mod2(layout):
    top = Sheet(layout, "mod2")

    # leaf cells
    net1 = Block(top, rnet(layout, "rnet1", **RNET_SIZES["rnet1"]), *RNET1)
    net2 = Block(top, rnet(layout, "rnet2", **RNET_SIZES["rnet2"]), *RNET2, mirror=True)
    amp1 = Block(top, ota(layout, "ota1", OTA_SIZES["ota1"]), *OTA1)
    amp2 = Block(top, ota(layout, "ota2", OTA_SIZES["ota2"]), *OTA2)
    latch = Block(top, comp(layout), *COMP)
    current = Block(top, bias(layout), *BIAS)
    right_edge = 341.0

    # Switch-row lines, joined straight across the middle channel, with the references and
    # supplies doubled on met4 over their full width out to the left edge, where they are ports
    seen = {}
    lines = {}
    for net in BUS:
        index = seen.get(net, 0)
        if net in ("vss",):
            index = 0
        seen[net] = index + 1
        y, left, right, width = net1.track(net, index)
        y2, left2, right2, _ = net2.track(net, index)
        assert abs(y - y2) < 1e-6, net
        top.box("met2", right, y - width / 2, left2, y + width / 2)
        lines.setdefault(net, []).append(y)
        if net in REFERENCES:
            top.box("met4", 0.0, y - width / 2, right_edge, y + width / 2)
            for x in (100.0, 140.0, 200.0, 240.0):
                top.cuts("via2", x - 1.0, y - width / 2 + 0.1, x + 1.0, y + width / 2 - 0.1, 0.2, 0.4)
                top.cuts("via3", x - 1.0, y - width / 2 + 0.1, x + 1.0, y + width / 2 - 0.1, 0.2, 0.4)
                top.box("met3", x - 1.2, y - width / 2, x + 1.2, y + width / 2)
    for net in ("vcm", "vrefn", "vss", "vrefp", "vdd"):
        top.label("met4", 1.0, lines[net][0], net)
    vcm_low, vcm_high = lines["vcm"]
    vss_line, vdd_line = lines["vss"][0], lines["vdd"][0]

    # input pair of ports, on rnet1's input resistor tracks out to the left edge
    for net in ("vinp", "vinn"):
        y = reach(top, net1, net, 0.0)
        top.label("met2", 0.5, y, net)

    # Summing nodes: each OTA's inputs to its network's resistor heads, beside the OTA
    for network, amp, pins in ((net1, amp1, (("sp", "inp", 58.0), ("sn", "inn", 59.2))),
                               (net2, amp2, (("sp", "inp", 270.6), ("sn", "inn", 271.8)))):
        for net, pin, x in pins:
            y = reach(top, network, net, x, index=3)
            drop(top, amp, pin, x, y)

    # First integrator outputs: ota1 to rnet1's reset switches and on to rnet2's input resistors
    bridge = {"outp": 300.0, "outn": 301.2}
    for net, x, x_far, pin in (("outp", 67.0, 274.4, "vinp"), ("outn", 68.2, 275.6, "vinn")):
        y = reach(top, net1, net, x, index=2)
        riser(top, x, y, bridge[net])
        y_out = reach(top, amp1, net, x)
        top.via("via2", x, y_out)
        hop(top, bridge[net], x, x_far)
        y_in = reach(top, net2, pin, x_far)
        riser(top, x_far, y_in, bridge[net])

    # Second integrator outputs: ota2 to rnet2's reset switches and the comparator inputs
    for net, x, pin in (("outp", 264.0, "inp"), ("outn", 265.2, "inn")):
        y = reach(top, net2, net, x, index=2)
        riser(top, x, y, reach(top, amp2, net, x))
    y_in = reach(top, latch, "inp", 264.0)
    column(top, 264.0, reach(top, amp2, "outp", 264.0), y_in)
    top.via("via2", 264.0, y_in)
    y_in = reach(top, latch, "inn", 333.0)
    column(top, 265.2, reach(top, amp2, "outn", 265.2), 495.0)
    hop(top, 495.0, 265.2, 333.0)
    riser(top, 333.0, y_in, y_in)
    column(top, 333.0, y_in, 495.0)

    # Common-mode link of each OTA, cms down to cmi beside the cell
    for amp, x in ((amp1, 163.2), (amp2, 172.8)):
        y_cmi = amp.track("cmi")[0]
        reach(top, amp, "cmi", x)
        y_cms = reach(top, amp, "cms", x, index=1)
        riser(top, x, y_cmi, y_cms)

    # bias currents from the bias cell above ota2
    drop(top, current, "ibias_ota1", 164.4, reach(top, amp1, "ibias", 164.4))
    drop(top, current, "ibias_ota2", 171.6, reach(top, amp2, "ibias", 171.6))
    drop(top, current, "ibias_comp", 335.0, reach(top, latch, "ibias", 335.0, index=1))

    # OTA common-mode references down to the vcm line
    for amp, x in ((amp1, 159.0), (amp2, 177.2)):
        drop(top, amp, "vcm", x, vcm_high)

    # supplies: one vdd and one vss column in the middle channel, one of each beside the comparator
    vdd_x, vss_x = 160.2, 176.0
    for amp in (amp1, amp2):
        reach(top, amp, "vdd", vdd_x)
        reach(top, amp, "vss", vss_x)
    y_vdd = reach(top, current, "vdd", vdd_x)
    y_vss = reach(top, current, "vss", vss_x, index=2)
    for x, y_low, y_high, taps in ((vdd_x, vdd_line, y_vdd, [amp1.track("vdd")[0], amp2.track("vdd")[0]]),
                                   (vss_x, vss_line, y_vss, [amp1.track("vss")[0], amp2.track("vss")[0]])):
        column(top, x, y_low, y_high)
        for y in [y_low, y_high] + taps:
            top.via("via2", x, y)
    for net, x, y_line in (("vdd", 268.0, vdd_line), ("vss", 269.2, vss_line)):
        drop(top, latch, net, x, y_line)

    # enable: OTAs, bias and comparator from one column in the middle channel
    en_x = 162.0
    y_ota1 = reach(top, amp1, "en", en_x)
    y_ota2 = reach(top, amp2, "en", en_x)
    y_bias = reach(top, current, "en", en_x)
    column(top, en_x, min(y_ota1, y_ota2), y_bias)
    for y in (y_ota1, y_ota2, y_bias):
        top.via("via2", en_x, y)
    drop(top, latch, "en", 266.4, 400.0)
    hop(top, 400.0, en_x, 266.4)

    return top
