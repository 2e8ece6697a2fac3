import argparse
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# SIZES
# w and l in um, one finger each unless ng says otherwise; check_sizes() holds this table to circuits/core.spice
SIZES = {
    "source": (5.4, 11.2, 1),          # xsrc1 to xsrcN and the dummies xsrcd1, xsrcd2
    "sink": (0.9, 28, 1),          # xsnk1 to xsnkN and the dummies xsnkd1, xsnkd2
    "xcasp": (8, 0.5, 1), "xswp": (10, 0.5, 1), "xsdp": (10, 0.5, 1),
    "xcasn": (4, 0.5, 1), "xswn": (2, 0.5, 1), "xsdn": (2, 0.5, 1),
    "select_p": (4, 0.5, 1), "select_n": (2, 0.5, 1),
    "reset_p": (8, 0.5, 1), "reset_n": (4, 0.5, 1),
    "trim_p": (1, 0.5, 1), "trim_n": (1, 0.5, 1),    # leg inverters and steering switches
}
SOURCE_UNITS = 4
SINK_UNITS = 16
LEGS = [(0.9, 896, 1), (0.9, 448, 1), (0.9, 224, 1), (0.9, 112, 1)]   # xt0 to xt3
CINT_UNITS = 8                     # square cap_cmim units in each 8 pF capacitor
CINT_SIDE = 25.81
CINT_COLUMNS = 4

# DRAWING RULES (um)
TRACK = 0.3                        # Metal2 tracks and Metal3 risers
PITCH = 0.7
EDGE = 1.0                         # device edge to the nearest track
GAP = 1.0                          # between devices in a row
ROW_GAP = 7.6                      # capacitor rows: two TopMetal1 lines and three spaces of 1.64
COLUMN_GAP = 2.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
TEXT = {"Metal2": (10, 25), "Metal5": (67, 25)}

PORTS = ("vdda vssa dump xref vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb "
         "trim0 trim1 trim2 trim3 vgp vgn intp intn").split()


# SIZE CHECK

def expected_devices():
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    devices = {}
    for k in range(1, SOURCE_UNITS + 1):
        devices[f"xsrc{k}"] = (pmos, *SIZES["source"])
    for k in range(1, SINK_UNITS + 1):
        devices[f"xsnk{k}"] = (nmos, *SIZES["sink"])
    for k in (1, 2):
        devices[f"xsrcd{k}"] = (pmos, *SIZES["source"])
        devices[f"xsnkd{k}"] = (nmos, *SIZES["sink"])
    for name in ("xcasp", "xswp", "xsdp"):
        devices[name] = (pmos, *SIZES[name])
    for name in ("xcasn", "xswn", "xsdn"):
        devices[name] = (nmos, *SIZES[name])
    for name in ("xsupp", "xsdpp", "xsunp", "xsdnp"):
        devices[name] = (pmos, *SIZES["select_p"])
        devices[name[:-1] + "n"] = (nmos, *SIZES["select_n"])
    for name in ("xrpp", "xrnp"):
        devices[name] = (pmos, *SIZES["reset_p"])
        devices[name[:-1] + "n"] = (nmos, *SIZES["reset_n"])
    for k, leg in enumerate(LEGS):
        devices[f"xtinp{k}"] = (pmos, *SIZES["trim_p"])
        for name in ("xtinn", "xtsw", "xtoff"):
            devices[f"{name}{k}"] = (nmos, *SIZES["trim_n"])
        devices[f"xt{k}"] = (nmos, *leg)
    for side in "pn":
        for k in range(1, CINT_UNITS + 1):
            devices[f"xcint{side}{k}"] = ("cap_cmim", CINT_SIDE, CINT_SIDE, 1)
    return devices


def schematic_devices(path):
    text = open(path).read()
    body = re.search(r"^\.subckt\s+core\b(.*?)^\.ends", text, re.S | re.M | re.I).group(1)
    devices = {}
    for line in re.sub(r"\n\+", " ", body).splitlines():
        line = line.split(";")[0].split()
        if not line or not line[0].lower().startswith("x"):
            continue
        model = next(word for word in line if "=" not in word and word.startswith(("sg13_", "cap_")))
        values = dict(word.lower().split("=") for word in line if "=" in word)
        size = [float(values[key].rstrip("u")) for key in ("w", "l")] + [int(values.get("ng", 1))]
        devices[line[0].lower()] = (model, *size)
    return devices


