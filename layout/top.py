# Top level of the modulator: the leaf cells placed as instances in mod2 and wired by hand
import klayout.db as db

from core import OTA_SIZES, RNET_SIZES, Sheet, ota, rnet
from comp import comp
from bias import bias
from clkbuf import clkbuf
from dacdrv import dacdrv
from wake import wake

# Both networks keep their switch rows at one height, so their phase, reference and supply tracks
# join in straight lines across the middle channel. rnet2 is mirrored to face rnet1 there, and
# sits 10 um higher because its capacitor units are 5 um shorter.
RNET1 = (25.0, 90.0)
RNET2 = (311.0, 100.0)
OTA1 = (114.0, 230.0)
OTA2 = (219.0, 230.0)
COMP = (205.0, 49.1)
BIAS = (180.0, 563.0)

# Digital strip, dacdrv on the axis between the networks so that its phase outputs rise straight
# into the middle channel. The comparator lies on its side above wake, right of dacdrv, so that q and
# qb stay short, and its inputs face the right edge, where rnet2's output spines come down.
CLKBUF = (100.0, -37.0)
DACDRV = (168.0, -37.0)
WAKE = (216.0, -57.0)

# switch-row tracks that cross the middle channel, n row then p row, and those doubled on met4
BUS = ["vcm", "vrefn", "vss", "dp", "dn", "dz", "rst", "vcm", "vrefp", "vdd", "dnb", "dpb", "dzb", "rstb"]
REFERENCES = {"vcm", "vrefn", "vss", "vrefp", "vdd"}

WIRE = 0.5


class Block:
    """A leaf cell placed in the top cell, with its tracks in chip coordinates."""

    def __init__(self, top, sheet, x, y, mirror=False, turn=False):
        self.sheet = sheet
        if turn:
            # transposed, so the cell's tracks run up the chip and its x axis points up
            self.trans = db.DCplxTrans(1.0, 90.0, True, x, y)
        else:
            self.trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), self.trans))

    def track(self, net, index=0):
        """(y, left, right, width) of a net's track in chip coordinates."""
        y, x1, x2, width = self.sheet.tracks[net][index]
        box = self.trans * db.DBox(x1, y - width / 2, x2, y + width / 2)
        return box.center().y, box.left, box.right, width

    def upright(self, net, index=0):
        """(x, bottom, top, width) of a turned block's track in chip coordinates."""
        y, x1, x2, width = self.sheet.tracks[net][index]
        box = self.trans * db.DBox(x1, y - width / 2, x2, y + width / 2)
        return box.center().x, box.bottom, box.top, width

    def pin(self, net, layer=(70, 5)):
        """Chip position of a net's label on a layer of the cell."""
        index = self.sheet.layout.find_layer(*layer)
        for shape in self.sheet.cell.shapes(index).each():
            if shape.is_text() and shape.text_string == net:
                point = self.trans * shape.text_dtrans.disp.to_p()
                return point.x, point.y
        raise KeyError(net)


def reach(top, block, net, x, index=0):
    """Stretch a block's track on met2 to x, and return its height."""
    y, left, right, width = block.track(net, index)
    if x < left:
        top.box("met2", x - 0.2, y - width / 2, left, y + width / 2)
    elif x > right:
        top.box("met2", right, y - width / 2, x + 0.2, y + width / 2)
    return y


def stretch(top, block, net, y, index=0):
    """Stretch a turned block's track on met2 up or down to y, and return its x."""
    x, bottom, high, width = block.upright(net, index)
    if y < bottom:
        top.box("met2", x - width / 2, y - 0.2, x + width / 2, bottom)
    elif y > high:
        top.box("met2", x - width / 2, high, x + width / 2, y + 0.2)
    return x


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


def port(top, layer, x1, x2, y, width, net):
    """Label a port at the middle of a piece of its wire and keep the piece for the LEF abstract."""
    top.label(layer, (x1 + x2) / 2, y, net)
    top.pins.append((net, layer, db.DBox(x1, y - width / 2, x2, y + width / 2)))


