# Draws the vouchop core cells from the IHP PCells into build/gds
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUT_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0)
METAL3, VIA2 = (30, 0), (29, 0)
PSD, NWELL = (14, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# PCell geometry in um: contact strips 0.16 wide, the first 0.15 from the Activ edge, one gate apart
STRIP_GAP = 0.38
TRACK = 0.3
PAD = 0.29
PITCH = 0.6


class Sheet:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def drop(self, pin, y, width=0.16, via=True):
        x, start = pin
        self.box(METAL1, x - width / 2, start, x + width / 2, y)
        if via:
            self.via(x, y)

    def track(self, net, y, pins, reach=(), text=True):
        """M2 strap at y joining pins (x, y_end) dropped on M1, out to the x values in reach"""
        xs = [pin[0] for pin in pins] + list(reach)
        for pin in pins:
            self.drop(pin, y)
        self.box(METAL2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        if text:
            self.label(METAL2, net, (min(xs) + max(xs)) / 2, y)

    def spine(self, x, ys, y_from=None, y_to=None):
        """vertical M1 at x joining the M2 straps at ys"""
        low = min(ys) if y_from is None else y_from
        high = max(ys) if y_to is None else y_to
        self.box(METAL1, x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
        for y in ys:
            self.via(x, y)

    def riser(self, x, ys):
        """vertical Metal3 at x joining the M2 straps at ys"""
        self.box(METAL3, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for y in ys:
            self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def strap(self, y, xs, reach):
        """M2 over a tie row at y, with vias down to its Metal1 at xs"""
        for x in xs:
            self.via(x, y)
        ends = list(xs) + list(reach)
        self.box(METAL2, min(ends) - 0.2, y - TRACK / 2, max(ends) + 0.2, y + TRACK / 2)

    def ptap(self, x1, x2, y, net="vss", text=True):
        """substrate tie row 0.8 um high centred at y, Metal1 over it"""
        self.pcell("ptap1", {"w": (x2 - x1) * 1e-6, "l": 0.8e-6}, db.DTrans(x1, y - 0.4))
        if text:
            self.label(METAL1, net, (x1 + x2) / 2, y)

    def ntap(self, x1, x2, y, net="vdd", text=True):
        """n-well tie row 1 um high centred at y"""
        self.pcell("ntap1", {"w": (x2 - x1) * 1e-6, "l": 1e-6}, db.DTrans(x1, y - 0.5))
        if text:
            self.label(METAL1, net, (x1 + x2) / 2, y)

    def write(self):
        os.makedirs(OUT_DIR, exist_ok=True)
        self.layout.write(os.path.join(OUT_DIR, self.name + ".gds"))


class Mos:
    """One PCell with its gates strapped by a poly bar above the fingers and contacted over strip 0,
    or at x = contact along the bar.

    Even strips are sources and leave downwards, odd strips are drains and leave upwards through
    the bar, all in the device's own frame, which flip_x and flip_y mirror.
    """

    def __init__(self, sheet, kind, w, l, ng, x, y, flip_x=False, flip_y=False, contact=0.15):
        self.finger = w / ng
        self.pitch = l + STRIP_GAP
        self.ng = ng
        self.width = ng * self.pitch + 0.3
        self.contact = contact
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
        self.trans = db.DTrans(code, db.DVector(x + (self.width if flip_x else 0),
                                                y + (self.finger if flip_y else 0)))
        self.up = -1 if flip_y else 1
        model = "sg13_lv_" + kind
        sheet.pcell(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng, "model": model}, self.trans)

        # gate bar and contact
        top = self.finger
        for layer, local in ((GATPOLY, (0, top + 0.1, self.width, top + 0.48)),
                             (CONT, (contact - 0.08, top + 0.25, contact + 0.08, top + 0.41)),
                             (METAL1, (contact - 0.13, top + 0.2, contact + 0.13, top + 0.46))):
            box = self.trans * db.DBox(*local)
            sheet.box(layer, box.left, box.bottom, box.right, box.top)

    def point(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return (p.x, p.y)

    def strip(self, k):
        """strip k at its outer end, on the side it leaves"""
        x = 0.15 + k * self.pitch
        return self.point(x, self.finger - 0.1 if k % 2 else 0.1)

    def sources(self):
        return [self.strip(k) for k in range(0, self.ng + 1, 2)]

    def drains(self):
        return [self.strip(k) for k in range(1, self.ng + 1, 2)]

    def gate(self):
        return self.point(self.contact, self.finger + 0.3)

    def short(self, sheet):
        """join gate, source and drain of a one-finger dummy at its gate end"""
        top = self.finger
        for local in ((0.07, top, 0.23, top + 0.2),
                      (self.pitch + 0.07, top, self.pitch + 0.23, top + 0.46),
                      (0.02, top + 0.2, self.pitch + 0.23, top + 0.46)):
            box = self.trans * db.DBox(*local)
            sheet.box(METAL1, box.left, box.bottom, box.right, box.top)


def span(device):
    return device["ng"] * (device["l"] + STRIP_GAP) + 0.3


def tracks(y, count):
    return [y + i * PITCH for i in range(count)]


def split(pins, pattern):
    """pins dealt out by the letters of pattern, repeated"""
    parts = {}
    for i, pin in enumerate(pins):
        parts.setdefault(pattern[i % len(pattern)], []).append(pin)
    return parts


def gate_drop(sheet, pin, y, via=True):
    sheet.drop(pin, y, width=0.26, via=via)


# vouchop_chopper: four equal NMOS switches, mirrored about the middle so both paths match
def chopper():
    switch = dict(w=0.5, l=1.0, ng=1)

    sheet = Sheet("vouchop_chopper")
    step = 2.4
    names = ["aa", "ab", "ba", "bb"]
    devices = {}
    for i, name in enumerate(names):
        devices[name] = Mos(sheet, "nmos", switch["w"], switch["l"], switch["ng"], i * step, 0,
                            flip_x=i >= 2)
    right = 3 * step + devices["bb"].width

    # drains to a and b above
    y_d = switch["w"] + 0.9
    sheet.track("a", y_d, devices["aa"].drains() + devices["ab"].drains())
    sheet.track("b", y_d, devices["ba"].drains() + devices["bb"].drains())

    # gates are ports, labelled on their own Metal1 above the straps
    y_g = y_d + 0.9
    for name in names:
        pin = devices[name].gate()
        gate_drop(sheet, pin, y_g, via=False)
        sheet.label(METAL1, "s_" + name, pin[0], y_g - 0.1)

    # sources to ya and yb below
    y_ya, y_yb = -0.9, -0.9 - PITCH
    sheet.track("ya", y_ya, devices["aa"].sources() + devices["ba"].sources())
    sheet.track("yb", y_yb, devices["ab"].sources() + devices["bb"].sources())

    sheet.ptap(-0.5, right + 0.5, y_yb - 1.1)
    sheet.write()


# vouchop_stage1: PMOS rows on top in one NWell, the NMOS rows below, the input pair at the bottom.
# Horizontal M2 tracks run in the channels between rows, and M3 risers outside the rows join
# the channels. Where two rows face one channel, each row drops to its own group of tracks.
def stage1():
    tail = dict(w=64, l=4, ng=8)
    pair = dict(w=20, l=0.5, ng=4)
    fold = dict(w=80, l=4, ng=8)
    pcascode = dict(w=6, l=0.5, ng=1)
    ncascode = dict(w=8, l=0.5, ng=1)
    sink = dict(w=54, l=4, ng=9)

    sheet = Sheet("vouchop_stage1")

    width = span(sink)
    middle = width / 2
    tie_left, tie_right = -1.0, width + 1.0
    f_left, f_right = -2.0, width + 2.0
    s_left, s_right = -3.0, width + 3.0
    clear = 1.0
    vss, vdd = [], []

    # substrate tie and the pair's lower tail strap
    y = 0.0
    sheet.ptap(0, width, y)
    sheet.strap(y, [0.5, width - 0.5], [tie_left, tie_right])
    vss.append(y)
    y_t_low = y + 1.2

    # input pair, cross-quad ABBA over BAAB with a dummy at each row end
    unit = pair["w"] / pair["ng"]
    step = 1.8
    columns = 2 * pair["ng"] // 2 + 2
    pair_left = middle - ((columns - 1) * step + span(dict(ng=1, l=pair["l"]))) / 2
    y_lower = y_t_low + 0.8
    y_channel = y_lower + unit + clear
    lower_group, y_pair_vss, upper_group = tracks(y_channel, 4), y_channel + 4 * PITCH, tracks(y_channel + 5 * PITCH, 4)

    # The upper row's fold tracks sit next to the dummy strap, so that gp and gn, and f1 and f2,
    # see the same neighbours.
    upper_group = upper_group[2:] + upper_group[:2]
    y_upper = max(upper_group) + clear
    nets = {"A": ("gp", "f1"), "B": ("gn", "f2")}
    rows = [("DBAABD", y_lower, False, lower_group, y_t_low), ("DABBAD", y_upper, True, upper_group, y_upper + unit + 0.8)]
    dummies, t_pins = [], {}
    for pattern, y_row, flip_y, group, y_t in rows:
        pins = {}
        for i, letter in enumerate(pattern):
            device = Mos(sheet, "nmos", unit, pair["l"], 1, pair_left + i * step, y_row,
                         flip_x=i >= columns // 2, flip_y=flip_y)
            if letter == "D":
                device.short(sheet)
                dummies.append(device.gate())
                continue
            gate, drain = nets[letter]
            pins.setdefault(gate, []).append(device.gate())
            pins.setdefault(drain, []).append(device.drains()[0])
            t_pins.setdefault(y_t, []).append(device.sources()[0])
        labelled = not flip_y
        sheet.track("gp", group[0], pins["gp"], reach=[pair_left - 1], text=labelled)
        sheet.track("gn", group[1], pins["gn"], reach=[pair_left + (columns - 1) * step + 2.2], text=labelled)
        sheet.track("f1", group[2], pins["f1"], reach=[f_left], text=False)
        sheet.track("f2", group[3], pins["f2"], reach=[f_right], text=False)
    sheet.riser(pair_left - 1, [lower_group[0], upper_group[0]])
    sheet.riser(pair_left + (columns - 1) * step + 2.2, [lower_group[1], upper_group[1]])
    sheet.track("vss", y_pair_vss, dummies, reach=[tie_left, tie_right], text=False)
    vss.append(y_pair_vss)
    f1, f2 = [lower_group[2], upper_group[2]], [lower_group[3], upper_group[3]]

    # tail, sources up to a substrate tie, drains down to the pair's upper tail strap
    y_t_high = y_upper + unit + 0.8
    y_vbn = y_t_high + PITCH
    y_tail = y_vbn + clear
    tail_left = middle - span(tail) / 2
    device = Mos(sheet, "nmos", tail["w"], tail["l"], tail["ng"], tail_left, y_tail, flip_y=True)
    sheet.track("t", y_t_low, t_pins[y_t_low], reach=[middle], text=False)
    sheet.track("t", y_t_high, t_pins[y_t_high] + device.drains(), reach=[middle], text=False)
    sheet.riser(middle, [y_t_low, y_t_high])
    sheet.track("vbn", y_vbn, [device.gate()], reach=[middle])
    y = y_tail + device.finger + 1.2
    sheet.ptap(0, width, y, text=False)
    sheet.strap(y, [0.5, width - 0.5], [tie_left, tie_right])
    vss.append(y)
    for pin in device.sources():
        sheet.drop(pin, y, via=False)

    # sinks, two rows interdigitated ABABA over BABAB, gates and sources facing a shared tie
    s_low = tracks(y + 1.2, 2)
    y_sink_low = s_low[-1] + 0.8
    finger = sink["w"] / sink["ng"]
    y_sink_tie = y_sink_low + finger + clear + 0.4
    y_vcmfb = y_sink_tie + clear
    y_sink_high = y_vcmfb + clear
    low = Mos(sheet, "nmos", sink["w"], sink["l"], sink["ng"], 0, y_sink_low)
    high = Mos(sheet, "nmos", sink["w"], sink["l"], sink["ng"], 0, y_sink_high, flip_y=True)
    drains = split(low.sources(), "BA")
    sheet.track("s1", s_low[0], drains["A"], reach=[s_left], text=False)
    sheet.track("s2", s_low[1], drains["B"], reach=[s_right], text=False)
    sheet.ptap(0.8, width, y_sink_tie, text=False)
    sheet.strap(y_sink_tie, [1.3, width - 0.5], [tie_left, tie_right])
    vss.append(y_sink_tie)
    for pin in low.drains() + high.drains():
        sheet.drop(pin, y_sink_tie, via=False)
    sheet.track("vcmfb", y_vcmfb, [low.gate(), high.gate()], reach=[4.0])

    # NMOS cascodes, mirrored, sources down to the sinks' drains
    s_high = tracks(y_sink_high + finger + clear, 4)
    drains = split(high.sources(), "AB")
    sheet.track("s1", s_high[0], drains["A"], reach=[s_left], text=False)
    sheet.track("s2", s_high[1], drains["B"], reach=[s_right], text=False)
    y_ncascode = s_high[-1] + 0.8
    gap = 2.0
    xm5 = Mos(sheet, "nmos", ncascode["w"], ncascode["l"], ncascode["ng"],
              middle - gap / 2 - span(ncascode), y_ncascode)
    xm6 = Mos(sheet, "nmos", ncascode["w"], ncascode["l"], ncascode["ng"], middle + gap / 2, y_ncascode, flip_x=True)
    sheet.track("s1", s_high[2], xm5.sources(), reach=[s_left], text=False)
    sheet.track("s2", s_high[3], xm6.sources(), reach=[s_right], text=False)
    sheet.riser(s_left, [s_low[0], s_high[0], s_high[2]])
    sheet.riser(s_right, [s_low[1], s_high[1], s_high[3]])

    # PMOS cascodes above, outputs and cascode gates between them
    y_vcn, y_o2, y_o1, y_vcp = tracks(y_ncascode + xm5.finger + clear, 4)
    y_pcascode = y_vcp + clear
    xm9 = Mos(sheet, "pmos", pcascode["w"], pcascode["l"], pcascode["ng"],
              middle - 1.5 - span(pcascode), y_pcascode, flip_y=True)
    xm10 = Mos(sheet, "pmos", pcascode["w"], pcascode["l"], pcascode["ng"], middle + 1.5, y_pcascode,
               flip_x=True, flip_y=True)
    sheet.track("vcn", y_vcn, [xm5.gate(), xm6.gate()])
    sheet.track("o2", y_o2, xm6.drains() + xm10.drains())
    sheet.track("o1", y_o1, xm5.drains() + xm9.drains())
    sheet.track("vcp", y_vcp, [xm9.gate(), xm10.gate()])
    y_well = y_pcascode - 0.6

    # fold nodes, then the NWell tie shared with the lower folding row
    y_f1, y_f2 = tracks(y_pcascode + xm9.finger + clear, 2)
    sheet.track("f1", y_f1, xm9.sources(), reach=[f_left], text=False)
    sheet.track("f2", y_f2, xm10.sources(), reach=[f_right], text=False)
    f1.append(y_f1)
    f2.append(y_f2)
    y = y_f2 + 1.0
    sheet.ntap(0, width, y, text=False)
    sheet.strap(y, [0.5, width - 0.5], [tie_left, tie_right])
    vdd.append(y)

    # folding sources, two rows ABBA over BAAB on the drain strips
    fold_left = middle - span(fold) / 2
    y_fold_low = y + 0.5 + 0.8
    low = Mos(sheet, "pmos", fold["w"], fold["l"], fold["ng"], fold_left, y_fold_low)
    lower_group = tracks(y_fold_low + low.finger + clear, 2)
    y_vbp = lower_group[-1] + PITCH
    upper_group = tracks(y_vbp + PITCH, 2)
    y_fold_high = upper_group[-1] + clear
    high = Mos(sheet, "pmos", fold["w"], fold["l"], fold["ng"], fold_left, y_fold_high, flip_y=True)
    for pin in low.sources():
        sheet.drop(pin, y, via=False)
    for device, pattern, group in ((low, "BAAB", lower_group), (high, "ABBA", upper_group)):
        drains = split(device.drains(), pattern)
        sheet.track("f1", group[0], drains["A"], reach=[f_left], text=device is high)
        sheet.track("f2", group[1], drains["B"], reach=[f_right], text=device is high)
        f1.append(group[0])
        f2.append(group[1])
    sheet.track("vbp", y_vbp, [low.gate(), high.gate()], reach=[4.0])
    sheet.riser(f_left, f1)
    sheet.riser(f_right, f2)
    y = y_fold_high + high.finger + 0.8 + 0.5
    sheet.ntap(0, width, y)
    sheet.strap(y, [0.5, width - 0.5], [tie_left, tie_right])
    vdd.append(y)
    for pin in high.sources():
        sheet.drop(pin, y, via=False)

    # one NWell over every PMOS row and both ties
    sheet.box(NWELL, -0.6, y_well, width + 0.6, y + 1.1)
    for x in (tie_left, tie_right):
        sheet.riser(x, vss)
        sheet.riser(x, vdd)
    sheet.write()


# vouchop_trimdac: the unit fingers as one array, top row first. Digits are the bits, h and u the
# half unit (xuh1, xuh2) and D the dummy ring. Each row below the middle reads backwards as its
# partner above, so every bit has its centroid on xu0.
UNITS = """
DDDDDDD
D54545D
D45352D
D53545D
D54535D
D45254D
D53545D
D1h0u1D
D54535D
D45254D
D53545D
D54535D
D25354D
D54545D
DDDDDDD
"""


# Rows pair up about a shared channel, the lower row upright and the upper one turned, with the
# middle row alone under its own channel. Switches and inverters sit in a band below the array,
# one group per bit, and an M3 riser over the array takes each unit drain down to its group.
def trimdac():
    unit = dict(w=1, l=20, ng=1)
    switches = {"5": dict(w=16, ng=4), "4": dict(w=8, ng=2), "3": dict(w=4, ng=1), "2": dict(w=2, ng=1),
                "1": dict(w=1, ng=1), "0": dict(w=0.5, ng=1), "h": dict(w=0.5, ng=1)}
    switch_l = 0.5
    inverter = dict(wp=0.5, wn=0.3, l=0.13)

    sheet = Sheet("vouchop_trimdac")
    rows = UNITS.split()[::-1]
    columns = len(rows[0])
    middle = columns // 2
    step = span(unit) + 0.6
    width = (columns - 1) * step + span(unit)
    clear = 1.0
    tie_left, tie_right, x_vbt = -1.0, width + 1.0, -2.0
    vss, vbt, risers = [], [], {}

    # band: switch pairs and inverters, centred under the array
    gap, group_gap = 0.6, 1.5
    inverter_span = span(dict(ng=1, l=inverter["l"]))
    band = sum(2 * span(dict(s, l=switch_l)) + 2 * gap + inverter_span for s in switches.values())
    band += group_gap * (len(switches) - 1)
    band_left = (width - band) / 2
    band_right = band_left + band
    y_ntap = 0.0
    y_pmos = y_ntap + 0.5 + 0.8

    # The bit lines run between f1 and f2, so that each fold node sees one of them, as through the
    # switches' own overlap capacitance.
    y_f1, y_trimb, y_trim, y_f2 = tracks(y_pmos + inverter["wp"] + clear, 4)
    y_switch = y_f2 + clear
    y_d = y_switch + max(s["w"] / s["ng"] for s in switches.values()) + clear
    y_tie = y_d + 1.0
    f1, f2 = [], []
    x = band_left
    for bit, size in switches.items():
        a = Mos(sheet, "nmos", size["w"], switch_l, size["ng"], x, y_switch, flip_y=True)
        b = Mos(sheet, "nmos", size["w"], switch_l, size["ng"], x + a.width + gap, y_switch,
                flip_x=True, flip_y=True)
        x_inverter = x + a.width + gap + b.width + gap
        n = Mos(sheet, "nmos", inverter["wn"], inverter["l"], 1, x_inverter, y_switch, flip_y=True)
        p = Mos(sheet, "pmos", inverter["wp"], inverter["l"], 1, x_inverter, y_pmos)
        trim, trimb = ("trimh", "trimhb") if bit == "h" else ("trim" + bit, "trimb" + bit)
        sheet.track(trim, y_trim, [a.gate(), n.gate(), p.gate()])
        sheet.track(trimb, y_trimb, [b.gate()] + n.drains() + p.drains(), text=False)
        f2 += a.drains()
        f1 += b.drains()
        drain = "d" + bit
        risers[drain] = (x + a.width + gap / 2, [y_d])
        sheet.track(drain, y_d, a.sources() + b.sources(), reach=[risers[drain][0]], text=False)
        for pin in n.sources():
            sheet.drop(pin, y_tie, via=False)
        for pin in p.sources():
            sheet.drop(pin, y_ntap, via=False)
        x = x_inverter + inverter_span + group_gap
    sheet.track("f1", y_f1, f1)
    sheet.track("f2", y_f2, f2)
    sheet.ntap(band_left, band_right, y_ntap)
    sheet.box(NWELL, band_left - 0.6, y_ntap - 1.1, band_right + 0.6, y_pmos + inverter["wp"] + 0.6)
    sheet.ptap(band_left, band_right, y_tie)
    sheet.strap(y_tie, [band_left + 0.5, band_right - 0.5], [tie_left, tie_right])
    vss.append(y_tie)

    # The unit gates are contacted in the middle of the bar, which leaves both ends of every
    # finger free, so xuh1 can take uh and dh up into the channel.
    def place(row, y, flip_y, tie, mirror=False):
        pins = {}
        for c, letter in enumerate(row):
            flip_x = c > middle if mirror else flip_y
            x = c * step
            if letter == "D":
                device = Mos(sheet, "nmos", unit["w"], unit["l"], 1, x, y, flip_x, flip_y)
                device.short(sheet)
                sheet.drop(device.sources()[0], tie, via=False)
                continue
            device = Mos(sheet, "nmos", unit["w"], unit["l"], 1, x, y, flip_x, flip_y,
                         contact=span(unit) / 2)
            pins.setdefault("vbt", []).append(device.gate())
            if letter == "h":
                pins.setdefault("dh", []).append(device.point(0.15, device.finger - 0.1))
                pins.setdefault("uh", []).extend(device.drains())
                continue
            net = "uh" if letter == "u" else "d" + letter
            pins.setdefault(net, []).extend(device.drains())
            sheet.drop(device.sources()[0], tie, via=False)
        return pins

    order = ("vbt", "d5", "d4", "d3", "d2", "d1", "d0", "dh", "uh")

    def nets(letters):
        named = {"vbt"}
        for letter in set(letters) - {"D"}:
            named |= {"h": {"dh", "uh"}, "u": {"uh"}}.get(letter, {"d" + letter})
        return [net for net in order if net in named]

    def channel(y, pins, labelled=False):
        named = [net for net in order if net in pins]
        for net, y_net in zip(named, tracks(y, len(named))):
            reach = []
            if net == "vbt":
                reach = [x_vbt]
                vbt.append(y_net)
            elif net in risers:
                reach = [risers[net][0]]
                risers[net][1].append(y_net)
            sheet.track(net, y_net, pins[net], reach=reach, text=labelled and net == "vbt")
        return y_net

    def tie(y):
        sheet.ptap(0, width, y, text=False)
        sheet.strap(y, [0.5, width - 0.5], [tie_left, tie_right])
        vss.append(y)

    # unit array, bottom up: dummy row, three pairs, the middle row, three pairs, dummy row
    half = len(rows) // 2
    groups = ([rows[i:i + 2] for i in range(1, half, 2)] + [rows[half:half + 1]]
              + [rows[i:i + 2] for i in range(half + 1, len(rows) - 1, 2)])
    y = y_tie + 1.2
    place(rows[0], y, True, y + unit["w"] + 1.2)
    y += unit["w"] + 1.2
    tie(y)
    for group in groups:
        if len(group) == 1:
            # The middle row sits as far above its tie as its channel reaches above it, so that
            # the rows are spaced symmetrically about xu0 and not only in the map.
            y_row = y + clear + (len(nets(group[0])) - 1) * PITCH + 1.0
            pins = place(group[0], y_row, False, y, mirror=True)
            y = channel(y_row + unit["w"] + clear, pins, labelled=True) + 1.0
            tie(y)
            continue
        y_lower = y + 1.2
        y_channel = y_lower + unit["w"] + clear
        y_upper = y_channel + (len(nets("".join(group))) - 1) * PITCH + clear
        lower = place(group[0], y_lower, False, y)
        y = y_upper + unit["w"] + 1.2
        upper = place(group[1], y_upper, True, y)
        channel(y_channel, {net: lower.get(net, []) + upper.get(net, []) for net in set(lower) | set(upper)})
        tie(y)
    place(rows[-1], y + 1.2, False, y)

    # risers: vbt on the left, each unit drain down to its group, vss on both sides
    sheet.riser(x_vbt, vbt)
    for x, ys in risers.values():
        sheet.riser(x, ys)
    for x in (tie_left, tie_right):
        sheet.riser(x, vss)
    sheet.write()


if __name__ == "__main__":
    chopper()
    stage1()
    trimdac()