def check_sizes(path):
    drawn, schematic = expected_devices(), schematic_devices(path)
    faults = [f"{name}: drawn {drawn.get(name)}, schematic {schematic.get(name)}"
              for name in sorted(set(drawn) | set(schematic)) if drawn.get(name) != schematic.get(name)]
    if faults:
        sys.exit(f"layout/core.py: the size table disagrees with {path}\n  " + "\n  ".join(faults))


# ELEMENTS

class Mos:
    def __init__(self, name, left, gate, right):
        self.name, self.nets = name, (left, gate, right)
        self.model, self.w, self.l, self.ng = expected_devices()[name]
        self.kind = "pmosHV" if self.model.endswith("pmos") else "nmosHV"
        self.width = self.l + 0.68 + (self.ng - 1) * (self.l + 0.38)
        self.height = self.w / self.ng


class Tap:
    def __init__(self, kind):
        self.kind, self.name = kind, kind
        self.nets = ("vdda",) if kind == "ntap1" else ("vssa",)
        self.width = self.height = 1.0 if kind == "ntap1" else 0.78    # an ntap1 under 1 um breaks NBL.a


def with_taps(devices, kind):
    """Taps at both ends and after every second device, or every device where they are long,
    keep each transistor within 20 um of one (LU.a, LU.b)."""
    step = 2 if devices[0].width + GAP < 18 else 1
    row = [Tap(kind)]
    for k, device in enumerate(devices):
        row.append(device)
        if (k + 1) % step == 0 or k == len(devices) - 1:
            row.append(Tap(kind))
    return row


def source_row():
    units = [Mos(f"xsrc{k}", *(("vdp", "vbsrc", "vdda") if k % 2 else ("vdda", "vbsrc", "vdp")))
             for k in range(1, SOURCE_UNITS + 1)]
    return with_taps([Mos("xsrcd1", "vdda", "vdda", "vdp"), *units, Mos("xsrcd2", "vdp", "vdda", "vdda")], "ntap1")


def sink_row():
    units = [Mos(f"xsnk{k}", *(("vdn", "vbsnk", "vssa") if k % 2 else ("vssa", "vbsnk", "vdn")))
             for k in range(1, SINK_UNITS + 1)]
    return with_taps([Mos("xsnkd1", "vssa", "vssa", "vdn"), *units, Mos("xsnkd2", "vdn", "vssa", "vssa")], "ptap1")


def switch_columns():
    """PMOS over NMOS, left to right; the select and reset pairs mirror about x = 0 (vgp left, vgn right)."""
    tap = (Tap("ntap1"), Tap("ptap1"))

    def trim(k, outward):
        columns = [(None, Mos(f"xtoff{k}", f"t{k}", f"trimb{k}", "vdda")),
                   (None, Mos(f"xtsw{k}", f"t{k}", f"trim{k}", "vdn")),
                   (Mos(f"xtinp{k}", f"trimb{k}", f"trim{k}", "vdda"), Mos(f"xtinn{k}", f"trimb{k}", f"trim{k}", "vssa"))]
        return columns if outward else columns[::-1]

    def pair(name, left, right):
        gate = {"xrp": "rst", "xrn": "rst", "xsup": "selu", "xsun": "selu", "xsdp": "seld", "xsdn": "seld"}[name]
        return Mos(name + "p", left, gate + "b", right), Mos(name + "n", left, gate, right)

    return [tap, *trim(0, True), *trim(1, True), tap,
            pair("xrp", "xref", "vgp"), pair("xsun", "wn", "vgp"), pair("xsdp", "vgp", "wp"),
            (Mos("xcasp", "vdp", "vcasp", "cp"), Mos("xcasn", "vdn", "vcasn", "cn")),
            (Mos("xswp", "cp", "wsp", "wp"), Mos("xswn", "cn", "wsn", "wn")),
            (Mos("xsdp", "cp", "dsp", "dump"), Mos("xsdn", "cn", "dsn", "dump")),
            pair("xsup", "wp", "vgn"), pair("xsdn", "vgn", "wn"), pair("xrn", "vgn", "xref"),
            tap, *trim(2, False), *trim(3, False), tap]