def ring(top, x1, y1, x2, y2):
    """p-tap guard ring 0.5 um wide on tap, li and met1, inside the box given."""
    sides = ((x1, y1, x2, y1 + 0.5), (x1, y2 - 0.5, x2, y2), (x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2))
    for k, (a, b, c, d) in enumerate(sides):
        top.box("tap", a, b, c, d)
        top.box("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        top.box("li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        top.box("met1", a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        inset = 0.5 if k >= 2 else 0.0
        top.cuts("licon", a + 0.165, b + 0.165 + inset, c - 0.165, d - 0.165 - inset, 0.17, 0.5)
        top.cuts("mcon", a + 0.165, b + 0.165 + inset, c - 0.165, d - 0.165 - inset, 0.17, 0.5)


def decoupling(top, x1, y1, x2, y2):
    """One MIM, top plate (met4) on vdd, bottom plate (met3) on vss."""
    top.box("capm", x1, y1, x2, y2)
    top.box("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    top.cuts("via3", x1 + 0.4, y1 + 0.4, x2 - 0.4, y2 - 0.4, 0.2, 0.8)
    top.box("met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mod2(layout):
    top = Sheet(layout, "mod2")
    top.pins = []

    # leaf cells
    net1 = Block(top, rnet(layout, "rnet1", **RNET_SIZES["rnet1"]), *RNET1)
    net2 = Block(top, rnet(layout, "rnet2", **RNET_SIZES["rnet2"]), *RNET2, mirror=True)
    amp1 = Block(top, ota(layout, "ota1", OTA_SIZES["ota1"]), *OTA1)
    amp2 = Block(top, ota(layout, "ota2", OTA_SIZES["ota2"]), *OTA2)
    latch = Block(top, comp(layout), *COMP, turn=True)
    current = Block(top, bias(layout), *BIAS)
    buffer = Block(top, clkbuf(layout), *CLKBUF)
    driver = Block(top, dacdrv(layout), *DACDRV)
    release = Block(top, wake(layout), *WAKE)
    right_edge = 347.5

    # Switch-row lines, joined straight across the middle channel, with the references and
    # supplies doubled on met4 over their full width out to the left edge, where they are ports
    seen = {}
    lines = {}
    for net in BUS:
        index = seen.get(net, 0)
        seen[net] = index + 1
        y, left, right, width = net1.track(net, index)
        y2, left2, _, _ = net2.track(net, index)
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
        port(top, "met4", 0.0, 2.0, lines[net][0], net1.track(net)[3], net)
    vcm_high = lines["vcm"][1]
    vss_line, vdd_line = lines["vss"][0], lines["vdd"][0]

    # input pair of ports, on rnet1's input resistor tracks out to the left edge
    for net in ("vinp", "vinn"):
        port(top, "met2", 0.0, 2.0, reach(top, net1, net, 0.2), 0.4, net)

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

    # Second integrator outputs: ota2 to rnet2's reset switches, and on down rnet2's output spines
    # to the comparator in the strip
    for net, x in (("outp", 264.0), ("outn", 265.2)):
        y = reach(top, net2, net, x, index=2)
        riser(top, x, y, reach(top, amp2, net, x))
    # rows of the wires under and over the comparator, and the columns between it and dacdrv
    rows = {"vss": 15.9, "vdd": 17.0, "en": 18.0, "q": 79.7, "bias": 79.7, "qb": 81.2, "inn": 81.2, "clk": 82.7}
    lanes = {"rst": 193.7, "rstb": 194.7, "clk": 195.7, "en": 196.7, "vdd": 197.7, "q": 199.5, "qb": 202.5}

    # The outn spine runs down as far as the outp spine, although inn is taken off at the top of the
    # comparator, so that x2p and x2n carry the same length of wire.
    x_p, x_n = 326.8, 328.4
    top.box("met3", x_p - 0.4, rows["en"] - 0.25, x_p + 0.4, 133.0)
    top.box("met3", x_n - 0.4, rows["en"] - 0.25, x_n + 0.4, 134.2)
    x_in = stretch(top, latch, "inp", rows["en"])
    top.box("met2", x_in - 0.2, rows["en"] - 0.2, x_p, rows["en"] + 0.2)
    top.via("via2", x_p, rows["en"])
    x_in = stretch(top, latch, "inn", rows["inn"])
    top.box("met2", x_in - 0.2, rows["inn"] - 0.2, x_n, rows["inn"] + 0.2)
    top.via("via2", x_n, rows["inn"])

    # Common-mode link of each OTA, cms down to cmi beside the cell
    for amp, x in ((amp1, 163.2), (amp2, 172.8)):
        y_cmi = reach(top, amp, "cmi", x)
        y_cms = reach(top, amp, "cms", x, index=1)
        riser(top, x, y_cmi, y_cms)

    # bias currents from the bias cell above ota2
    drop(top, current, "ibias_ota1", 164.4, reach(top, amp1, "ibias", 164.4))
    drop(top, current, "ibias_ota2", 171.6, reach(top, amp2, "ibias", 171.6))
    drop(top, current, "ibias_comp", 335.0, rows["bias"])
    x_bias = stretch(top, latch, "ibias", rows["bias"], index=1)
    top.box("met2", x_bias - 0.2, rows["bias"] - 0.2, 335.2, rows["bias"] + 0.2)

    # OTA common-mode references down to the vcm line
    for amp, x in ((amp1, 159.0), (amp2, 177.2)):
        drop(top, amp, "vcm", x, vcm_high)

    # supplies: one vdd and one vss column in the middle channel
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

    # enable: OTAs and bias from one column in the middle channel
    en_x = 162.0
    y_ota1 = reach(top, amp1, "en", en_x)
    y_ota2 = reach(top, amp2, "en", en_x)
    y_bias = reach(top, current, "en", en_x)
    column(top, en_x, min(y_ota1, y_ota2), y_bias)
    for y in (y_ota1, y_ota2, y_bias):
        top.via("via2", en_x, y)

    # Phases: each dacdrv output rises on its own met3 column in the middle channel, hops on met4 to
    # its place in a column group 0.8 um apart under the lines, and rises on to its line. dp moves
    # right and dn left, so the hop adds to dp's way to rnet1 what its place saves, and to dn's way to
    # rnet2; dp and dn, and dpb and dnb, reach rnet1 and rnet2 through lengths within 1.6 um of each
    # other (10.8 um apart when each rose straight from its pin). dz and dzb hop first, out to either
    # side, since a column may rise past another's lower part only where that one has hopped away.
    for net, x_line, y_hop in (("dz", 160.9, 168.0), ("dzb", 175.0, 169.2), ("dp", 168.4, 170.4),
                               ("dn", 169.2, 171.6), ("dpb", 167.6, 172.8), ("dnb", 166.8, 174.0)):
        x, y = driver.pin(net)
        y_line = net1.track(net)[0]
        top.box("met3", x - 0.25, y - 0.5, x + 0.25, y_hop + 0.25)
        hop(top, y_hop, x, x_line)
        column(top, x_line, y_hop, y_line)
        top.via("via2", x_line, y_line)

    # Integrator resets: wake's outputs up beside dacdrv, over its top and up the middle channel
    for net, x_side, y_over, x_trunk in (("rst", lanes["rst"], 86.6, 174.0), ("rstb", lanes["rstb"], 87.4, 164.0)):
        drop(top, release, net, x_side, y_over)
        top.box("met2", x_trunk - 0.2, y_over - 0.2, x_side + 0.2, y_over + 0.2)
        riser(top, x_trunk, y_over, net1.track(net)[0])

    # Clock: clkbuf to dacdrv over the gap between them, then a column right of dacdrv to wake and
    # over the top of the comparator
    riser(top, 95.2, reach(top, buffer, "clk", 95.2), 40.0)
    hop(top, 40.0, 95.2, 125.0)
    riser(top, 125.0, reach(top, driver, "clk", 125.0), 40.0)
    x = lanes["clk"]
    y_driver = reach(top, driver, "clk", x)
    riser(top, x, reach(top, release, "clk", x), rows["clk"])
    top.via("via2", x, y_driver)
    x_clk = stretch(top, latch, "clk", rows["clk"])
    top.box("met2", x, rows["clk"] - 0.2, x_clk + 0.2, rows["clk"] + 0.2)

    # Decision: q and qb over the top of the comparator and down beside dacdrv into its data inputs.
    # q's column stands apart from the others, q enters dacdrv on its lower track and leaves the
    # comparator on a track away from qb's, because every fF on q adds to the decision time, and every
    # fF from q to qb counts twice. q's column runs on down to the bottom edge, where it is the port.
    taps = {}
    for net, index, pin in (("q", 0, 0), ("qb", 1, 1)):
        x = lanes[net]
        taps[net] = reach(top, driver, net, x, index=index)
        riser(top, x, taps[net], rows[net])
        x_pin = stretch(top, latch, net, rows[net], index=pin)
        top.box("met2", x, rows[net] - 0.2, x_pin + 0.2, rows[net] + 0.2)
    column(top, lanes["q"], -63.25, taps["q"])
    port(top, "met3", lanes["q"] - 0.25, lanes["q"] + 0.25, -62.5, 2.0, "q")

    # Comparator enable and supplies under it. vss is a met3 line that also screens the inp wire from
    # wake's clock phases below.
    x = lanes["en"]
    riser(top, x, reach(top, release, "en", x), rows["en"])
    top.via("via2", x, reach(top, driver, "en", x))
    x_en = stretch(top, latch, "en", rows["en"])
    top.box("met2", x, rows["en"] - 0.2, x_en + 0.2, rows["en"] + 0.2)
    x = lanes["vdd"]
    riser(top, x, reach(top, driver, "vdd", x), rows["vdd"])
    x_vdd = stretch(top, latch, "vdd", rows["vdd"])
    top.box("met2", x, rows["vdd"] - 0.2, x_vdd + 0.4, rows["vdd"] + 0.2)
    x_vss = stretch(top, latch, "vss", 19.0)
    top.via("via2", x_vss, 19.0)
    top.box("met3", x_vss - 0.25, rows["vss"], x_vss + 0.25, 19.0)
    top.box("met3", x_vss - 0.25, rows["vss"] - 0.25, 345.25, rows["vss"] + 0.25)

    # A vss column shields rnet2's output spines, which are x2p and x2n, from the bias line beside
    # them, and joins the comparator's vss line to the analog vss.
    column(top, 333.0, rows["vss"], 461.0)
    top.via("via3", 333.0, vss_line)

    # Enable: the port, clkbuf and dacdrv, then up the middle channel to the analog blocks. Wake and the
    # comparator take it from dacdrv's right side.
    y_en = 38.0
    top.box("met4", 0.0, y_en - 0.3, 140.25, y_en + 0.3)
    port(top, "met4", 0.0, 2.0, y_en, 0.6, "en")
    riser(top, 93.8, reach(top, buffer, "en", 93.8), y_en)
    top.via("via3", 93.8, y_en)
    riser(top, 140.0, reach(top, driver, "en", 140.0, index=1), 86.5)
    top.via("via3", 140.0, y_en)
    top.box("met2", 139.8, 86.3, 162.2, 86.7)
    column(top, en_x, 86.5, min(y_ota1, y_ota2))
    top.via("via2", en_x, 86.5)

    # clock and ready ports
    port(top, "met2", 0.0, 2.0, reach(top, buffer, "clkin", 0.2), 0.4, "clk")
    port(top, "met2", right_edge - 2.0, right_edge + 0.2, reach(top, release, "ready", right_edge), 0.4, "ready")

    # Strip supplies: two lines under the strip, tied to the vdd and vss lines at the left edge
    y_vss, y_vdd = -61.0, -63.0
    for net, y, x_edge, y_line in (("vss", y_vss, 3.2, vss_line), ("vdd", y_vdd, 2.0, vdd_line)):
        top.box("met4", 0.0, y - 0.5, right_edge, y + 0.5)
        column(top, x_edge, y, 601.0)
        top.via("via3", x_edge, y)
        top.via("via3", x_edge, y_line)
    for block, net, x, y_line in ((buffer, "vss", 91.0, y_vss), (buffer, "vdd", 92.4, y_vdd),
                                  (driver, "vss", 131.2, y_vss), (driver, "vdd", 130.0, y_vdd),
                                  (release, "vss", 345.0, y_vss), (release, "vdd", 346.2, y_vdd)):
        riser(top, x, reach(top, block, net, x), y_line)
        top.via("via3", x, y_line)
    column(top, 345.0, reach(top, release, "vss", 345.0), rows["vss"])

    # Guard rings: one around the analog blocks, one around the digital strip, both on vss
    ring(top, 5.0, 87.6, 332.0, 604.0)
    ring(top, 88.5, -61.25, right_edge - 0.4, 86.3)
    for x, y in ((5.25, vss_line), (160.0, y_vss)):
        for cut in ("via", "via2", "via3"):
            top.via(cut, x, y)
        top.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # Decoupling. In the tt mod run i(vdd) peaks at 5 mA for about 0.6 ns after each rising clock
    # edge, about 2 pC above the 0.29 mA average, and at ff it peaks at 7.5 mA. Two MIMs fill the free
    # corners left of ota1 and left of the strip, about 39 pF, and a third the free space right of
    # ota2 under the bias cell, about 29 pF more, so that the droop stays under 50 mV at ff even if
    # the supply pins give none of the edge charge.
    for x1, y1, x2, y2, y_tie in ((7.0, 369.0, 67.0, 599.0, 380.0), (7.0, -38.0, 86.0, 35.0, 0.0)):
        decoupling(top, x1, y1, x2, y2)
        top.box("met3", 3.2, y_tie - 0.5, x1, y_tie + 0.5)
        top.box("met4", 2.0 - 0.25, y_tie + 9.7, x1 + 2.0, y_tie + 10.3)
        top.via("via3", 2.0, y_tie + 10.0)
    # the third: top plate down a met4 strap to the vdd line of the switch rows, bottom plate across
    # to the vss column that shields rnet2's output spines
    decoupling(top, 238.5, 369.0, 329.5, 528.0)
    top.box("met4", 326.0, vdd_line - 0.5, 328.0, 370.0)
    top.box("met3", 329.5, 400.0, 333.25, 410.0)

    return top


LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
DIRECTIONS = {"q": "OUTPUT", "ready": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND"}


def abstract(top, path):
    """LEF abstract: the cell's box, each port on its labelled wire, obstructions over the rest."""
    box = top.cell.dbbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {top.cell.name}",
             "  CLASS BLOCK ;", f"  ORIGIN {0.0 - box.left:.3f} {0.0 - box.bottom:.3f} ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    for net, layer, piece in top.pins:
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS.get(net, 'INPUT')} ;", f"    USE {USES.get(net, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {LEF_LAYERS[layer]} ;",
                  f"        RECT {piece.left:.3f} {piece.bottom:.3f} {piece.right:.3f} {piece.top:.3f} ;",
                  "    END", f"  END {net}"]

    # Obstructions cover the whole cell on every metal, less a clearance around the pins on theirs.
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        free = db.Region(box.to_itype(top.layout.dbu))
        for _, pin_layer, piece in top.pins:
            if pin_layer == layer:
                free -= db.Region(piece.enlarged(0.3, 0.3).to_itype(top.layout.dbu))
        lines.append(f"    LAYER {name} ;")
        for part in free.decompose_convex():
            rect = part.bbox().to_dtype(top.layout.dbu)
            lines.append(f"      RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;")
    lines += ["  END", f"END {top.cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))
