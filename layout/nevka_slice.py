"""Draws the four-comparator slice of the Nevka flash converter with klayout.db.

Devices are drawn in rows of diffusion strips. Source and drain contacts rise on metal 1 to the channel above their
row, gate contacts fall to the channel below, and every net in a channel has a metal 2 track of its own. Port and
rail tracks meet a metal 3 trunk at the right of the block, inner nets a trunk among their own stubs, and the
amplifier outputs a metal 1 strap at the left. The latch and the set-reset latch form one group in the lowest row,
wired inside on local interconnect and metal 1, so only their ports reach the channels. The two trim banks stand
beside the straps as one mirrored array of unit capacitors, with their inverters in small blocks below and above
it, and the outp bank's drive trunks run on across the array to the gates of the outn bank's inverters. The slice
joins the blocks with metal 4 lines across the trunks.
"""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13), "met3_label": (70, 5), "met4_label": (71, 5),
}

# strip geometry, nm
CONTACT = 170
GATE_GAP = 120
DIFF_END = 60
TRACK_PITCH = 600
TRACK_WIDTH = 300
SECTION_GAP = 700
TRUNK_PITCH = 800
TRUNK_WIDTH = 400
INNER_PITCH = 1600
TAP_EVERY = 12000
IMPLANT_GAP = 400
CAP_AREA = 11000


class Drawing:
    def __init__(self, layout, cell, placement=None):
        self.layout, self.cell = layout, cell
        self.placement = placement or db.Trans()

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(int(left), int(bottom), int(right), int(top)).transformed(self.placement))

    def moved(self, placement):
        return Drawing(self.layout, self.cell, placement)

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(int(x), int(y)))))

    def via1(self, x, y):
        self.square("via1", x, y, 150)

    def via2(self, x, y):
        self.square("via2", x, y, 200)

    def via3(self, x, y):
        self.square("via3", x, y, 200)


# row elements

