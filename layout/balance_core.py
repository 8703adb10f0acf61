"""Balance core layout"""

import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Contact pitch and finger spacing
SD = 0.29
MCON_PITCH = 0.36
LICON_PITCH = 0.34


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Cuts and their least spacing. A cut that would crowd one already drawn is left
# out, since wherever two arrays cross the metal above is shared.
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2}
placed = {}


def crowded(cell, layer, box):
    space = CUT_SPACE[layer]
    key = (cell.name, layer)
    grid = placed.setdefault(key, {})
    col, row = int(box[0] // 1.0), int(box[1] // 1.0)
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            for other in grid.get((col + dx, row + dy), ()):
                gap_x = max(other[0] - box[2], box[0] - other[2])
                gap_y = max(other[1] - box[3], box[1] - other[3])
                if max(gap_x, gap_y) < space - 1e-6:
                    return True
    grid.setdefault((col, row), []).append(box)
    return False


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if layer in CUT_SPACE and crowded(cell, layer, (x0, y0, x1, y1)):
        return
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(cell, layer, text, x, y):
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def centres(low, high, size, pitch, margin):
    """Centres of as many cuts as fit between low and high, spread about the middle."""
    room = high - low - 2 * margin - size
    count = max(1, int(math.floor(room / pitch + 1e-6)) + 1)
    middle = (low + high) / 2
    return [snap(middle + (index - (count - 1) / 2) * pitch) for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    for x in centres(x0, x1, size, pitch, margin):
        for y in centres(y0, y1, size, pitch, margin):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Via stacks

def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "m3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, "m4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via1_array(cell, x0, y0, x1, y1):
    """Vias over a metal 1 region, each with its own enclosure, under metal 2."""
    xs = centres(x0, x1, 0.15, 0.34, 0.0)
    ys = centres(y0, y1, 0.15, 0.34, 0.0)
    for x in xs:
        for y in ys:
            rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", xs[0] - 0.16, ys[0] - 0.16, xs[-1] + 0.16, ys[-1] + 0.16)


def via2_array(cell, x0, y0, x1, y1):
    cuts(cell, "via2", x0, y0, x1, y1, 0.2, 0.4, 0.085)


def via3_array(cell, x0, y0, x1, y1):
    cuts(cell, "via3", x0, y0, x1, y1, 0.2, 0.4, 0.09)


# Devices

def poly_contact(cell, x, y, with_via=False):
    """Poly pad with its contact up to metal 1, centred at (x, y)."""
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    if with_via:
        via1(cell, x, y)


class Mos:
    """Transistor with vertical fingers on a horizontal diffusion strip.

    Columns alternate source and drain from the left, and each has its own contacts
    up to metal 1 over the diffusion, but for the bare ones, which stop on li.
    """

    def __init__(self, cell, x0, y0, width, length, fingers, kind, bare=(), split=0.0):
        self.x0, self.y0 = snap(x0), snap(y0)
        self.width, self.length, self.fingers = width, length, fingers
        self.pitch = length + SD
        self.x1 = snap(self.x0 + fingers * length + (fingers + 1) * SD)
        self.y1 = snap(self.y0 + width)
        rect(cell, "diff", self.x0, self.y0, self.x1, self.y1)
        rect(cell, "nsdm" if kind == "n" else "psdm",
             self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

        # Draw the fingers
        self.gates = []
        for index in range(fingers):
            left = self.x0 + SD + index * self.pitch
            rect(cell, "poly", left, self.y0 - 0.13, left + length, self.y1 + 0.13)
            self.gates.append(snap(left + length / 2))

        # Contact every column
        licon_y = centres(self.y0, self.y1, 0.17, LICON_PITCH, 0.06)
        self.li_low = snap(min(licon_y) - 0.085 - 0.08 if len(licon_y) > 1 else self.y0)
        self.li_high = snap(max(licon_y) + 0.085 + 0.08 if len(licon_y) > 1 else self.y1)
        self.li_low = max(self.li_low, snap(self.y0 - 0.02))
        self.li_high = min(self.li_high, snap(self.y1 + 0.02))
        mcon_y = centres(self.li_low, self.li_high, 0.17, MCON_PITCH, 0.0)
        self.m1_low = snap(min(mcon_y) - 0.145)
        self.m1_high = snap(max(mcon_y) + 0.145)

        # A split device keeps its drain metal in the upper part of each column and its
        # source metal in the lower part, so that the two overlap less
        upper = [y for y in mcon_y if y >= self.y0 + split * width - 1e-6] or mcon_y[-1:]
        lower = [y for y in mcon_y if y <= self.y1 - split * width + 1e-6] or mcon_y[:1]
        self.columns = []
        self.extent = {}
        for index in range(fingers + 1):
            x = snap(self.x0 + SD / 2 + index * self.pitch)
            for y in licon_y:
                rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, "li", x - 0.085, self.li_low, x + 0.085, self.li_high)
            self.columns.append(x)
            if index in bare:
                continue
            kept = (upper if index % 2 else lower) if split else mcon_y
            for y in kept:
                rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            self.extent[x] = (snap(min(kept) - 0.145), snap(max(kept) + 0.145))
            rect(cell, "m1", x - 0.115, self.extent[x][0], x + 0.115, self.extent[x][1])

    def sources(self):
        return self.columns[0::2]

    def drains(self):
        return self.columns[1::2]

    def strap(self, cell, x, y):
        """Metal 1 from column x to height y."""
        low, high = self.extent.get(x, (self.m1_low, self.m1_high))
        rect(cell, "m1", x - 0.115, min(y, low), x + 0.115, max(y, high))

    def bar_below(self, cell, x_from):
        """Poly bar under the diffusion from x_from across every finger."""
        rect(cell, "poly", min(x_from, self.gates[0]), self.y0 - 0.46, self.gates[-1] + self.length / 2, self.y0 - 0.13)


HEAD = 2.08
POLY_RESISTOR_SPACE = 0.48
LEAST_BODY = 0.51


def drawable(name, parameters):
    """Resistor parameters with the body no shorter than Magic can extract and check.

    Magic takes 0.08 um of the body into each head and wants 0.35 um left between them,
    so a shorter body fails DRC, and one under 0.16 um extracts as a short. A shorter
    length in spice is drawn at the least one with a warning, and LVS reports the
    difference.
    """
    if parameters["l"] >= LEAST_BODY:
        return parameters
    print(f"warning: {name} has l={parameters['l']:g} in spice, drawn at l={LEAST_BODY:g}, the least that DRC allows")
    return dict(parameters, l=LEAST_BODY)


def resistor(cell, x_centre, y0, width, length, foot="full"):
    """res_high_po standing on its lower head at y0; returns the two head metal boxes.

    A "short" foot keeps the lower head's metal 1 to one row of contacts at its end,
    and a "bare" one stops on li, which takes capacitance off a switch drain. A "stub"
    foot carries the li down past the poly to one contact on a drain bar at y0 - 0.3.
    """
    left, right = snap(x_centre - width / 2), snap(x_centre + width / 2)
    y0 = snap(y0)
    body_low = snap(y0 + HEAD)
    body_high = snap(body_low + length)
    top = snap(body_high + HEAD)
    rect(cell, "poly", left, y0, right, top)
    rect(cell, "polyres", left, body_low, right, body_high)
    rect(cell, "rpm", left - 0.46, y0 - 0.2, right + 0.46, top + 0.2)
    rect(cell, "psdm", left - 0.11, y0 - 0.11, right + 0.11, top + 0.11)
    rect(cell, "npc", left - 0.095, y0 - 0.095, right + 0.095, top + 0.095)
    count = max(1, int(math.floor((width - 0.33) / 0.71 + 0.5)))
    xs = [snap(x_centre + (index - (count - 1) / 2) * 0.71) for index in range(count)]
    inset = 0.05 if width < 1 else 0.02
    heads = []
    for low, high, inner in ((y0, body_low, body_low), (body_high, top, body_high)):
        licon_low, licon_high = (inner - 2.0, inner) if inner == body_low else (inner, inner + 2.0)
        for x in xs:
            rect(cell, "licon", x - 0.095, licon_low, x + 0.095, licon_high)
        if inner == body_low:
            li = (left, low, right, high + 0.08)
            m1 = (left + inset, low + 0.05, right - inset, low + 0.35 if foot == "short" else high + 0.05)
        else:
            li = (left, low - 0.08, right, high)
            m1 = (left + inset, low - 0.05, right - inset, high - 0.05)
        if inner == body_low and foot == "stub":
            li = (left, low - 0.45, right, high + 0.08)
            rect(cell, "mcon", x_centre - 0.085, low - 0.385, x_centre + 0.085, low - 0.215)
        rect(cell, "li", *li)
        heads.append(tuple(snap(value) for value in m1))
        if inner == body_low and foot in ("bare", "stub"):
            continue
        rect(cell, "m1", *m1)
        cuts(cell, "mcon", m1[0], m1[1], m1[2], m1[3], 0.17, MCON_PITCH, 0.06)
    return heads


def tap(cell, x0, y0, x1, y1, implant="psdm"):
    """Tap strip tied up to metal 1, substrate (psdm) or well (nsdm)."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0, y0, x1, y1, 0.17, LICON_PITCH, 0.12)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0, y0, x1, y1, 0.17, MCON_PITCH, 0.03)
    rect(cell, "m1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


# Driver rows, shared by every array
NTAP = (0.30, 0.64)
PMOS_LOW, PMOS_HIGH = 1.10, 3.10
NWELL_HIGH = 3.30
PAD_Y = 3.70
NMOS_LOW = 4.30


def spice_devices(path, name):
    """Instance lines of one subcircuit: {instance: (nodes, model, parameters)}."""
    devices, inside = {}, False
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for text in lines:
        words = text.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            parameters = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], {key: float(value) for key, value in parameters.items()})
    return devices


def finger_width(parameters):
    return snap(parameters["w"] / parameters.get("nf", 1))


class Driver:
    """Two inverters in series from a code pin to a switch gate.

    The first inverter's output (deselect) reaches the second one's gates through a
    poly pad between the rows, and the code pin leaves on metal 3 to the bottom edge.
    """

    def __init__(self, cell, x, strap_y, dn, dp, gn, gp, code):
        # Draw the first inverter
        pad_d = snap(x + 0.2)
        gate_d = snap(pad_d + 0.45)
        self.dn = Mos(cell, gate_d - dn["l"] / 2 - SD, NMOS_LOW, finger_width(dn), dn["l"], 1, "n")
        self.dp = Mos(cell, gate_d - dp["l"] / 2 - SD, PMOS_LOW, finger_width(dp), dp["l"], 1, "p")
        poly_contact(cell, pad_d, PAD_Y, with_via=True)
        rect(cell, "poly", pad_d, PAD_Y - 0.165, gate_d + dp["l"] / 2, PAD_Y + 0.165)
        rect(cell, "poly", gate_d - dp["l"] / 2, PMOS_HIGH, gate_d + dp["l"] / 2, PAD_Y + 0.165)
        rect(cell, "poly", gate_d - dn["l"] / 2, PAD_Y - 0.165, gate_d + dn["l"] / 2, NMOS_LOW)
        via2(cell, pad_d, PAD_Y)
        rect(cell, "m3", pad_d - 0.17, 0.0, pad_d + 0.17, PAD_Y + 0.185)
        label(cell, "m3", code, pad_d, 0.3)

        # Join the deselect drains across the gap
        deselect_x = self.dn.drains()[0]
        self.join(cell, self.dp, self.dn)

        # Draw the second inverter
        gate_g = snap(gate_d + 1.45)
        pad_g = snap(gate_g - 0.45)
        self.gn = Mos(cell, gate_g - gn["l"] / 2 - SD, NMOS_LOW, finger_width(gn), gn["l"], int(gn.get("nf", 1)), "n")
        self.gp = Mos(cell, gate_g - gp["l"] / 2 - SD, PMOS_LOW, finger_width(gp), gp["l"], 1, "p")
        poly_contact(cell, pad_g, PAD_Y)
        self.gn.bar_below(cell, pad_g)
        rect(cell, "poly", pad_g, PAD_Y - 0.165, gate_g + gp["l"] / 2, PAD_Y + 0.165)
        rect(cell, "poly", gate_g - gp["l"] / 2, PMOS_HIGH, gate_g + gp["l"] / 2, NMOS_LOW - 0.3)
        rect(cell, "m1", deselect_x - 0.115, PAD_Y - 0.16, pad_g, PAD_Y + 0.16)

        # Join the gate drains across the gap
        self.join(cell, self.gp, self.gn)

        # Tie the PMOS sources and strap the gate drains
        for mos in (self.dp, self.gp):
            for column in mos.sources():
                mos.strap(cell, column, NTAP[0])
        self.strap_y = strap_y
        for column in self.gn.drains():
            self.gn.strap(cell, column, strap_y + 0.16)
            via1(cell, column, strap_y)
        self.strap_x = (self.gn.drains()[0], self.gn.drains()[-1])
        self.right = max(self.gn.x1, self.gp.x1)

    @staticmethod
    def join(cell, pmos, nmos):
        """Metal 1 from the PMOS drain to the first NMOS drain, with its jog under the pads."""
        low, high = pmos.drains()[0], nmos.drains()[0]
        jog = PAD_Y - 0.5
        rect(cell, "m1", low - 0.115, pmos.m1_high - 0.2, low + 0.115, jog + 0.15)
        rect(cell, "m1", min(low, high) - 0.115, jog - 0.15, max(low, high) + 0.115, jog + 0.15)
        rect(cell, "m1", high - 0.115, jog - 0.15, high + 0.115, nmos.m1_low + 0.2)

    def tie_sources(self, cell, rail_y):
        for mos in (self.dn, self.gn):
            for column in mos.sources():
                mos.strap(cell, column, rail_y)

    def gate_to(self, cell, x, y):
        """Metal 2 from the second inverter's drains to a switch gate pad at (x, y)."""
        low, high = min(x, self.strap_x[0]), max(x, self.strap_x[1])
        rect(cell, "m2", low - 0.16, self.strap_y - 0.16, high + 0.16, self.strap_y + 0.16)
        rect(cell, "m2", x - 0.16, self.strap_y - 0.16, x + 0.16, y)


def biased_driver(cell, x, strap_y, rail_y, devices, bit, code):
    """A bit's two-inverter driver with the follower that biases its open drain, on the gate bar."""
    driver = Driver(cell, x, strap_y, devices[f"XDn{bit}"][2], devices[f"XDp{bit}"][2],
                    devices[f"XGn{bit}"][2], devices[f"XGp{bit}"][2], f"{code}{bit}")
    driver.tie_sources(cell, rail_y[0] + 0.1)
    follower = devices[f"XBf{bit}"][2]
    bf = Mos(cell, driver.gn.x1 + 0.6, NMOS_LOW, finger_width(follower), follower["l"], 1, "n")
    rect(cell, "poly", driver.gn.gates[-1], NMOS_LOW - 0.46, bf.gates[0] + follower["l"] / 2, NMOS_LOW - 0.13)
    bias_x, supply_x = bf.columns
    bf.strap(cell, supply_x, NTAP[0])
    bf.strap(cell, bias_x, strap_y + 0.16)
    via1(cell, bias_x, strap_y)
    return driver, bf, bias_x


def rows(cell, x0, x1, nmos_high, strap_y):
    """Supply rails, wells and implants that run under every driver; returns the substrate rail."""
    tap(cell, x0, NTAP[0], x1, NTAP[1], "nsdm")
    rect(cell, "nwell", x0 - 0.3, 0.0, x1 + 0.3, NWELL_HIGH)
    rect(cell, "psdm", x0, PMOS_LOW - 0.125, x1, PMOS_HIGH + 0.125)
    rect(cell, "nsdm", x0, NMOS_LOW - 0.125, x1, nmos_high + 0.125)
    rail = (snap(strap_y + 0.45), snap(strap_y + 0.79))
    tap(cell, x0, rail[0], x1, rail[1])
    return rail


class Switch:
    """Array switch with its gate pad on the left and its drains joined above.

    A bare switch has one drain column, which leaves on li alone.
    """

    def __init__(self, cell, x_centre, y0, parameters, bare=False):
        fingers = int(parameters.get("nf", 1))
        width = parameters["l"] * fingers + SD * (fingers + 1)
        self.mos = Mos(cell, x_centre - width / 2, y0, finger_width(parameters), parameters["l"], fingers, "n",
                       bare=(1,) if bare else (), split=SPLIT)
        self.pad = (snap(self.mos.x0 - 0.45), snap(self.mos.y0 - 0.295))
        self.mos.bar_below(cell, self.pad[0])
        poly_contact(cell, *self.pad, with_via=True)
        self.bar = (snap(self.mos.y1 + 0.25), snap(self.mos.y1 + 0.55))
        if not bare:
            for column in self.mos.drains():
                self.mos.strap(cell, column, self.bar[0] + 0.1)

    def drain_bar(self, cell, x0, x1):
        low = min(x0, self.mos.drains()[0] - 0.115)
        high = max(x1, self.mos.drains()[-1] + 0.115)
        rect(cell, "m1", low, self.bar[0], high, self.bar[1])

    def tie_sources(self, cell, y):
        for column in self.mos.sources():
            self.mos.strap(cell, column, y)


TAP_WIDTH = 0.34
CLEAR = 1.0

# Array switches keep their drain metal in the upper half of each column and their
# source metal in the lower half, which takes most of the finger-to-finger capacitance
# off the open drain. The li then carries each half's current alone, which raises the
# closed resistance by a few percent that an extraction of capacitance does not show.
SPLIT = 0.5

# Where each built cell's rails, outer tap columns and RF bus lie
EDGES = {}


def tap_column(cell, x, y0, y1):
    tap(cell, x, y0, x + TAP_WIDTH, y1)


def build_rbal(library, spice):
    devices = spice_devices(spice, "rbal")
    cell = library.new_cell("rbal")
    bits = range(sum(1 for key in devices if key.startswith("XS")))
    gn_widths = [finger_width(devices[f"XGn{bit}"][2]) for bit in bits]
    nmos_high = snap(NMOS_LOW + max(gn_widths + [0.42]))
    strap_y = snap(nmos_high + 0.35)
    rail_y = (snap(strap_y + 0.45), snap(strap_y + 0.79))
    switch_floor = snap(rail_y[1] + 0.8)

    # Gather each bit's resistor units
    units = {bit: [drawable(key, devices[key][2]) for key in sorted(devices) if key == f"XR{bit}" or key.startswith(f"XR{bit}_")]
             for bit in bits}

    # Line the resistor tops up under BAL
    def stack(bit):
        switch_width = finger_width(devices[f"XS{bit}"][2])
        return switch_width + 0.7 + 2 * HEAD + max(unit["l"] for unit in units[bit])
    top = snap(switch_floor + max(stack(bit) for bit in bits))

    x = 0.0
    columns = [x]
    x = snap(x + TAP_WIDTH + CLEAR)
    top_heads = []
    segments = []

    def narrow(bit):
        return len(units[bit]) > 1 and units[bit][0]["w"] < 0.5

    def light(bit):
        return int(devices[f"XS{bit}"][2].get("nf", 1)) <= 2

    def place_base(x):
        base = [devices["XRbase0"][2], devices["XRbase1"][2]]
        base_low = snap(top - 2 * HEAD - base[0]["l"])
        strip = (snap(base_low - 1.34), snap(base_low - 1.0))
        xr = snap(x + base[0]["w"] / 2)
        heads = []
        for parameters in base:
            heads.append(resistor(cell, xr, base_low, parameters["w"], parameters["l"]))
            xr = snap(xr + parameters["w"] + 0.8)
        x = snap(xr - base[-1]["w"] / 2 - 0.8 + CLEAR)
        columns.append(x)
        tap(cell, columns[-2], strip[0], columns[-1] + TAP_WIDTH, strip[1])
        for low_head, high_head in heads:
            rect(cell, "m1", low_head[0], strip[1], low_head[2], low_head[1] + 0.3)
            top_heads.append(high_head)
        return x

    # Place the light bits far from where BAL leaves the array at the right, then the
    # base, then the heavy bits, so that the bus carries little current where it is thin
    order = [bit for bit in bits if light(bit)] + ["base"] + [bit for bit in bits if not light(bit)]
    for bit in order:
        start = x
        if bit == "base":
            x = place_base(x)
            segments.append((start, x, True))
            x = snap(x + TAP_WIDTH + CLEAR)
            continue
        gap = POLY_RESISTOR_SPACE if narrow(bit) else 0.7
        span = sum(unit["w"] for unit in units[bit]) + gap * (len(units[bit]) - 1)
        switch_parameters = devices[f"XS{bit}"][2]
        fingers = int(switch_parameters.get("nf", 1))
        switch_span = switch_parameters["l"] * fingers + SD * (fingers + 1)
        driver = Driver(cell, x, strap_y, devices[f"XDn{bit}"][2], devices[f"XDp{bit}"][2],
                        devices[f"XGn{bit}"][2], devices[f"XGp{bit}"][2], f"rb{bit}")
        driver.tie_sources(cell, rail_y[0] + 0.1)
        xc = snap(x + max(span / 2, switch_span / 2 + 0.2))
        lows = [snap(top - 2 * HEAD - unit["l"]) for unit in units[bit]]
        low = min(lows)
        y0 = snap(low - 0.7 - finger_width(switch_parameters))

        # Put a switch with one drain column right under its resistor, to join them on li
        bare = fingers <= 2
        stub = narrow(bit)
        if bare:
            offset = SD / 2 + switch_parameters["l"] + SD - switch_span / 2
            switch = Switch(cell, xc - offset, y0, switch_parameters, bare=True)
        else:
            switch = Switch(cell, xc, y0, switch_parameters)

        # Stand the bit's units side by side over its switch
        low_heads = []
        unit_x = snap(xc - span / 2)
        for unit, unit_low in zip(units[bit], lows):
            foot = "bare" if bare else "stub" if stub else "short"
            low_head, high_head = resistor(cell, unit_x + unit["w"] / 2, unit_low, unit["w"], unit["l"], foot=foot)
            low_heads.append(low_head)
            top_heads.append(high_head)
            unit_x = snap(unit_x + unit["w"] + gap)
        if bare:
            rect(cell, "li", xc - 0.085, switch.mos.li_high - 0.1, xc + 0.085, low + 0.1)
        elif stub:
            switch.drain_bar(cell, xc - span / 2, xc + span / 2)

            # Fill the implant between the units, whose gaps would be under its spacing rule
            rect(cell, "psdm", xc - span / 2 - 0.11, low - 0.11, xc + span / 2 + 0.11, top + 0.11)
        else:
            switch.drain_bar(cell, low_heads[0][0], low_heads[-1][2])
            for head in low_heads:
                rect(cell, "m1", head[0], switch.bar[0], head[2], head[1] + 0.3)

        # Tap the substrate under the switch, or use the driver rail where they meet
        strip_high = snap(y0 - 1.0)
        if strip_high - 0.34 < rail_y[1] + 0.5:
            switch.tie_sources(cell, rail_y[0] + 0.1)
        else:
            switch.tie_sources(cell, strip_high - 0.1)
        driver.gate_to(cell, switch.pad[0], switch.pad[1])
        right = max(xc + span / 2, switch.mos.x1, driver.right)
        x = snap(right + CLEAR)
        columns.append(x)
        if strip_high - 0.34 >= rail_y[1] + 0.5:
            tap(cell, columns[-2], strip_high - 0.34, x + TAP_WIDTH, strip_high)
        segments.append((start, x, light(bit)))
        x = snap(x + TAP_WIDTH + CLEAR)

    width = snap(columns[-1] + TAP_WIDTH)
    rows(cell, 0.0, width, nmos_high, strap_y)
    for column in columns:
        tap_column(cell, column, rail_y[0], snap(top - HEAD - 1.2))

    # Run BAL over the upper heads, thin over the light bits and the base
    bus = (snap(top - 2.3), snap(top + 0.4))
    thin = snap(top - 0.8)
    for index, (left, right, thin_segment) in enumerate(segments):
        left = 0.0 if index == 0 else left
        right = width if index == len(segments) - 1 else right + TAP_WIDTH + CLEAR
        rect(cell, "m2", left, thin if thin_segment else bus[0], right, bus[1])
    for head in top_heads:
        middle = (head[0] + head[2]) / 2
        thin_head = any(left <= middle <= right and thin_segment for left, right, thin_segment in segments)
        rect(cell, "m1", head[0], head[1], head[2], head[3])
        via1_array(cell, head[0], max(head[1], thin + 0.1 if thin_head else bus[0]), head[2], head[3])
    label(cell, "m2", "bal", width - 1.0, (bus[0] + bus[1]) / 2)
    label(cell, "m1", "vss", 0.2, (rail_y[0] + rail_y[1]) / 2)
    label(cell, "m1", "vdd", 0.2, (NTAP[0] + NTAP[1]) / 2)
    EDGES[cell.name] = {"width": width, "rail": rail_y, "taps": (columns[0], columns[-1]),
                        "tap_top": top, "rf": (0.0, bus[0], width, bus[1])}
    return cell


# MIM arrays. Drain wires are narrow, short and far apart, since their capacitance adds
# to the open switch's and raises the array's code-0 value. For the same reason each
# bit's spine stands over its own switch and the array is centred over the switches.
TRACK_PITCH = 0.7
TRACK_HALF = 0.1
VSS_NET = 5


def centroid_order(rows, columns, counts):
    """Net of each inner position, with every net's units spread about the centre.

    counts maps a net to its number of units, and "dummy" fills what is left. Mirror
    pairs about the centre go to one net, the odd unit of an odd net and an inner
    dummy share the pair nearest the centre.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs, seen = [], set()
    for row in range(rows):
        for column in range(columns):
            if (row, column) in seen:
                continue
            mirror = (rows - 1 - row, columns - 1 - column)
            seen.update({(row, column), mirror})
            distance = math.hypot(row - centre[0], column - centre[1])
            pairs.append((round(distance, 6), row, column, mirror))
    pairs.sort()
    grid = {}
    need = dict(counts)
    odd = [net for net, count in need.items() if count % 2]
    first = pairs.pop(0)
    grid[(first[1], first[2])] = odd[0] if odd else "dummy"
    grid[first[3]] = odd[1] if len(odd) > 1 else "dummy"
    for net in odd[:2]:
        need[net] -= 1
    pair_need = {net: count // 2 for net, count in need.items() if count // 2}
    total = dict(pair_need)
    for _, row, column, mirror in pairs:
        if not pair_need:
            net = "dummy"
        else:
            net = max(pair_need, key=lambda key: (pair_need[key] / total[key], total[key]))
            pair_need[net] -= 1
            if not pair_need[net]:
                del pair_need[net]
        grid[(row, column)] = grid[mirror] = net
    return grid


def mim_unit(cell, x, y, size):
    """MIM unit with its top plate on metal 4 and a bottom plate contact below; returns the contact.

    The bottom plate reaches its contact on a tab rather than a full-width skirt, which
    would add to the capacitance of an open switch's drain.
    """
    rect(cell, "capm", x, y, x + size, y + size)
    rect(cell, "m3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    via3_array(cell, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    rect(cell, "m4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    contact = (snap(x + size / 2 - 0.3), snap(y - 0.49))
    rect(cell, "m3", contact[0] - 0.185, contact[1] - 0.185, contact[0] + 0.185, y)
    via2(cell, *contact)
    via1(cell, *contact)
    return contact


def tie_dummy(cell, x, y, size):
    """Join a dummy unit's top plate to its own bottom plate."""
    tie_x, tie_y = snap(x + size / 2 + 0.3), snap(y - 0.49)
    via3(cell, tie_x, tie_y)
    rect(cell, "m3", tie_x - 0.79, tie_y - 0.19, tie_x + 0.19, y)
    rect(cell, "m4", tie_x - 0.19, tie_y, tie_x + 0.19, y + 0.3)


class MimArray:
    """Unit MIM capacitors in rows and columns with a ring of dummies.

    The top plates (metal 4) of the working units join vertical stripes in every other
    gap between columns, each shared by the two columns beside it, which end on the RF
    bus above. Each bottom plate drops to a metal 2 track of its own net in the gap
    under its row, and each net's tracks end on one metal 1 spine, placed in the gap
    nearest its switch so that it drops straight onto it. The ring's bottom plates join
    on metal 1 down the outer columns and on their own tracks in the outer rows, and the
    inner dummy is tied to the RF node, so no grounded track runs beside a drain track.
    """

    def __init__(self, cell, x0, y0, size, inner_rows, inner_columns, counts, targets):
        self.size = size
        rows, columns = inner_rows + 2, inner_columns + 2
        self.rows, self.columns = rows, columns
        inner = centroid_order(inner_rows, inner_columns, counts)
        self.grid = {}
        for row in range(rows):
            for column in range(columns):
                ring = row in (0, rows - 1) or column in (0, columns - 1)
                self.grid[(row, column)] = "ring" if ring else inner[(row - 1, column - 1)]

        # Give each net of a row its own track slot
        self.slots = {}
        for row in range(rows):
            nets = sorted({self.key(self.grid[(row, column)]) for column in range(columns)
                           if self.tracked(row, column)})
            for index, net in enumerate(nets):
                self.slots[(row, net)] = index
        most = max(self.slots.values()) + 1
        self.gap = snap(max(1.32, 0.9 + (most - 1) * TRACK_PITCH))
        self.pitch_x = snap(size + 1.6)
        self.pitch_y = snap(size + 0.98 + self.gap)
        self.x0, self.y0 = snap(x0), snap(y0 + self.gap + 0.84)
        self.tracks = {}
        for (row, column), net in sorted(self.grid.items(), key=lambda item: (item[0], str(item[1]))):
            self.unit(cell, row, column, net)

        # Place each spine in the gap nearest its target, clear of the others
        drops = [self.drop_x(column) for column in range(columns)]
        gaps = [drops[0] - self.pitch_x / 2] + [(left + right) / 2 for left, right in zip(drops, drops[1:])] \
            + [drops[-1] + self.pitch_x / 2]
        taken = list(targets.values())
        self.spine_x = {}
        for net, target in sorted(targets.items(), key=lambda item: -counts.get(item[0], 0)):
            inside = drops[0] - self.pitch_x / 2 <= target <= drops[-1] + self.pitch_x / 2
            options = [snap(gap + offset) for gap in gaps for offset in (0.0, -0.4, 0.4, -0.8, 0.8)] \
                if inside else [snap(target)]
            options.sort(key=lambda x: abs(x - target))
            for x in options:
                if all(abs(x - other) >= 0.45 or other == target for other in taken):
                    break
            else:
                raise ValueError(f"no room for the spine of bit {net} near x={target}")
            self.spine_x[net] = x
            taken.append(x)

        # Run the tracks to the spines
        self.ring_x = (drops[0], drops[-1])
        for (row, net), (low, high) in sorted(self.tracks.items()):
            y = self.track_y(row, net)
            if net == VSS_NET:
                if row not in (0, rows - 1):
                    ring = min(self.ring_x, key=lambda x: min(abs(x - low), abs(x - high)))
                    low, high = min(low, ring), max(high, ring)
                    via1(cell, ring, y)
                rect(cell, "m2", low - 0.16, y - TRACK_HALF, high + 0.16, y + TRACK_HALF)
                continue
            spine = self.spine_x[net]
            rect(cell, "m2", min(low, spine) - 0.16, y - TRACK_HALF, max(high, spine) + 0.16, y + TRACK_HALF)
            via1(cell, spine, y)
        self.spine_top = {net: max(self.track_y(row, key) for row, key in self.tracks if key == net)
                          for net in self.spine_x}

        # Join the ring's bottom plates down the outer columns
        self.ring_low = self.track_y(0, VSS_NET)
        ring_high = snap(self.y0 + (rows - 1) * self.pitch_y - 0.49)
        for x in self.ring_x:
            rect(cell, "m1", x - TRACK_HALF, self.ring_low, x + TRACK_HALF, ring_high)

        # Join the top plates to the RF bus
        top_row = self.y0 + (rows - 1) * self.pitch_y
        self.bus = (snap(top_row + size + 0.8), snap(top_row + size + 2.8))
        for column in range(1, columns - 1, 2):
            left = self.x0 + column * self.pitch_x + size + 0.5
            rect(cell, "m4", left, self.y0 + self.pitch_y, left + 0.6, self.bus[0])
        self.x1 = snap(self.x0 + (columns - 1) * self.pitch_x + size + 0.14)
        self.y1 = self.bus[1]
        rect(cell, "m4", self.x0 - 0.14, self.bus[0], self.x1, self.bus[1])

    @staticmethod
    def key(net):
        return VSS_NET if net in ("ring", "fixed") else net

    def tracked(self, row, column):
        """Whether a unit's bottom plate drops to a track; the ring's outer columns and the inner dummy do not."""
        net = self.grid[(row, column)]
        if net == "dummy":
            return False
        return net != "ring" or row in (0, self.rows - 1)

    def drop_x(self, column):
        return snap(self.x0 + column * self.pitch_x + self.size / 2 - 0.3)

    def track_y(self, row, net):
        plate_bottom = self.y0 + row * self.pitch_y - 0.84
        return snap(plate_bottom - 0.45 - self.slots[(row, net)] * TRACK_PITCH)

    def unit(self, cell, row, column, net):
        size = self.size
        x = snap(self.x0 + column * self.pitch_x)
        y = snap(self.y0 + row * self.pitch_y)
        contact_x, contact_y = mim_unit(cell, x, y, size)

        # Drop the bottom plate to its track
        if self.tracked(row, column):
            key = self.key(net)
            track = self.track_y(row, key)
            rect(cell, "m1", contact_x - TRACK_HALF, track, contact_x + TRACK_HALF, contact_y)
            via1(cell, contact_x, track)
            low, high = self.tracks.get((row, key), (contact_x, contact_x))
            self.tracks[(row, key)] = (min(low, contact_x), max(high, contact_x))

        # Tie the top plate to its stripe, and a dummy's to its own bottom plate
        if net in ("ring", "dummy"):
            tie_dummy(cell, x, y, size)
        if net == "ring":
            return
        if column % 2:
            rect(cell, "m4", x + size - 0.3, y + size / 2 - 0.4, x + size + 1.1, y + size / 2 + 0.4)
        else:
            rect(cell, "m4", x - 1.1, y + size / 2 - 0.4, x + 0.3, y + size / 2 + 0.4)


class StackedSwitch:
    """Array switch split into rows of at most `most` fingers, stacked downward.

    Gate pads join on metal 2 at the left and drain bars on metal 2 at the right.
    """

    def __init__(self, cell, x0, bar_centre, parameters, most, strip_left):
        fingers = int(parameters.get("nf", 1))
        count = -(-fingers // most)
        per_row = [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]
        width = finger_width(parameters)
        self.rows = []
        bar_centre = snap(bar_centre)
        for row_fingers in per_row:
            y0 = snap(bar_centre - 0.4 - width)
            span = parameters["l"] * row_fingers + SD * (row_fingers + 1)
            switch = Switch(cell, x0 + span / 2, y0, dict(parameters, nf=row_fingers, w=width * row_fingers))
            switch.tie_sources(cell, y0 - 1.1)
            self.rows.append(switch)
            bar_centre = snap(y0 - 1.34 - 0.35 - 0.6)

        # Tap the substrate under every row and bring its drains out to the right
        self.x1 = max(switch.mos.x1 for switch in self.rows)
        self.drain_x = snap(self.x1 + 0.5)
        for switch in self.rows:
            switch.drain_bar(cell, switch.mos.x0, self.drain_x + 0.145)
            via1(cell, self.drain_x, (switch.bar[0] + switch.bar[1]) / 2)
            tap(cell, strip_left, switch.mos.y0 - 1.34, self.x1 + 0.3, switch.mos.y0 - 1.0)

        # Join the rows' gates and drains
        pads = [switch.pad for switch in self.rows]
        self.pad = pads[-1]
        rect(cell, "m2", self.pad[0] - 0.16, pads[-1][1], self.pad[0] + 0.16, pads[0][1])
        top, bottom = self.rows[0], self.rows[-1]
        rect(cell, "m2", self.drain_x - 0.16, (bottom.bar[0] + bottom.bar[1]) / 2,
             self.drain_x + 0.16, (top.bar[0] + top.bar[1]) / 2)
        self.top_bar = top.bar


def build_capacitor_array(library, spice, name, rf, code, size, inner, most, order):
    devices = spice_devices(spice, name)
    cell = library.new_cell(name)
    bits = range(5)
    counts = {bit: int(devices[f"XC{bit}"][2].get("m", 1)) for bit in bits}
    if "XCfix" in devices:
        counts["fixed"] = int(devices["XCfix"][2].get("m", 1))

    gn_widths = [finger_width(devices[f"XGn{bit}"][2]) for bit in bits]
    nmos_high = snap(NMOS_LOW + max(gn_widths + [0.42]))
    strap_y = snap(nmos_high + 0.35)
    rail_y = (snap(strap_y + 0.45), snap(strap_y + 0.79))
    rb_low = snap(rail_y[1] + 1.3)
    rb = devices["XRb0"][2]
    rb_top = snap(rb_low + 2 * HEAD + rb["l"])
    bar_centre = snap(rb_top - 1.0)

    # Place the bit columns in the order given, which sets where each spine falls
    x = 0.0
    columns = [x]
    x = snap(x + TAP_WIDTH + CLEAR)
    drops = {}
    for bit in order:
        switch_parameters = devices[f"XS{bit}"][2]
        driver, bf, bias_x = biased_driver(cell, x, strap_y, rail_y, devices, bit, code)

        # Stack the switch rows, with the bias resistor to their right
        switch = StackedSwitch(cell, x + 0.7, bar_centre, switch_parameters, most, columns[-1])
        driver.gate_to(cell, switch.pad[0], switch.pad[1])
        rb_x = snap(max(switch.drain_x + 0.9, bf.x1 + 1.0) + rb["w"] / 2)
        low_head, high_head = resistor(cell, rb_x, rb_low, rb["w"], rb["l"])
        rect(cell, "m1", switch.drain_x, switch.top_bar[0], rb_x + 0.1, switch.top_bar[1])
        head_y = snap((low_head[1] + low_head[3]) / 2)
        rect(cell, "m2", bias_x - 0.16, strap_y, bias_x + 0.16, head_y + 0.16)
        rect(cell, "m2", bias_x - 0.16, head_y - 0.16, rb_x + 0.16, head_y + 0.16)
        via1(cell, rb_x, head_y)
        drops[bit] = (switch.drain_x, (switch.top_bar[0] + switch.top_bar[1]) / 2)

        x = snap(rb_x + rb["w"] / 2 + CLEAR)
        columns.append(x)
        x = snap(x + TAP_WIDTH + CLEAR)

    width = snap(columns[-1] + TAP_WIDTH)
    rows(cell, columns[0], width, nmos_high, strap_y)
    column_top = snap(rb_top + 0.2)
    for column in columns:
        tap_column(cell, column, rail_y[0], column_top)

    # Centre the array over the switches, weighted by units
    jog = {net: snap(column_top + 0.8 + index * TRACK_PITCH) for index, net in enumerate([VSS_NET] + list(bits))}
    array_floor = snap(max(jog.values()) + 1.2)
    array_width = (inner[1] + 1) * snap(size + 1.6) + size
    centre = sum(drops[bit][0] * counts[bit] for bit in bits) / sum(counts[bit] for bit in bits)
    array_x = snap(min(max(centre - array_width / 2, columns[0] + 0.5), width - array_width - 0.5))
    array = MimArray(cell, array_x, array_floor, size, inner[0], inner[1], counts,
                     {bit: drops[bit][0] for bit in bits})

    # Drop each spine onto its switch, with a short jog where they miss
    for bit in bits:
        spine, y = array.spine_x[bit], jog[bit]
        target, bar_y = drops[bit]
        rect(cell, "m1", spine - TRACK_HALF, y, spine + TRACK_HALF, array.spine_top[bit])
        rect(cell, "m1", target - TRACK_HALF, bar_y, target + TRACK_HALF, y)
        if abs(spine - target) > 1e-6:
            via1(cell, spine, y)
            via1(cell, target, y)
            rect(cell, "m2", min(spine, target), y - TRACK_HALF, max(spine, target), y + TRACK_HALF)

    # Ground the ring at the nearest tap columns
    y = jog[VSS_NET]
    for ring in array.ring_x:
        column = min(columns, key=lambda column: abs(column + TAP_WIDTH / 2 - ring))
        target = snap(column + TAP_WIDTH / 2)
        rect(cell, "m1", ring - TRACK_HALF, y, ring + TRACK_HALF, array.ring_low)
        rect(cell, "m1", column, column_top, column + TAP_WIDTH, y + 0.16)
        via1(cell, ring, y)
        via1(cell, target, y)
        rect(cell, "m2", min(ring, target), y - TRACK_HALF, max(ring, target), y + TRACK_HALF)

    label(cell, "m4", rf, (array.x0 + array.x1) / 2, (array.bus[0] + array.bus[1]) / 2)
    label(cell, "m1", "vss", columns[0] + TAP_WIDTH / 2, (rail_y[0] + rail_y[1]) / 2)
    label(cell, "m1", "vdd", columns[0] + TAP_WIDTH / 2, (NTAP[0] + NTAP[1]) / 2)
    EDGES[cell.name] = {"width": width, "rail": rail_y, "taps": (columns[0], columns[-1]),
                        "tap_top": column_top, "rf": (array.x0 - 0.14, array.bus[0], array.x1, array.bus[1])}
    return cell


def build_cbal(library, spice):
    return build_capacitor_array(library, spice, "cbal", "bal", "cb", 1.85, (4, 8), 16, (4, 2, 1, 0, 3))


def build_cant(library, spice):
    return build_capacitor_array(library, spice, "cant", "ant", "ca", 3.01, (6, 6), 24, (0, 2, 4, 3, 1))


# Coarse banks. Each unit stands over its own slice of its bit's switch, so that the
# bottom plate drops straight onto the drain bar. A bit's units sit side by side rather
# than about a common centre, and the row has no dummies, because a drain wire run
# across the row or a grounded plate beside it would add to the open bank at every
# antenna, while a coarse step error is far inside the span of the fine array that
# fills it.
UNIT_GAP = 1.6
SLICE_CLEAR = 0.75


def bank_order(units):
    """Bit of each position in the row."""
    return [bit for bit in sorted(units) for _ in range(units[bit])]


def build_bank(library, spice, name, rf, code, rf_top):
    """Coarse bank with its top plates joined on metal 4, reaching up to rf_top."""
    devices = spice_devices(spice, name)
    cell = library.new_cell(name)
    bits = range(sum(1 for key in devices if key.startswith("XS")))
    units = {bit: int(devices[f"XC{bit}"][2].get("m", 1)) for bit in bits}
    size = devices["XC0"][2]["w"]
    if devices["XC0"][2]["l"] != size:
        raise ValueError(f"{name}: the unit is drawn square, but spice gives w={size} l={devices['XC0'][2]['l']}")
    pitch = snap(size + UNIT_GAP)

    # Split every switch into one equal slice a unit, so that the slice rows line up
    slice_shapes = set()
    for bit in bits:
        switch = devices[f"XS{bit}"][2]
        fingers = int(switch.get("nf", 1))
        if fingers % units[bit]:
            raise ValueError(f"{name}: switch {bit} has {fingers} fingers for {units[bit]} units")
        slice_shapes.add((fingers // units[bit], finger_width(switch), switch["l"]))
    if len(slice_shapes) != 1:
        raise ValueError(f"{name}: the switch slices differ between bits: {sorted(slice_shapes)}")
    fingers = slice_shapes.pop()[0]
    switch = devices["XS0"][2]
    most = int((pitch - 2 * SLICE_CLEAR - 1.3 - SD) // (switch["l"] + SD))
    rows_per_slice = -(-fingers // most)
    width = finger_width(switch)

    # Stack the driver rows, the bias resistors, the slices and the units upward
    gn_widths = [finger_width(devices[f"XGn{bit}"][2]) for bit in bits]
    nmos_high = snap(NMOS_LOW + max(gn_widths + [0.42]))
    strap_y = snap(nmos_high + 0.35)
    rail_y = (snap(strap_y + 0.45), snap(strap_y + 0.79))
    rb = devices["XRb0"][2]
    stack = rows_per_slice * (0.4 + width) + (rows_per_slice - 1) * 2.29 + 1.34
    lowest = snap(rail_y[1] + 1.3 + 2 * HEAD + rb["l"] + SLICE_CLEAR + stack + 0.49)
    unit_y = snap(max(lowest, rf_top - 2.3 - size))
    bar_centre = snap(unit_y - 0.49)
    rb_top = snap(bar_centre - stack - SLICE_CLEAR)
    rb_low = snap(rb_top - 2 * HEAD - rb["l"])

    # Place the row
    columns = [0.0]
    row_x = snap(TAP_WIDTH + CLEAR)
    order = bank_order(units)
    places = [snap(row_x + index * pitch) for index in range(len(order))]
    columns.append(snap(places[-1] + size + 0.14 + CLEAR))
    width_cell = snap(columns[-1] + TAP_WIDTH)

    slices = {bit: [] for bit in bits}
    plates = {bit: [] for bit in bits}
    for x, bit in zip(places, order):
        contact = mim_unit(cell, x, unit_y, size)
        plates[bit].append(x)
        parameters = dict(devices[f"XS{bit}"][2], nf=fingers, w=width * fingers)
        span = switch["l"] * min(fingers, most) + SD * (min(fingers, most) + 1)

        # Centre the slice, then slide it so that a drain column meets the plate contact
        slice_x = x + size / 2 - span / 2
        finger_pitch = switch["l"] + SD
        drain = round((contact[0] - slice_x - SD / 2 - finger_pitch) / (2 * finger_pitch))
        slice_x = snap(contact[0] - SD / 2 - finger_pitch - 2 * drain * finger_pitch)
        slices[bit].append(StackedSwitch(cell, slice_x, bar_centre, parameters, most, slice_x - 0.9))

    # Tap every slice row across the whole row
    strips = [(switch_row.mos.y0 - 1.34, switch_row.mos.y0 - 1.0) for switch_row in slices[0][0].rows]
    for low, high in strips:
        tap(cell, columns[0], low, columns[-1] + TAP_WIDTH, high)

    # Draw the drivers and bias resistors under their bits
    for bit in bits:
        first, last = slices[bit][0], slices[bit][-1]
        x = snap(first.rows[0].mos.x0 - 1.2)
        driver, _, bias_x = biased_driver(cell, x, strap_y, rail_y, devices, bit, code)
        if bias_x + 0.5 > last.drain_x:
            raise ValueError(f"{name}: the follower of bit {bit} lies right of its bias resistor")

        # Join the slices' gates and drains, then reach the driver
        for left, right in zip(slices[bit], slices[bit][1:]):
            rect(cell, "m2", left.pad[0] - 0.16, left.pad[1] - 0.16, right.pad[0] + 0.16, left.pad[1] + 0.16)
        for left, right in zip(plates[bit], plates[bit][1:]):
            rect(cell, "m3", left + size, unit_y + 0.6, right, unit_y + 1.4)
        driver.gate_to(cell, first.pad[0], first.pad[1])

        # Hang the bias resistor under the last slice
        low_head, high_head = resistor(cell, last.drain_x, rb_low, rb["w"], rb["l"])
        top_y = snap(high_head[3] - 0.2)
        bottom_bar = last.rows[-1].bar
        via1(cell, last.drain_x, top_y)
        rect(cell, "m2", last.drain_x - 0.16, top_y, last.drain_x + 0.16, (bottom_bar[0] + bottom_bar[1]) / 2)
        head_y = snap(low_head[1] + 0.2)
        via1(cell, last.drain_x, head_y)
        rect(cell, "m2", bias_x - 0.16, strap_y, bias_x + 0.16, head_y + 0.16)
        rect(cell, "m2", bias_x - 0.16, head_y - 0.16, last.drain_x + 0.16, head_y + 0.16)

    rows(cell, columns[0], width_cell, nmos_high, strap_y)
    column_top = strips[0][1]
    for column in columns:
        tap_column(cell, column, rail_y[0], column_top)

    # Bridge the top plates and raise a tab on the first
    middle = unit_y + size / 2
    for left, right in zip(places, places[1:]):
        rect(cell, "m4", left + size - 0.3, middle - 1.0, right + 0.3, middle + 1.0)
    tab = (snap(places[0] + 0.2), snap(rf_top - 2.0), snap(places[0] + 2.2), snap(rf_top))
    rect(cell, "m4", tab[0], unit_y + size - 0.3, tab[2], tab[3])

    label(cell, "m4", rf, places[0] + size / 2, middle)
    label(cell, "m1", "vss", columns[0] + TAP_WIDTH / 2, (rail_y[0] + rail_y[1]) / 2)
    label(cell, "m1", "vdd", columns[0] + TAP_WIDTH / 2, (NTAP[0] + NTAP[1]) / 2)
    EDGES[cell.name] = {"width": width_cell, "rail": rail_y, "taps": (columns[0], columns[-1]),
                        "tap_top": column_top, "rf": tab}
    return cell


def build_cbal_range(library, spice):
    return build_bank(library, spice, "cbal_range", "bal", "cbr", EDGES["cbal"]["rf"][3])


def build_cant_range(library, spice):
    return build_bank(library, spice, "cant_range", "ant", "car", EDGES["cant"]["rf"][3])


# Core
GAP = 3.0
CORE_ORDER = ("rbal", "cbal", "cbal_range", "cant", "cant_range")


def build_core(library, blocks):
    """The five arrays side by side, with their supplies, BAL and ANT joined."""
    cell = library.new_cell("balance_core")

    # Raise R_BAL so that its bus meets the capacitor bus at the same height
    lift = {name: 0.0 for name in CORE_ORDER}
    lift["rbal"] = snap(EDGES["cbal"]["rf"][3] - EDGES["rbal"]["rf"][3])
    offsets, x = {}, 0.0
    for name in CORE_ORDER:
        offsets[name] = x
        cell.add(gdstk.Reference(blocks[name], (x, lift[name])))
        for text in blocks[name].labels:
            cell.add(gdstk.Label(text.text, (text.origin[0] + x, text.origin[1] + lift[name]), layer=text.layer,
                                 texttype=text.texttype))
        x = snap(x + EDGES[name]["width"] + GAP)
    width = snap(x - GAP)

    # Join the supply rails, with R_BAL's brought down at its left
    supply_x = -1.2
    rect(cell, "m1", supply_x, NTAP[0] - 0.03, width, NTAP[1] + 0.03)
    rect(cell, "m1", supply_x, NTAP[0] - 0.03, supply_x + 0.4, lift["rbal"] + NTAP[1] + 0.03)
    rect(cell, "m1", supply_x, lift["rbal"] + NTAP[0] - 0.03, 0.1, lift["rbal"] + NTAP[1] + 0.03)

    # Join each block's last tap column to the next block's first, R_BAL's through a strap in the gap
    for left, right in zip(CORE_ORDER, CORE_ORDER[1:]):
        low = max(EDGES[left]["rail"][0], EDGES[right]["rail"][0])
        start = offsets[left] + EDGES[left]["taps"][1]
        end = offsets[right] + EDGES[right]["taps"][0] + TAP_WIDTH
        if lift[left]:
            strap = snap(offsets[left] + EDGES[left]["width"] + GAP / 2 - 0.2)
            raised = lift[left] + EDGES[left]["rail"][0]
            rect(cell, "m1", start, raised, strap + 0.4, raised + 0.28)
            rect(cell, "m1", strap, low, strap + 0.4, raised + 0.28)
            start = strap
        rect(cell, "m1", start, low, end, low + 0.28)

    # Join R_BAL's bus to the capacitor bus on metal 4 at its right end
    r_bus, c_bus = EDGES["rbal"]["rf"], EDGES["cbal"]["rf"]
    left = snap(offsets["rbal"] + r_bus[2] - 3.0)
    right = offsets["rbal"] + r_bus[2]
    low, high = c_bus[1], c_bus[3]
    rect(cell, "m3", left, low, right, high)
    via2_array(cell, left, low, right, high)
    via3_array(cell, left, low, right, high)
    rect(cell, "m4", left, low, offsets["cbal"] + c_bus[0] + 0.5, high)

    # Run each capacitor bus on to its coarse bank's tab
    for fine, coarse in (("cbal", "cbal_range"), ("cant", "cant_range")):
        bus, tab = EDGES[fine]["rf"], EDGES[coarse]["rf"]
        rect(cell, "m4", offsets[fine] + bus[2] - 0.5, bus[1], offsets[coarse] + tab[2], bus[3])
    return cell


def main(argv):
    root = Path(__file__).resolve().parent.parent
    out = Path(argv[1]) if len(argv) > 1 else root / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    builders = {"rbal": build_rbal, "cbal": build_cbal, "cbal_range": build_cbal_range, "cant": build_cant,
                "cant_range": build_cant_range}
    core = gdstk.Library(unit=1e-6, precision=1e-9)
    blocks = {}
    for name, builder in builders.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        blocks[name] = builder(library, root / "spice" / f"{name}.spice")
        library.write_gds(out / f"{name}.gds")
        core.add(blocks[name])
        print(f"wrote {out / (name + '.gds')}")
    build_core(core, blocks)
    core.write_gds(out / "balance_core.gds")
    print(f"wrote {out / 'balance_core.gds'}")


if __name__ == "__main__":
    main(sys.argv)