# CHANNELS
# Metal2 tracks, bottom to top; nets on one level share its height on either side of the axis.
# The PMOS and NMOS switch rows line up column by column with the same nets on the same sides.
# Where they differ (the centre columns) the NMOS net sits lower in the middle channel, so drops
# from the two rows never overlap there.
CHANNELS = {
    **{f"leg{k}": ["vssa", "vbsnk", f"t{k}"] for k in range(len(LEGS))},
    "sink": ["vssa", "vbsnk", "vdn"],
    "lower": ["vdda", "vssa", "vdn", "t0 t2", "t1 t3", "trim0 trim2", "trim1 trim3", "vcasn", "wsn", "dsn",
              "selu", "seld", "rst"],
    "middle": ["cn", "wn", "vgp vgn", "xref", "dump", "trimb0 trimb2", "trimb1 trimb3", "wp", "cp"],
    "upper": ["vcasp", "wsp", "dsp", "selub", "seldb", "rstb", "trim0 trim2", "trim1 trim3", "vdda", "vdp"],
    "source": ["vdda", "vdp", "vbsrc"],
}
RISERS_LEFT = ["vssa", "vbsnk", "vdn", "t0", "t1", "vdda", "vdp", "trim0", "trim1"]
RISERS_RIGHT = ["t2", "t3", "trim2", "trim3"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.library = db.Library.library_by_name("SG13_dev")
        self.drops = {}            # channel: [(x, start, net)]
        self.ends = {}             # (channel, net): [x]
        self.track_y = {}          # (channel, net): y
        self.risers = {}           # net: x

    def box(self, layer, x0, y0, x1, y1):
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        index = self.layout.layer(*spec)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, x, y))

    def pcell(self, name, x, y, **values):
        declaration = self.library.layout().pcell_declaration(name)
        parameters = {p.name: p.default for p in declaration.get_parameters()} | values
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        self.top.insert(db.DCellInstArray(variant, db.DTrans(x, y)))

    def via(self, cut, x, y):
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # ROWS

    def place(self, element, x, y, channels):
        """Draws one element with its activ corner at (x, y) and drops each terminal to its channel."""
        if isinstance(element, Tap):
            parameters = {"w": f"{element.width}u", "l": f"{element.height}u"}
            self.pcell(element.kind, x, y, **parameters)
            inset = 0.08 if element.kind == "ntap1" else 0.14
            self.drop(x + element.width / 2, y + inset, y + element.height - inset, element.nets[0], channels)
            return
        finger = element.l + 0.38
        self.pcell(element.kind, x, y, w=f"{element.w}u", l=f"{element.l}u", ng=str(element.ng))
        left, gate, right = element.nets
        for k in range(element.ng + 1):
            self.drop(x + 0.15 + k * finger, y, y + element.height, left if k % 2 == 0 else right, channels)
        for k in range(element.ng):
            self.gate(x + 0.34 + element.l / 2 + k * finger, y, y + element.height, gate, channels)

    def pick(self, net, channels):
        """The channel above is taken first where both carry the net."""
        for side in ("up", "down"):
            name = channels.get(side)
            if name and any(net in level.split() for level in CHANNELS[name]):
                return side, name
        raise SystemExit(f"layout/core.py: no channel carries {net}")

    def drop(self, x, bottom, top, net, channels):
        side, name = self.pick(net, channels)
        start = top if side == "up" else bottom
        self.drops.setdefault(name, []).append((x, start, net))

    def gate(self, x, bottom, top, net, channels):
        side, name = self.pick(net, channels)
        sign, edge = (1, top) if side == "up" else (-1, bottom)
        self.box("GatPoly", x - 0.25, edge + sign * 0.1, x + 0.25, edge + sign * 0.62)
        self.box("Cont", x - 0.08, edge + sign * 0.33, x + 0.08, edge + sign * 0.49)
        self.box("Metal1", x - 0.13, edge + sign * 0.28, x + 0.13, edge + sign * 0.54)
        self.drops.setdefault(name, []).append((x, edge + sign * 0.4, net))

    def row(self, elements, y, align, channels):
        width = sum(e.width for e in elements) + GAP * (len(elements) - 1)
        x = -width / 2
        for element in elements:
            corner = y if align == "bottom" else y - element.height
            self.place(element, x, corner, channels)
            x += element.width + GAP
        return width / 2, max(e.height for e in elements)

    def columns(self, columns, y_pmos, y_nmos):
        widths = [max(e.width for e in column if e) for column in columns]
        middle = next(k for k, column in enumerate(columns) if column[0] and column[0].name == "xswp")
        x = -sum(widths[:middle]) - GAP * middle - widths[middle] / 2
        for column, width in zip(columns, widths):
            pmos, nmos = column
            if pmos:
                self.place(pmos, x + (width - pmos.width) / 2, y_pmos, {"up": "upper", "down": "middle"})
            if nmos:
                self.place(nmos, x + (width - nmos.width) / 2, y_nmos - nmos.height, {"up": "middle", "down": "lower"})
            x += width + GAP
        return x - GAP

    # CHANNELS

    def channel(self, name, bottom):
        """Places the tracks of one channel from its lower edge and returns its upper edge."""
        for level, nets in enumerate(CHANNELS[name]):
            for net in nets.split():
                self.track_y[name, net] = bottom + EDGE + level * PITCH
        return bottom + 2 * EDGE + (len(CHANNELS[name]) - 1) * PITCH

    def wire(self):
        """Draws the Metal1 drops, the Metal2 tracks and the Metal3 risers once every element is placed."""
        for name, drops in self.drops.items():
            placed = []
            for x, start, net in drops:
                y = self.track_y[name, net]
                self.box("Metal1", x - 0.08, start, x + 0.08, y)
                self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                near = [other for other in self.ends.get((name, net), []) if abs(other - x) < 0.45]
                if near:
                    # two drops of one net this close share one via, which keeps Via1 spacing (V1.b)
                    self.box("Metal1", near[0], y - 0.145, x, y + 0.145)
                else:
                    self.via("Via1", x, y)
                    self.ends.setdefault((name, net), []).append(x)
                placed.append((x, min(start, y) - 0.145, max(start, y) + 0.145, net))
            for a in placed:
                for b in placed:
                    if a[3] < b[3] and abs(a[0] - b[0]) < 0.4 and a[1] < b[2] and b[1] < a[2]:
                        raise SystemExit(f"layout/core.py: drops of {a[3]} and {b[3]} collide at x = {a[0]:.2f}")
        spans = {}
        for (name, net), y in self.track_y.items():
            if net in self.risers:
                self.ends.setdefault((name, net), []).append(self.risers[net])
                self.via("Via2", self.risers[net], y)
                spans.setdefault(net, []).append(y)
            xs = self.ends.get((name, net))
            if xs:
                self.box("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
                spans.setdefault((name, y), []).append((min(xs) - 0.3, max(xs) + 0.3, net))
        for key, items in spans.items():
            if isinstance(key, tuple) and len(items) > 1:
                (a0, a1, a), (b0, b1, b) = sorted(items)[:2]
                if a1 + 0.3 > b0:
                    raise SystemExit(f"layout/core.py: tracks of {a} and {b} overlap in channel {key[0]}")
        for net, x in self.risers.items():
            ys = spans.get(net, [])
            if len(ys) > 1:
                self.box("Metal3", x - TRACK / 2, min(ys) - 0.25, x + TRACK / 2, max(ys) + 0.25)

    def ports(self):
        for net in PORTS:
            if net in ("intp", "intn"):
                continue
            name = next(name for (name, other) in self.track_y if other == net and (name, other) in self.ends)
            self.label("Metal2", net, min(self.ends[name, net]), self.track_y[name, net])

    # CAPACITORS

    def capacitors(self, bottom):
        """Checkerboard of the vgp/intp (P) and vgn/intn (N) units. Each gap between unit rows carries
        a vgn line over an intn line low and a vgp line over an intp line high, so every unit has the
        same neighbours: a P unit steps down to the lines below it, an N unit up to those above it."""
        side, rows = CINT_SIDE, 2 * CINT_UNITS // CINT_COLUMNS
        pitch_x, pitch_y = side + COLUMN_GAP, side + ROW_GAP
        x0 = -(CINT_COLUMNS * pitch_x - COLUMN_GAP) / 2
        x1 = -x0
        y0 = bottom + ROW_GAP
        bar_p = (x0 + 0.305 - 1.65 - 2.0, x0 + 0.305 - 1.65)
        bar_n = (x1 - 0.305 + 1.65, x1 - 0.305 + 1.65 + 2.0)
        plate_p = (x0 - 0.6 - 1.0 - 2.0, x0 - 0.6 - 1.0)
        plate_n = (x1 + 0.6 + 1.0, x1 + 0.6 + 1.0 + 2.0)
        gaps = [y0 + g * pitch_y - ROW_GAP for g in range(rows + 1)]
        for g in gaps:
            self.box("TopMetal1", x0 + 0.305, g + 1.335, bar_n[1], g + 2.975)
            self.box("Metal5", x0 - 0.6, g + 1.335, plate_n[1], g + 2.975)
            self.box("TopMetal1", bar_p[0], g + 4.615, x1 - 0.305, g + 6.255)
            self.box("Metal5", plate_p[0], g + 4.615, x1 + 0.6, g + 6.255)
        for r in range(rows):
            for c in range(CINT_COLUMNS):
                x, y = x0 + c * pitch_x, y0 + r * pitch_y
                self.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
                middle = x + side / 2
                if (r + c) % 2 == 0:
                    self.box("TopMetal1", middle - 1.0, gaps[r] + 6.0, middle + 1.0, y + 0.5)
                    self.box("Metal5", middle - 1.0, gaps[r] + 6.0, middle + 1.0, y - 0.4)
                else:
                    self.box("TopMetal1", middle - 1.0, y + side - 0.5, middle + 1.0, gaps[r + 1] + 1.6)
                    self.box("Metal5", middle - 1.0, y + side + 0.4, middle + 1.0, gaps[r + 1] + 1.6)
        top = gaps[-1] + 6.255
        stack = gaps[0] - 3.0
        for net, bar, plate, line in (("vgp", bar_p, plate_p, 4.615), ("vgn", bar_n, plate_n, 1.335)):
            x = (bar[0] + bar[1]) / 2
            self.box("TopMetal1", bar[0], stack - 0.82, bar[1], top if net == "vgp" else gaps[-1] + 2.975)
            self.box("Metal5", plate[0], gaps[0] + line, plate[1], top if net == "vgp" else gaps[-1] + 2.975)
            self.pcell("via_stack", x, stack, b_layer="Metal3", t_layer="TopMetal1")
            self.box("Metal3", x - TRACK / 2, self.track_y["middle", net] - 0.25, x + TRACK / 2, stack)
            self.via("Via2", x, self.track_y["middle", net])
            self.ends.setdefault(("middle", net), []).append(x)
            self.label("Metal5", "intp" if net == "vgp" else "intn", (plate[0] + plate[1]) / 2, gaps[0] + line + 1.0)
        return top


def draw(path):
    d = Drawing()
    y = 0.0

    halves = []

    # TRIM LEGS
    # One leg a row, centred on the axis, each over a substrate tap as long as itself.
    for k in range(len(LEGS)):
        drain, source = (f"t{k}", "vssa") if k < 2 else ("vssa", f"t{k}")
        leg = Mos(f"xt{k}", drain, "vbsnk", source)
        d.pcell("ptap1", -leg.width / 2, y, w=f"{leg.width}u", l="0.78u")
        tap_top = y + 0.78
        y = tap_top + 1.0
        halves.append(d.row([leg], y, "bottom", {"up": f"leg{k}"})[0])
        strip = leg.width / 2 - 0.15 if k < 2 else -leg.width / 2 + 0.15
        d.box("Metal1", strip - 0.08, tap_top - 0.3, strip + 0.08, y + 0.1)
        y = d.channel(f"leg{k}", y + leg.height)

    # SINK
    y = d.channel("sink", y)
    half, height = d.row(sink_row(), y, "bottom", {"down": "sink"})
    halves.append(half)
    y += height

    # SWITCHES
    columns = switch_columns()
    y = d.channel("lower", y)
    y_nmos = y + max(n.height for _, n in columns if n)
    y = d.channel("middle", y_nmos)
    y_pmos = y
    right = d.columns(columns, y_pmos, y_nmos)
    y = d.channel("upper", y_pmos + max(p.height for p, _ in columns if p))

    # SOURCE
    y = d.channel("source", y)
    half, height = d.row(source_row(), y, "bottom", {"down": "source"})
    y += height
    well = max(half, right) + 1.5
    d.box("NWell", -well, y_pmos - 1.5, well, y + 1.5)
    oxide = max(halves + [well]) + 1.0
    d.box("ThickGateOx", -oxide, -1.0, oxide, y + 2.0)

    # RISERS
    for k, net in enumerate(RISERS_LEFT):
        d.risers[net] = -right - 3.0 - k * 1.0
    for k, net in enumerate(RISERS_RIGHT):
        d.risers[net] = right + 3.0 + k * 1.0

    # CAPACITORS
    d.capacitors(y + 4.0)
    d.wire()
    d.ports()
    d.layout.write(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the core with the kit's PCells.")
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("--schematic", default="circuits/core.spice")
    args = parser.parse_args()
    check_sizes(args.schematic)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