class Strip:
    """One diffusion strip: contact columns and gates in turn, starting and ending on a column."""

    def __init__(self, kind, width, items, lvt=False):
        self.kind, self.width, self.items, self.lvt = kind, width, items, lvt

    @property
    def length(self):
        gates = self.items[1::2]
        return 2 * DIFF_END + CONTACT * (len(gates) + 1) + sum(2 * GATE_GAP + length for _, length in gates)

    def draw(self, drawing, x0, y0, stubs):
        width = self.width
        drawing.box("diff", x0, y0, x0 + self.length, y0 + width)
        x = x0 + DIFF_END
        for index, item in enumerate(self.items):
            if index % 2 == 0:
                centre = x + CONTACT // 2
                contact_column(drawing, centre, y0, width)
                stubs.append(("up", item, centre, y0 + 100))
                x += CONTACT + GATE_GAP
            else:
                net, length = item
                centre = x + length // 2
                drawing.box("poly", x, y0 - 210, x + length, y0 + width + 130)
                pad = max(length, 270)
                drawing.box("poly", centre - pad // 2, y0 - 540, centre + (pad - pad // 2), y0 - 210)
                drawing.box("licon", centre - 85, y0 - 460, centre + 85, y0 - 290)
                drawing.box("li", centre - 85, y0 - 540, centre + 85, y0 - 210)
                drawing.box("mcon", centre - 85, y0 - 460, centre + 85, y0 - 290)
                drawing.box("met1", centre - 130, y0 - 520, centre + 130, y0 - 230)
                stubs.append(("down", net, centre, y0 - 230))
                x += length + GATE_GAP


def contact_column(drawing, centre, y0, height, enclosure=60):
    count = max(1, (height - 2 * enclosure - CONTACT) // 340 + 1)
    first = y0 + (height - (count - 1) * 340 - CONTACT) // 2
    for k in range(count):
        drawing.box("licon", centre - 85, first + 340 * k, centre + 85, first + 340 * k + CONTACT)
    li_bottom, li_top = first - 80, first + 340 * (count - 1) + CONTACT + 80
    drawing.box("li", centre - 85, li_bottom, centre + 85, li_top)
    vias = max(1, (li_top - li_bottom - CONTACT) // 360 + 1)
    start = li_bottom + (li_top - li_bottom - (vias - 1) * 360 - CONTACT) // 2
    for k in range(vias):
        drawing.box("mcon", centre - 85, start + 360 * k, centre + 85, start + 360 * k + CONTACT)
    drawing.box("met1", centre - 130, start - 60, centre + 130, start + 360 * (vias - 1) + CONTACT + 60)


class Tap:
    length = 410

    def __init__(self, net, height):
        self.net, self.width = net, max(height, 410)

    def draw(self, drawing, x0, y0, stubs):
        drawing.box("tap", x0, y0, x0 + self.length, y0 + self.width)
        centre = x0 + self.length // 2
        contact_column(drawing, centre, y0, self.width, enclosure=120)
        stubs.append(("up", self.net, centre, y0 + 100))


class Gap:
    """Empty room in a row, where one implant run ends and the next begins."""

    width = 0

    def __init__(self, length):
        self.length = length

    def draw(self, drawing, x0, y0, stubs):
        pass


class Resistor:
    """res_high_po_5p73, body upright; the lower head joins the channel below, the upper head the one above."""

    width_x = 5730
    head = 2080

    def __init__(self, low_net, high_net, length):
        self.low_net, self.high_net, self.body = low_net, high_net, length

    @property
    def length(self):
        return self.width_x + 1230

    @property
    def width(self):
        return 2 * self.head + self.body

    def draw(self, drawing, x0, y0, stubs):
        top = y0 + self.width
        right = x0 + self.width_x
        drawing.box("poly", x0, y0, right, top)
        drawing.box("polyres", x0, y0 + self.head, right, y0 + self.head + self.body)
        drawing.box("rpm", x0 - 200, y0 - 200, right + 200, top + 200)
        drawing.box("psdm", x0 - 110, y0 - 110, right + 110, top + 110)
        drawing.box("npc", x0 - 95, y0 - 95, right + 95, top + 95)
        for bottom, net, direction in ((y0 + 80, self.low_net, "down"), (top - 2080, self.high_net, "up")):
            for k in range(8):
                drawing.box("licon", x0 + 285 + 710 * k, bottom, x0 + 475 + 710 * k, bottom + 2000)
            drawing.box("li", x0, bottom - 80, right, bottom + 2080)
            for row in range(6):
                for column in range(16):
                    left, low = x0 + 80 + 360 * column, bottom + 20 + 360 * row
                    drawing.box("mcon", left, low, left + 170, low + 170)
            drawing.box("met1", x0 + 20, bottom - 40, right - 20, bottom + 2040)
            if direction == "down":
                stubs.append(("down", net, x0 + self.width_x // 2, bottom - 40))
            else:
                stubs.append(("up", net, x0 + self.width_x // 2, bottom + 1900))


class DecisionGroup:
    """The latch, its output inverters and the set-reset latch of one comparator as one CMOS group, wired on local
    interconnect and metal 1 between an n band above a ground rail and a p band in one tapped well. From the left,
    the p band holds the latch's lvt input quad, its cross-coupled quad (ABBA) and the set-reset latch; the n band
    holds the reset devices with the cross-coupled n pair, then the set-reset latch. Only outp, outn, VSS, T and
    VDD leave the group."""

    offset = 8275
    length = 13860
    width = 5000
    lvt = False

    # set-reset latch columns, x from the setb contact
    SETB, SETN, LEFT_VSS, T_N, SB, T_P, TB_GATE, MIDDLE, T_GATE, TB_P, RB, TB_N = \
        0, 280, 560, 1120, 1400, 1680, 1960, 2240, 2520, 2800, 3080, 3360
    RIGHT_VSS, RESN, RESETB, LEFT_VDD, RIGHT_VDD, WELL_TAP = 3920, 4200, 4480, 840, 3640, 5100

    # latch columns: n band, cross-coupled quad, lvt input quad
    N_CONTACTS = {-3700: "VSS", -2690: "setn", -2130: "VSS", -1570: "resn", -560: "VSS"}
    N_GATES = {-3195: ("outp", 600), -2410: ("resn", 150), -1850: ("setn", 150), -1065: ("outn", 600)}
    QUAD_ISLANDS = [(-4065, -3215), (-2945, -1535), (-1265, -415)]
    QUAD_CONTACTS = {-3920: "supp", -3360: "setn", -2800: "supn", -2240: "resn", -1680: "supn", -1120: "setn",
                     -560: "supp"}
    QUAD_GATES = {-3640: "resn", -2520: "setn", -1960: "setn", -840: "resn"}
    INPUT_ISLAND = (-7995, -4665)
    INPUT_CONTACTS = {-7850: "supp", -7090: "VDD", -6330: "supn", -5570: "VDD", -4810: "supp"}
    INPUT_GATES = {-7470: "outp", -6710: "outn", -5950: "outn", -5190: "outp"}

    # heights from the row base
    RAIL = (0, 300)
    N_DIFF = 500
    LOW_PADS = 1900
    HIGH_PADS = 2500
    P_DIFF = 2950
    # the input devices' source lines at a 1.5 um pitch with a supply line midway: at a 0.45 um pitch their 0.78 fF of
    # coupling carried each decision into the next clock, since both lines float through reset
    SUPPLY_LINES = {"supp": 4300, "supn": 5800}
    SHIELD_LINE = (5050, -7400, -1380)

    def draw(self, drawing, x0, y0, stubs):
        dx = x0 + self.offset

        def box(layer, left, bottom, right, top):
            drawing.box(layer, dx + left, y0 + bottom, dx + right, y0 + top)

        def contacts(x, bottom, top, metal=True, enclosure=60):
            count = max(1, (top - bottom - 2 * enclosure - CONTACT) // 340 + 1)
            first = bottom + (top - bottom - (count - 1) * 340 - CONTACT) // 2
            for k in range(count):
                box("licon", x - 85, first + 340 * k, x + 85, first + 340 * k + CONTACT)
            low, high = first - 80, first + 340 * (count - 1) + CONTACT + 80
            box("li", x - 85, low, x + 85, high)
            if metal:
                vias = max(1, (high - low - CONTACT) // 360 + 1)
                start = low + (high - low - (vias - 1) * 360 - CONTACT) // 2
                for k in range(vias):
                    box("mcon", x - 85, start + 360 * k, x + 85, start + 360 * k + CONTACT)
                box("met1", x - 130, start - 60, x + 130, start + 360 * (vias - 1) + CONTACT + 60)
            return low, high

        def gate(x, bottom, top, length=150):
            box("poly", x - length // 2, bottom, x + length - length // 2, top)

        def pad(x, y, metal):
            box("poly", x - 135, y - 165, x + 135, y + 165)
            box("licon", x - 85, y - 85, x + 85, y + 85)
            box("li", x - 85, y - 175, x + 85, y + 175)
            if metal:
                box("mcon", x - 85, y - 85, x + 85, y + 85)
                box("met1", x - 130, y - 150, x + 130, y + 150)

        def low_pad(x, length, net):
            width = max(length, 270)
            box("poly", x - width // 2, -540, x + width - width // 2, -210)
            box("licon", x - 85, -460, x + 85, -290)
            box("li", x - 85, -540, x + 85, -210)
            box("mcon", x - 85, -460, x + 85, -290)
            box("met1", x - 130, -520, x + 130, -230)
            stubs.append(("down", net, dx + x, y0 - 230))

        def via1(x, y):
            box("via1", x - 75, y - 75, x + 75, y + 75)

        n_narrow, n_pair, n_wide = self.N_DIFF + 420, self.N_DIFF + 500, self.N_DIFF + 1000
        p_quad, p_narrow, p_wide = self.P_DIFF + 750, self.P_DIFF + 840, self.P_DIFF + 1000

        # diffusion: the latch's n band, the set-reset latch's three n islands, the quads, the p run, the well tap
        box("diff", -3845, self.N_DIFF, -415, n_narrow)
        box("diff", -2760, self.N_DIFF, -1500, n_pair)
        box("diff", -145, self.N_DIFF, 705, n_narrow)
        box("diff", 975, self.N_DIFF, 3505, n_wide)
        box("diff", 3775, self.N_DIFF, 4625, n_narrow)
        left, right = self.INPUT_ISLAND
        box("diff", left, self.P_DIFF, right, p_wide)
        for left, right in self.QUAD_ISLANDS:
            box("diff", left, self.P_DIFF, right, p_quad)
        box("diff", -145, self.P_DIFF, 985, p_narrow)
        box("diff", 695, self.P_DIFF, 3785, p_wide)
        box("diff", 3495, self.P_DIFF, 4625, p_narrow)
        box("tap", self.WELL_TAP - 205, self.P_DIFF, self.WELL_TAP + 205, p_narrow)

        # implants and well
        box("nsdm", -3970, self.N_DIFF - 125, 4750, n_wide + 125)
        box("psdm", -8120, self.P_DIFF - 125, 4750, p_wide + 125)
        box("nsdm", 4750, self.P_DIFF - 125, self.WELL_TAP + 330, p_narrow + 125)
        box("nwell", -8175, self.P_DIFF - 180, self.WELL_TAP + 385, p_wide + 180)
        box("lvtn", -8175, self.P_DIFF - 180, -4485, p_wide + 180)
        box("npc", -3875, self.LOW_PADS - 265, 4375, self.HIGH_PADS + 265)

        # gates of the latch: reset and input devices from pads below the row, the rest from pads between the bands
        for x, (net, length) in self.N_GATES.items():
            if length > 150:
                gate(x, -540, n_narrow + 130, length)
                low_pad(x, length, net)
        for x, net in self.INPUT_GATES.items():
            gate(x, -540, p_wide + 130, 350)
            low_pad(x, 350, net)
        # the n pair's gates share the pads of the nearest quad gates
        for x, net in self.QUAD_GATES.items():
            pad_y = self.LOW_PADS if net == "resn" else self.HIGH_PADS
            gate(x, pad_y, p_quad + 130)
        for x, (net, length) in self.N_GATES.items():
            if length == 150:
                pad_y = self.LOW_PADS if net == "resn" else self.HIGH_PADS
                gate(x, self.N_DIFF - 130, pad_y)
        for x in (-3640, -2350, -840):
            pad(x, self.LOW_PADS, True)
        for x in (-2580, -1900):
            pad(x, self.HIGH_PADS, True)

        # latch contacts
        for x, net in self.N_CONTACTS.items():
            top = n_pair if -2690 <= x <= -1570 else n_narrow
            low, high = contacts(x, self.N_DIFF, top, metal=net != "setn")
            if net == "VSS":
                box("met1", x - 130, self.RAIL[0], x + 130, low + 100)
            elif net == "setn":
                box("li", x - 85, low, x + 85, self.HIGH_PADS + 85)
            else:
                box("met1", x - 130, self.N_DIFF + 100, x + 130, self.LOW_PADS + 150)
        for x, net in list(self.QUAD_CONTACTS.items()) + list(self.INPUT_CONTACTS.items()):
            top = p_wide if x in self.INPUT_CONTACTS else p_quad
            low, high = contacts(x, self.P_DIFF, top, metal=net != "resn")
            if net == "setn":
                box("met1", x - 130, self.HIGH_PADS - 150, x + 130, low + 100)
            elif net == "resn":
                box("li", x - 85, self.LOW_PADS - 85, x + 85, high)
            elif net in self.SUPPLY_LINES:
                line = self.SUPPLY_LINES[net]
                box("met1", x - 130, high - 100, x + 130, line + 160)
                via1(x, line)
            else:
                stubs.append(("up", net, dx + x, y0 + self.P_DIFF + 100))

        # latch nets: setn on the upper line to the set inverter, resn on the lower one and across on metal 2
        gate(self.SETN, self.N_DIFF - 130, p_narrow + 130)
        gate(self.RESN, self.N_DIFF - 130, p_narrow + 130)
        set_pad, reset_pad = self.SETN + 60, self.RESN - 60
        pad(set_pad, self.HIGH_PADS, True)
        pad(reset_pad, self.HIGH_PADS, True)
        box("met1", -3490, self.HIGH_PADS - 150, set_pad + 130, self.HIGH_PADS + 150)
        box("met1", -3770, self.LOW_PADS - 150, -450, self.LOW_PADS + 150)
        via1(-700, self.LOW_PADS)
        box("met2", -880, self.LOW_PADS - 150, reset_pad + 150, self.LOW_PADS + 150)
        box("met2", reset_pad - 150, self.LOW_PADS - 150, reset_pad + 150, self.HIGH_PADS + 170)
        box("met1", reset_pad - 160, self.HIGH_PADS - 160, reset_pad + 160, self.HIGH_PADS + 160)
        via1(reset_pad, self.HIGH_PADS)
        for net, line in self.SUPPLY_LINES.items():
            xs = [x for x, name in list(self.QUAD_CONTACTS.items()) + list(self.INPUT_CONTACTS.items()) if name == net]
            box("met2", min(xs) - 170, line - 150, max(xs) + 170, line + 150)
        # the shield between them, on the input quad's supply risers
        line, left, right = self.SHIELD_LINE
        box("met2", left, line - 150, right, line + 150)
        for x, net in self.INPUT_CONTACTS.items():
            if net == "VDD":
                via1(x, line)

        # set-reset latch gates and pads
        for x in (self.SB, self.TB_GATE, self.T_GATE, self.RB):
            gate(x, self.N_DIFF - 130, p_wide + 130)
        pad(self.SB, self.LOW_PADS, False)
        pad(self.RB, self.LOW_PADS, False)
        tb_pad, t_pad = self.TB_GATE + 120, self.T_GATE - 130
        pad(tb_pad, self.LOW_PADS, True)
        pad(t_pad, self.HIGH_PADS, True)

        # ground: contacts down to the rail
        for x in (self.LEFT_VSS, self.MIDDLE, self.RIGHT_VSS):
            top = n_wide if x == self.MIDDLE else n_narrow
            low, _ = contacts(x, self.N_DIFF, top)
            box("met1", x - 130, self.RAIL[0], x + 130, low + 100)
        box("met1", -3830, self.RAIL[0], self.RIGHT_VSS + 130, self.RAIL[1])

        # supply: p contacts and the well tap rise to the channel
        for x in (self.LEFT_VDD, self.MIDDLE, self.RIGHT_VDD):
            top = p_wide if x == self.MIDDLE else p_narrow
            contacts(x, self.P_DIFF, top)
        contacts(self.WELL_TAP, self.P_DIFF, p_narrow, enclosure=120)

        # setb and resetb on local interconnect, from both drains to the gate pad
        for x, gate_x in ((self.SETB, self.SB), (self.RESETB, self.RB)):
            n_low, _ = contacts(x, self.N_DIFF, n_narrow, metal=False)
            _, p_high = contacts(x, self.P_DIFF, p_narrow, metal=False)
            box("li", x - 85, n_low, x + 85, p_high)
            box("li", min(x, gate_x) - 85, self.LOW_PADS - 85, max(x, gate_x) + 85, self.LOW_PADS + 85)

        # T on the upper metal 1 line, TB on the lower one
        contacts(self.T_N, self.N_DIFF, n_wide)
        contacts(self.T_P, self.P_DIFF, p_wide)
        box("met1", self.T_N - 130, self.N_DIFF + 200, self.T_N + 130, self.HIGH_PADS + 150)
        box("met1", self.T_N - 130, self.HIGH_PADS - 150, t_pad + 130, self.HIGH_PADS + 150)
        contacts(self.TB_N, self.N_DIFF, n_wide)
        _, tb_high = contacts(self.TB_P, self.P_DIFF, p_wide)
        box("met1", self.TB_N - 130, self.N_DIFF + 200, self.TB_N + 130, self.LOW_PADS + 150)
        box("met1", tb_pad - 130, self.LOW_PADS - 150, self.TB_N + 130, self.LOW_PADS + 150)
        box("met1", self.TB_P - 130, self.LOW_PADS - 150, self.TB_P + 130, tb_high)

        # leaving nets
        stubs += [("down", "VSS", dx + self.MIDDLE, y0 + 150), ("up", "T", dx + self.T_P, y0 + self.HIGH_PADS)]
        stubs += [("up", "VDD", dx + x, y0 + self.P_DIFF + 100)
                  for x in (self.LEFT_VDD, self.MIDDLE, self.RIGHT_VDD, self.WELL_TAP)]
        self.origin = (dx, y0)


class Row:
    def __init__(self, kind, elements, lvt=False, taps=True):
        self.kind, self.elements, self.lvt, self.taps = kind, elements, lvt, taps


def block(drawing, rows, exported, order=(), top_margin=0, straps=None, local=False):
    """Places the rows upward from y = 0 and wires them. Returns the trunk x of every trunk net, the top, the right
    edge, the row bases and the track heights of every net. Nets in straps get no trunk: their tracks run left to a
    metal 1 strap at the given x instead. With local set, an inner net's trunk stands among its own stubs rather
    than at the right."""
    straps = straps or {}
    placed = []
    for row in rows:
        height = max(element.width for element in row.elements)
        items, x, run = [], 0, 0
        tap_net = "VSS" if row.kind == "n" else "VDD"

        def add_tap():
            nonlocal x
            items.append((x, Tap(tap_net, height)))
            x += Tap.length + 2 * IMPLANT_GAP

        if row.taps:
            add_tap()
        for element in row.elements:
            if row.taps and run > TAP_EVERY:
                x += 2 * IMPLANT_GAP - 270
                add_tap()
                run = 0
            items.append((x, element))
            x += element.length + 270
            run += element.length + 270
        if row.taps:
            x += 2 * IMPLANT_GAP - 270
            add_tap()
        placed.append((row, height, items))

    # channel sections: tracks for the row below (up) and the row above (down)
    sections = []
    y = 0
    row_base = []
    stubs_by_row = []
    for index, (row, height, items) in enumerate(placed):
        stubs = []
        for x, element in items:
            element_stubs = []
            element.draw(Recorder(), x, 0, element_stubs)
            stubs.append(element_stubs)
        stubs_by_row.append([stub for group in stubs for stub in group])
    # lay out vertically
    below_nets = []
    bases = []
    channel_tracks = []  # list of (direction, row index, net -> y)
    y = 0
    for index, (row, height, items) in enumerate(placed):
        up_nets = ordered({net for direction, net, _, _ in stubs_by_row[index - 1] if direction == "up"},
                          "bottom") if index else []
        down_nets = ordered({net for direction, net, _, _ in stubs_by_row[index] if direction == "down"}, "top")
        lower = {}
        for net in up_nets:
            y += TRACK_PITCH
            if net:
                lower[net] = y
        if up_nets:
            y += SECTION_GAP - TRACK_PITCH
        upper = {}
        for net in down_nets:
            y += TRACK_PITCH
            if net:
                upper[net] = y
        y += 900
        channel_tracks.append((lower, upper))
        bases.append(y)
        y += height + 130 + 400
    last_up = ordered({net for direction, net, _, _ in stubs_by_row[-1] if direction == "up"}, "bottom")
    final = {}
    for net in last_up:
        y += TRACK_PITCH
        if net:
            final[net] = y
    top = y + 600 + top_margin

    # draw rows and stubs
    right_edge = 0
    tracks = {}  # (channel, net, y) -> [x...]
    for index, (row, height, items) in enumerate(placed):
        base = bases[index]
        stubs = []
        for x, element in items:
            element.draw(drawing, x, base, stubs)
            right_edge = max(right_edge, x + element.length)
        implants(drawing, row, height, items, base)
        if row.kind != "r":
            drawing.box("npc", items[0][0], base - 560, items[-1][0] + items[-1][1].length, base - 190)
        lower_here = channel_tracks[index][1]
        upper_here = channel_tracks[index + 1][0] if index + 1 < len(placed) else final
        for direction, net, sx, sy in stubs:
            if direction == "down":
                ty = lower_here[net]
                drawing.box("met1", sx - 130, ty - 160, sx + 130, sy)
            else:
                ty = upper_here[net]
                drawing.box("met1", sx - 130, sy, sx + 130, ty + 160)
            drawing.via1(sx, ty)
            tracks.setdefault((ty, net), []).append(sx)

    # one well for every run of p rows
    index = 0
    while index < len(placed):
        if placed[index][0].kind != "p":
            index += 1
            continue
        last = index
        while last + 1 < len(placed) and placed[last + 1][0].kind == "p":
            last += 1
        left = min(items[0][0] for _, _, items in placed[index:last + 1])
        right = max(items[-1][0] + items[-1][1].length for _, _, items in placed[index:last + 1])
        drawing.box("nwell", left - 400, bases[index] - 1300, right + 400, bases[last] + placed[last][1] + 1300)
        index = last + 1

    # trunks
    sections_of = {}
    for (ty, net), xs in tracks.items():
        sections_of.setdefault(net, []).append(ty)
    trunk_nets = [net for net in order if net in sections_of or net in exported]
    trunk_nets += [net for net in ordered({net for net in sections_of if (len(sections_of[net]) > 1 or net in exported)
                                           and net not in trunk_nets and net not in straps
                                           and not (local and net not in exported)}) if net]
    trunk_left = right_edge + 1500
    trunk_x = {net: trunk_left + TRUNK_PITCH * k for k, net in enumerate(trunk_nets)}

    # inner trunks at the middle of their stubs, a pitch apart
    inner = {}
    if local:
        stubs_of = {}
        for (ty, net), xs in tracks.items():
            stubs_of.setdefault(net, []).extend(xs)
        wanted = sorted((sorted(xs)[len(xs) // 2], net) for net, xs in stubs_of.items()
                        if net and net not in exported and net not in straps and len(sections_of[net]) > 1)
        last = -INNER_PITCH
        for x, net in wanted:
            last = max(x, last + INNER_PITCH)
            inner[net] = last
    for (ty, net), xs in tracks.items():
        left, right = min(xs) - 160, max(xs) + 160
        if net in trunk_x:
            right = trunk_x[net] + 185
            drawing.via2(trunk_x[net], ty)
        if net in straps:
            left = straps[net] - 160
            drawing.via1(straps[net], ty)
            drawing.square("met1", straps[net], ty, 320)
        if net in inner:
            left, right = min(left, inner[net] - 185), max(right, inner[net] + 185)
            drawing.via2(inner[net], ty)
        drawing.box("met2", left, ty - TRACK_WIDTH // 2, right, ty + TRACK_WIDTH // 2)
    for net, x in inner.items():
        ys = sections_of[net]
        drawing.box("met3", x - TRUNK_WIDTH // 2, min(ys) - 200, x + TRUNK_WIDTH // 2, max(ys) + 200)
    for net, x in trunk_x.items():
        ys = sections_of.get(net, [])
        low = 0 if net in exported else min(ys) - 200
        high = top if net in exported else max(ys) + 200
        drawing.box("met3", x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high)
    return {**trunk_x, **inner}, top, trunk_left + TRUNK_PITCH * len(trunk_nets), bases, sections_of


class Recorder:
    def box(self, *args):
        pass

    def square(self, *args):
        pass


# the two sides of every differential node, kept apart in channels and among trunks
FIRST_SIDE = {"outp", "inp", "T", "muxp"}
SECOND_SIDE = {"outn", "inn", "muxn"}


# nets whose load sets the decision time, given the tracks nearest their rows
FAST = {"outp", "outn", "T", "tail"}


def ordered(nets, near=None):
    """Tracks of a channel from the bottom: one side of each pair, the quiet nets, then the other side. With near
    set to the row's side (bottom or top), the fast nets come first on that side."""
    if near:
        fast = ordered({net for net in nets if net in FAST})
        slow = ordered({net for net in nets if net not in FAST})
        groups = [group for group in ((fast, slow) if near == "bottom" else (slow, fast)) if group]
        return groups[0] + [None] + groups[1] if len(groups) == 2 else (groups[0] if groups else [])
    firsts = sorted(net for net in nets if net in FIRST_SIDE)
    seconds = sorted(net for net in nets if net in SECOND_SIDE)
    middle = sorted(net for net in nets if net not in FIRST_SIDE and net not in SECOND_SIDE)
    groups = [group for group in (firsts, middle, seconds) if group]
    tracks = []
    for group in groups:
        if tracks:
            tracks.append(None)
        tracks += group
    return tracks


def implants(drawing, row, height, items, base):
    if row.kind == "r":
        return
    device_implant = "nsdm" if row.kind == "n" else "psdm"
    tap_implant = "psdm" if row.kind == "n" else "nsdm"
    runs, current = [], []
    for x, element in items:
        if isinstance(element, (Tap, Gap, DecisionGroup)):
            if isinstance(element, Tap):
                drawing.box(tap_implant, x - 125, base - 125, x + element.length + 125, base + element.width + 125)
            if current:
                runs.append(current)
                current = []
        else:
            current.append((x, element))
    if current:
        runs.append(current)
    for run in runs:
        left = run[0][0]
        right = run[-1][0] + run[-1][1].length
        drawing.box(device_implant, left - 125, base - 125, right + 125, base + height + 125)
        if row.lvt and all(element.lvt for _, element in run):
            drawing.box("lvtn", left - 180, base - 180, right + 180, base + height + 180)


# cells

# trim banks: both banks in one array of unit capacitors, the outp bank in bands 0 and 2 and the outn bank in
# bands 1 and 3, so the array is its own mirror image with outp and outn exchanged
UNIT_LENGTH = 200
UNIT_PITCH = CONTACT + 2 * GATE_GAP + UNIT_LENGTH
BAND_GATES = 8
BAND_LENGTH = 2 * DIFF_END + (BAND_GATES + 1) * CONTACT + BAND_GATES * (2 * GATE_GAP + UNIT_LENGTH)
BAND_GAP = 600
BANDS = 4
BANK_WIDTH = BANDS * BAND_LENGTH + (BANDS - 1) * BAND_GAP
BANK_ROW = 690
PAD_Y = -455
STRAP_Y = {"outn": -455, "outp": -1455}
BIT_LINE_PITCH = 600
DRIVE_FINGER = 3360

# drive line heights in a row's own frame: over the contacts, and the step in the gap above
INNER = (80, 340)
STEP = (480, 620)


def bank_rows():
    """Bit and gates of every row from the straps outward, as {band: first and last gate}."""
    full = {band: (0, BAND_GATES - 1) for band in range(BANDS)}
    rows = [(bit, full) for bit in (6, 6, 6, 6, 5, 5, 4)]
    for bit, count in ((3, 8), (2, 4), (1, 2), (0, 1)):
        rows.append((bit, {2: (0, count - 1), 1: (BAND_GATES - count, BAND_GATES - 1)}))
    return rows


def band_side(band):
    return "outp" if band % 2 == 0 else "outn"


def band_left(band):
    return band * (BAND_LENGTH + BAND_GAP)


def unit_contact(band, k):
    return band_left(band) + DIFF_END + CONTACT // 2 + k * UNIT_PITCH


def unit_gate(band, k):
    return band_left(band) + DIFF_END + CONTACT + GATE_GAP + k * UNIT_PITCH


def bit_line_x(side, bit):
    offset = 1600 + BIT_LINE_PITCH * (6 - bit)
    return -offset if side == "outp" else BANK_WIDTH + offset


TAP_LINE_X = {"outp": -795, "outn": BANK_WIDTH + 795}


def via_stack(drawing, x, y):
    drawing.via1(x, y)
    drawing.square("met2", x, y, 400)
    drawing.via2(x, y)


def row_frame(drawing, side, y0, flip=False):
    """Box drawing in a row's frame for the outp side; the outn side is its mirror image in x and, unless flip is
    set, within the row."""
    if side == "outp":
        def box(layer, left, bottom, right, top):
            drawing.box(layer, left, y0 + bottom, right, y0 + top)
    elif flip:
        def box(layer, left, bottom, right, top):
            drawing.box(layer, BANK_WIDTH - right, y0 + bottom, BANK_WIDTH - left, y0 + top)
    else:
        def box(layer, left, bottom, right, top):
            drawing.box(layer, BANK_WIDTH - right, y0 + 420 - top, BANK_WIDTH - left, y0 + 420 - bottom)
    return box


def drive_line(drawing, side, y0, bit, ends, layer, flip=False):
    """One row's drive line, drawn for the outp side and mirrored for the outn side. It runs on metal 2 over its own
    bands' contacts, steps across the other bank's band in the gap above the row on the given layer, and reaches
    its bit line on local interconnect under the tap and bit lines. With flip set, the outn line steps above its
    row into the next row's step, which carries the same bit and makes the connection."""
    box = row_frame(drawing, side, y0, flip)
    stop = ends[1] if side == "outp" else BANK_WIDTH - ends[0]
    first_end = band_left(0) + BAND_LENGTH
    first_riser = unit_contact(0, BAND_GATES)
    second_riser = unit_contact(2, 0)

    # over the contacts of the first band and out to the step
    box("met2", -450, INNER[0], first_end + 15, INNER[1])
    if layer == "met2":
        # the other side's mirrored line turns at the same distance left of the middle
        turn = BANK_WIDTH // 2 + 70
        box("met2", first_end - 125, INNER[0], first_end + 15, STEP[1])
        box("met2", first_end - 125, STEP[0], turn + 140, STEP[1])
        box("met2", turn, INNER[0], turn + 140, STEP[1])
        box("met2", turn, INNER[0], stop + 160, INNER[1])
    else:
        for x in (first_riser, second_riser):
            box("via1", x - 75, 135, x + 75, 285)
            box("met1", x - 160, INNER[0], x + 160, INNER[1])
            box("met1", x - 85, INNER[0], x + 85, STEP[1])
        box("met1", first_riser - 85, STEP[0], second_riser + 85, STEP[1])
        box("met2", second_riser - 160, INNER[0], stop + 160, INNER[1])
    if flip:
        return

    # down to local interconnect, which passes under the tap and bit lines
    box("via1", -365, 135, -215, 285)
    box("met1", -495, 50, -160, 600)
    box("mcon", -435, 400, -265, 570)
    x = bit_line_x("outp", bit)
    box("li", x - 85, 400, -265, 570)
    box("mcon", x - 85, 400, x + 85, 570)


def trim_array(drawing, strap_span, drive_reach, ground_reach):
    """Draws both banks in their own frame: straps below y = 0, rows upward, outp drives to the left, outn drives
    to the right. strap_span is the x range of the straps; drive_reach and ground_reach give the y at which each
    bit line and each tap line meets its trunk."""
    rows = bank_rows()
    column_top = {}
    for index, (bit, bands) in enumerate(rows):
        for band, (first, last) in bands.items():
            for k in range(first, last + 1):
                column_top[band, k] = index

    # unit strips and contact stacks
    line_ends = {}
    for index, (bit, bands) in enumerate(rows):
        y0 = index * BANK_ROW
        for band, (first, last) in bands.items():
            side = band_side(band)
            drawing.box("diff", unit_contact(band, first) - CONTACT // 2 - DIFF_END, y0,
                        unit_contact(band, last + 1) + CONTACT // 2 + DIFF_END, y0 + 420)
            for k in range(first, last + 2):
                x = unit_contact(band, k)
                drawing.box("licon", x - 85, y0 + 125, x + 85, y0 + 295)
                drawing.box("li", x - 85, y0 + 45, x + 85, y0 + 375)
                drawing.box("mcon", x - 85, y0 + 125, x + 85, y0 + 295)
                drawing.box("met1", x - 160, y0 + INNER[0], x + 160, y0 + INNER[1])
                drawing.via1(x, y0 + 210)
                ends = line_ends.setdefault((index, side), [x, x])
                ends[0], ends[1] = min(ends[0], x), max(ends[1], x)

    # drive lines. A gap holds the outp step of the row below and the outn step of the row above, and the two cross
    # between the middle bands, so they step on metal 1 from even rows and on metal 2 from odd rows. The first
    # row's outn line shares the second row's step, which keeps the gap below the array free for the gate pads.
    assert rows[0][0] == rows[1][0]
    for index, (bit, _) in enumerate(rows):
        layer = "met1" if index % 2 == 0 else "met2"
        drive_line(drawing, "outp", index * BANK_ROW, bit, line_ends[index, "outp"], layer)
        if index == 0:
            drive_line(drawing, "outn", 0, bit, line_ends[index, "outn"], "met2", flip=True)
        else:
            drive_line(drawing, "outn", index * BANK_ROW, bit, line_ends[index, "outn"], layer)

    # bit lines to the drive trunks
    for side in ("outp", "outn"):
        for bit in range(7):
            x = bit_line_x(side, bit)
            levels = [index * BANK_ROW + (485 if side == "outp" else -65) for index, (row_bit, _) in enumerate(rows)
                      if row_bit == bit and (index or side == "outp")]
            reach = drive_reach[side][bit]
            drawing.box("met1", x - 130, min(levels + [reach]) - 200, x + 130, max(levels + [reach]) + 200)
            via_stack(drawing, x, reach)

    # gate columns, their contacts and the two straps. The outn strap runs over the pads, and the outp strap 1 um
    # below it, which keeps the coupling of the two long straps down.
    for (band, k), top_index in column_top.items():
        left = unit_gate(band, k)
        centre = left + UNIT_LENGTH // 2
        drawing.box("poly", left, PAD_Y - 165, left + UNIT_LENGTH, top_index * BANK_ROW + 420 + 130)
        drawing.box("poly", centre - 135, PAD_Y - 165, centre + 135, PAD_Y + 165)
        drawing.box("licon", centre - 85, PAD_Y - 85, centre + 85, PAD_Y + 85)
        strap = STRAP_Y[band_side(band)]
        drawing.box("li", centre - 85, min(PAD_Y - 165, strap - 85), centre + 85, max(PAD_Y + 165, strap + 85))
        drawing.box("mcon", centre - 85, strap - 85, centre + 85, strap + 85)
    drawing.box("npc", 0, PAD_Y - 185, BANK_WIDTH, PAD_Y + 185)
    for side, y in STRAP_Y.items():
        drawing.box("met1", strap_span[0], y - 115, strap_span[1], y + 115)

    # substrate taps at both ends of every row, tied to the ground trunk, with their contacts at the far side from
    # the drive line's local interconnect
    top = (len(rows) - 1) * BANK_ROW
    for side, x in TAP_LINE_X.items():
        frame_x = x if side == "outp" else BANK_WIDTH - x
        for index in range(len(rows)):
            y0 = index * BANK_ROW
            drawing.box("tap", x - 205, y0, x + 205, y0 + 420)
            box = row_frame(drawing, side, y0)
            box("licon", frame_x - 85, 60, frame_x + 85, 230)
            box("li", frame_x - 170, 60, frame_x + 170, 230)
            box("mcon", frame_x - 85, 60, frame_x + 85, 230)
        drawing.box("psdm", x - 330, -125, x + 330, top + 545)
        reach = ground_reach
        drawing.box("met1", x - 130, min(0, reach - 200), x + 130, max(top + 420, reach + 200))
        via_stack(drawing, x, reach)
    drawing.box("nsdm", -125, -125, BANK_WIDTH + 125, top + 545)
    return len(rows) * BANK_ROW


def drive_strips(kind, drain, gate, source, total):
    """One bank inverter half: total width in nm as fingers of at most DRIVE_FINGER."""
    width = min(total, DRIVE_FINGER)
    return fingers(kind, width, drain, gate, source, 150, total // width)


def drive_block(drawing, side):
    """The inverters that drive one bank, as two rows with trunks. The outn bank's inverters are gated by the outp
    bank's drive nodes, which carry the complements of the trim bits."""
    rows = []
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        strips = []
        for bit in range(7):
            gate = f"TRIM{bit}" if side == "outp" else f"outp_drive{bit}"
            strips += drive_strips(kind, f"{side}_drive{bit}", gate, rail, 420 << bit)
        rows.append(Row(kind, strips))
    drives = [f"{side}_drive{bit}" for bit in range(7)]
    trims = [f"TRIM{bit}" for bit in range(7)]
    gates = [f"outp_drive{bit}" for bit in range(7)]
    # the outn block's gate trunks line up with the outp block's drive trunks, and each outp drive node crosses the
    # banks on one straight metal 3 line
    order = trims + drives if side == "outp" else drives + trims + gates
    order += ["VSS", "VDD"]
    exported = trims + ["VSS", "VDD"]
    trunk_x, top, right, _, tracks = block(drawing, rows, exported, order)
    return trunk_x, top, tracks


def comparator(layout):
    cell = layout.create_cell("nevka_comparator")
    drawing = Drawing(layout, cell)
    rows = []

    # latch, output inverters and set-reset latch
    decision = DecisionGroup()
    rows.append(Row("n", [decision]))

    # precharge, test-mode inverter and the sampler's lvt p gates
    rows.append(Row("p", [Strip("p", 1500, ["outp", ("PHE", 150), "VDD", ("PHE", 150), "outn"]),
                          Strip("p", 840, ["tmb", ("TM", 150), "VDD"]), Gap(800)]
                    + sampler_gates("p", 3000, 3000, 350, 6, 4), lvt=True))

    # lvt n: amplifier input pair (ABBA) and the sampler's n gates
    rows.append(Row("n", [Strip("n", 4000, ["outp", ("inp", 150), "tail", ("inn", 150), "outn", ("inn", 150), "tail",
                                            ("inp", 150), "outp"], lvt=True)]
                    + sampler_gates("n", 2500, 3000, 150, 4, 2), lvt=True))

    # tail right above the input pair, test-mode inverter
    rows.append(Row("n", [Strip("n", 2250, ["tail", ("PHE", 150), "VSS"]), Strip("n", 420, ["tmb", ("TM", 150), "VSS"])]))

    exported = ["VIN", "REF", "PHS", "PHSB", "PHE", "TM", "VDD", "VSS", "inp", "inn"]
    order = ["VSS", "inp", "VDD", "inn", "TM"]
    # the amplifier outputs leave every row on the left, where the banks' straps run upright
    straps = {"outp": -1000}
    straps["outn"] = straps["outp"] + STRAP_Y["outp"] - STRAP_Y["outn"]
    trunk_x, top, right, bases, tracks = block(drawing, rows, exported, order, top_margin=CAP_AREA, straps=straps,
                                               local=True)
    hold_capacitors(drawing, trunk_x, top - CAP_AREA + 2000)

    # banks, turned so that their straps run upright beside the rows
    levels = tracks["outp"] + tracks["outn"]
    bank_x = straps["outp"] + STRAP_Y["outp"]
    bank_y = ((min(levels) + max(levels)) // 2 - BANK_WIDTH // 2) // 10 * 10
    # trunks from 1.9 um into the array outward, the upper ones beyond its last row
    first_trunk = bank_x - 1900 - 15 * TRUNK_PITCH
    low = min(min(levels), bank_y + unit_gate(0, 0)) - 300
    high = max(max(levels), bank_y + unit_gate(BANDS - 1, BAND_GATES - 1) + UNIT_LENGTH) + 300

    # drive blocks below (outp bank) and above (outn bank); their trim, ground and supply trunks line up, and so do
    # the outp drive trunks
    drive_x = {}
    drive_top = {}
    placements = {}
    for side in ("outp", "outn"):
        scratch = db.Layout()
        x_probe, top_probe, tracks_probe = drive_block(Drawing(scratch, scratch.create_cell("probe")), side)
        dx = first_trunk - x_probe["TRIM0"]
        if side == "outp":
            dy = bank_y + bit_line_x("outp", 0) - 1200 - top_probe
        else:
            dy = bank_y + bit_line_x("outn", 0) + 1200
        placements[side] = (dx, dy, top_probe, tracks_probe)
        drive_x[side] = {net: dx + x for net, x in x_probe.items()}
        drive_top[side] = dy + top_probe
        drive_block(drawing.moved(db.Trans(dx, dy)), side)

    # bank trunk reach, in the bank's own frame (x along the straps, y away from them)
    def reach(x):
        return bank_x - x

    drive_reach = {side: {bit: reach(drive_x[side][f"{side}_drive{bit}"]) for bit in range(7)} for side in ("outp", "outn")}
    bank = drawing.moved(db.Trans(1, False, bank_x, bank_y))
    trim_array(bank, (low - bank_y, high - bank_y), drive_reach, reach(drive_x["outp"]["VSS"]))

    # drive trunks to the bit lines, the outp ones on to the outn block's gates, and trim and rail trunks joined
    # across the banks
    _, low_dy, _, low_tracks = placements["outp"]
    _, high_dy, _, high_tracks = placements["outn"]
    for bit in range(7):
        net = f"outp_drive{bit}"
        x = drive_x["outp"][net]
        assert x == drive_x["outn"][net]
        drawing.box("met3", x - TRUNK_WIDTH // 2, low_dy + max(low_tracks[net]), x + TRUNK_WIDTH // 2,
                    high_dy + min(high_tracks[net]))
        net = f"outn_drive{bit}"
        x = drive_x["outn"][net]
        y = bank_y + bit_line_x("outn", bit)
        drawing.box("met3", x - TRUNK_WIDTH // 2, y - 200, x + TRUNK_WIDTH // 2, high_dy + min(high_tracks[net]))
    joined = [f"TRIM{bit}" for bit in range(7)] + ["VSS", "VDD"]
    for net in joined:
        x = drive_x["outp"][net]
        assert x == drive_x["outn"][net]
        drawing.box("met3", x - TRUNK_WIDTH // 2, min(0, drive_top["outp"] - 1000), x + TRUNK_WIDTH // 2,
                    placements["outn"][1] + 1000)

    # T leaves the group on one track, which runs a little right to its port via
    ports = dict(trunk_x)
    port_y = {net: top - 500 for net in trunk_x}
    stub_x = decision.origin[0] + DecisionGroup.T_P
    ports["T"], port_y["T"] = stub_x + 500, tracks["T"][0]
    drawing.box("met2", stub_x - 160, port_y["T"] - TRACK_WIDTH // 2, ports["T"] + 200, port_y["T"] + TRACK_WIDTH // 2)
    drawing.via2(ports["T"], port_y["T"])
    for bit in range(7):
        ports[f"TRIM{bit}"] = drive_x["outn"][f"TRIM{bit}"]
        port_y[f"TRIM{bit}"] = drive_top["outn"] - 500
    rails = {"VSS": [trunk_x["VSS"], drive_x["outp"]["VSS"]], "VDD": [trunk_x["VDD"], drive_x["outp"]["VDD"]]}
    return cell, ports, port_y, rails


def hold_capacitors(drawing, trunk_x, bottom):
    """Both hold capacitors as two halves each, in the order inp inn inn inp, on one grounded metal 3 plate."""
    width, height, space = 2500, 5000, 1500
    left = 1000
    drawing.box("met3", left - 200, bottom - 200, trunk_x["VSS"] + TRUNK_WIDTH // 2, bottom + height + 200)
    line_y = {"inp": bottom + height + 1200, "inn": bottom - 1200}
    for k, net in enumerate(["inp", "inn", "inn", "inp"]):
        x = left + k * (width + space)
        drawing.box("capm", x, bottom, x + width, bottom + height)
        drawing.box("met4", x + 195, bottom + 195, x + width - 195, bottom + height - 195)
        vx = x + 300
        while vx + 200 <= x + width - 300:
            vy = bottom + 300
            while vy + 200 <= bottom + height - 300:
                drawing.box("via3", vx, vy, vx + 200, vy + 200)
                vy += 400
            vx += 400
        centre = x + width // 2
        if net == "inp":
            drawing.box("met4", centre - 500, bottom + height - 500, centre + 500, line_y[net] + 300)
        else:
            drawing.box("met4", centre - 500, line_y[net] - 300, centre + 500, bottom + 500)
    for net, y in line_y.items():
        drawing.box("met4", left + width // 2 - 500, y - 300, trunk_x[net] + 300, y + 300)
        drawing.via3(trunk_x[net], y)


def fingers(kind, width, drain, gate, source, length, count):
    """A device of count fingers, drains and sources alternating, as one strip."""
    items = [source]
    for k in range(count):
        items += [(gate, length), drain if k % 2 == 0 else source]
    return [Strip(kind, width, items, lvt=True)]


def sampler_gates(kind, mux_width, switch_width, length, mux_fingers, switch_fingers):
    """The sampler's mux and sampling gates of one polarity; each n gate takes the complement of its p twin's gate."""
    select, deselect = ("TM", "tmb") if kind == "p" else ("tmb", "TM")
    off, on = ("VDD", "VSS") if kind == "p" else ("VSS", "VDD")
    phase = "PHSB" if kind == "p" else "PHS"
    strips = []
    for drain, gate, source in (("muxp", select, "VIN"), ("muxp", deselect, "REF"), ("muxn", off, "VIN"), ("muxn", on, "REF")):
        strips += fingers(kind, mux_width, drain, gate, source, length, mux_fingers)
    for drain, source in (("inp", "muxp"), ("inn", "muxn")):
        strips += fingers(kind, switch_width, drain, phase, source, length, switch_fingers)
    return strips


COMPARATOR_PORTS = ["VIN", "REF", "PHS", "PHSB", "PHE", "TM", "T", "VDD", "VSS"] + [f"TRIM{bit}" for bit in range(7)]


def ladder(layout):
    cell = layout.create_cell("nevka_ladder4")
    drawing = Drawing(layout, cell)
    ends = ["VLO", "TAP1", "TAP2", "TAP3", "VHI"]
    rows = [Row("r", [Resistor(ends[k], ends[k + 1], 750) for k in range(4)], taps=False)]
    # each tap capacitor is 60 fingers of 5 um by 4 um, in three rows of four strips with taps between them
    for tap in ends[1:]:
        for _ in range(3):
            strips = []
            for _ in range(4):
                items = ["VSS"]
                for _ in range(5):
                    items += [(tap, 4000), "VSS"]
                strips.append(Strip("n", 5000, items))
            rows.append(Row("n", strips))
    trunk_x, top, right, _, _ = block(drawing, rows, ["VLO", "VHI", "TAP1", "TAP2", "TAP3", "VSS"], ["VSS"])
    return cell, trunk_x, top, right


SLICE_BUSES = ["VSS", "VDD", "VIN", "TM", "PHS", "PHSB", "PHE", "PHS4", "PHSB4", "PHE4", "TAP1", "TAP2", "TAP3", "VHI"]


def slice_cell(layout):
    ladder_cell, ladder_x, ladder_top, ladder_right = ladder(layout)
    comparator_cell, comparator_x, port_y, rails = comparator(layout)
    cell = layout.create_cell("nevka_slice")
    drawing = Drawing(layout, cell)
    cell.insert(db.CellInstArray(ladder_cell.cell_index(), db.Trans(0, 0)))
    outline = comparator_cell.bbox()
    pitch = outline.width() + 3000
    origins = [ladder_right + 3000 - outline.left + place * pitch for place in range(4)]
    # comparators stand as high as the ladder allows, so their banks and drive blocks add little height
    lift = ladder_top - outline.top
    for origin in origins:
        cell.insert(db.CellInstArray(comparator_cell.cell_index(), db.Trans(origin, lift)))

    # metal 4 lines across the trunks
    joins = {net: [] for net in SLICE_BUSES}
    for net in ("VSS", "TAP1", "TAP2", "TAP3", "VHI"):
        joins[net].append(ladder_x[net])
    references = ["TAP1", "TAP2", "TAP3", "VHI"]
    for place, origin in enumerate(origins):
        for net in ("VIN", "TM"):
            joins[net].append(origin + comparator_x[net])
        for net in ("VSS", "VDD"):
            joins[net] += [origin + x for x in rails[net]]
        for phase in ("PHS", "PHSB", "PHE"):
            joins[phase if place < 3 else phase + "4"].append(origin + comparator_x[phase])
        joins[references[place]].append(origin + comparator_x["REF"])
    for k, net in enumerate(SLICE_BUSES):
        y = lift + 3000 + 1500 * k
        xs = joins[net]
        left, right = min(xs) - 300, max(xs) + 300
        if net in ("VHI", "PHS4", "PHSB4", "PHE4"):
            right += 2000
        drawing.box("met4", left, y - 300, right, y + 300)
        for x in xs:
            drawing.via3(x, y)
        if net in PORTS:
            drawing.label("met4_label", net, right - 300, y)

    # ports on the trunks
    for place, origin in enumerate(origins):
        for bit in range(7):
            trunk_label(drawing, f"TRIM{7 * place + bit}", origin + comparator_x[f"TRIM{bit}"],
                        lift + port_y[f"TRIM{bit}"])
        trunk_label(drawing, f"T{place}", origin + comparator_x["T"], lift + port_y["T"])
    trunk_label(drawing, "VLO", ladder_x["VLO"], ladder_top - 500)
    return cell


def trunk_label(drawing, net, x, y):
    drawing.box("met3", x - 200, y - 500, x + 200, y + 500)
    drawing.label("met3_label", net, x, y)


PORTS = ["VIN", "VLO", "VHI", "PHS", "PHSB", "PHE", "PHS4", "PHSB4", "PHE4", "TM"] + [f"TRIM{i}" for i in range(28)] + \
    ["T0", "T1", "T2", "T3", "VDD", "VSS"]


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    if Path(path).stem == "nevka_comparator":
        cell, trunk_x, port_y, _ = comparator(layout)
        drawing = Drawing(layout, cell)
        for net in COMPARATOR_PORTS:
            trunk_label(drawing, net, trunk_x[net], port_y[net])
    else:
        slice_cell(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
