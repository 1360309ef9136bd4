import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PIN = {"met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5))}

# stage devices as n width, p width, length
SLOW = (0.5, 1.0, 1.0)
FAST = (1.35, 2.7, 1.0)
SWITCH = (0.84, 1.68, 0.15)
INPUT = (1.2, 2.4, 0.15)
WIDEST = [max(device[i] for device in (SLOW, FAST, SWITCH, INPUT)) for i in (0, 1)]

# rows and horizontal met2 tracks, in um
VSS_RAIL = (0.0, 0.5)
N_TOP = VSS_RAIL[1] + 0.3 + WIDEST[0]
TRACK = {net: N_TOP + 0.275 + 0.5 * i
         for i, net in enumerate(("nbias", "aux", "ctrlb", "s", "enable", "mode", "pbias"))}
ALIAS = {"clkb": "aux", "ctrl": "aux", "enableb": "aux", "outb": "aux", "enter": "s", "out": "s",
         "s_in": "s", "s_out": "s", "s6": "s"}
P_BOTTOM = TRACK["pbias"] + 0.325
N_LOCAL = (N_TOP - 0.2, N_TOP - 0.65)
P_LOCAL = (P_BOTTOM + 0.2, P_BOTTOM + 0.65)
VDD_RAIL = (P_BOTTOM + WIDEST[1] + 0.3, P_BOTTOM + WIDEST[1] + 0.8)
SD = 0.29
GAP = 0.34
PITCH = 6.0

CAP_W, CAP_L = 30.0, 7.5


def track(net):
    return TRACK.get(net, TRACK.get(ALIAS.get(net)))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.vias = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strip(self, x, y1, y2):
        self.box("met1", x - 0.13, y1, x + 0.13, y2)

    def via(self, net, y, x, upright=True):
        self.square("via", x, y, 0.15)
        if upright:
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.vias.append((net, y, x))

    def cuts(self, layer, x, y1, y2, pitch, margin):
        count = int((y2 - y1 - 2 * margin - 0.17) / pitch + 1e-9) + 1
        span = count * 0.17 + (count - 1) * (pitch - 0.17)
        start = (y1 + y2 - span) / 2
        for i in range(count):
            self.square(layer, x, start + 0.085 + i * pitch, 0.17)
        return start, start + span

    def gate_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def mos(self, kind, x, y, w, l):
        right = x + 2 * SD + l
        self.box("diff", x, y, right, y + w)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
        self.box("poly", x + SD, y - 0.13, x + SD + l, y + w + 0.13)
        for centre in (x + 0.15, right - 0.15):
            bottom, top = self.cuts("licon", centre, y, y + w, 0.34, 0.09)
            self.box("li", centre - 0.085, bottom - 0.08, centre + 0.085, top + 0.08)
            self.cuts("mcon", centre, y + 0.06, y + w - 0.06, 0.36, 0.0)
            self.strip(centre, y, y + w)
        return x + 0.15, right - 0.15

    def segments(self, nets=None):
        """Horizontal met2 from the first to the last via of each net on each track."""
        spans = defaultdict(list)
        for net, y, x in self.vias:
            if nets is None or net in nets:
                spans[(y, net)].append(x)
        for (y, net), xs in spans.items():
            self.box("met2", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        return spans


def column(drawing, x, l, n_device, p_device, gate, side="centre"):
    """An n device under a p device of the same length.

    Each device is (width, left net, right net, local tracks). gate is ("shared", net) for one poly
    through both rows, or ("split", n net, p net) for a contact in each row's gate line.
    """
    wn, n_left, n_right, n_local = n_device
    wp, p_left, p_right, p_local = p_device
    n_contacts = drawing.mos("n", x, N_TOP - wn, wn, l)
    p_contacts = drawing.mos("p", x, P_BOTTOM, wp, l)
    gate_x = x + SD + l / 2
    pad_x = {"left": x + 0.1, "centre": gate_x}[side]

    # gates
    if gate[0] == "shared":
        net = gate[1]
        y = track(net)
        drawing.box("poly", x + SD, N_TOP, x + SD + l, P_BOTTOM)
        drawing.gate_contact(pad_x, y)
        drawing.box("poly", pad_x, y - 0.165, gate_x, y + 0.165)
        drawing.via(net, y, pad_x, upright=False)
    else:
        for net, row, edge, contact in ((gate[1], TRACK["nbias"], N_TOP, n_contacts[0]),
                                        (gate[2], TRACK["pbias"], P_BOTTOM, p_contacts[0])):
            drawing.gate_contact(pad_x, row)
            drawing.box("poly", min(pad_x - 0.165, x + SD), row - 0.165, max(pad_x + 0.165, x + SD + l),
                        row + 0.165)
            drawing.box("poly", x + SD, row, x + SD + l, edge)
            if net in ("vss", "vdd"):
                drawing.strip(contact, min(row, edge) - 0.13, max(row, edge) + 0.13)
                drawing.box("met1", contact - 0.13, row - 0.13, pad_x + 0.13, row + 0.13)
            elif track(net) == row:
                drawing.via(net, row, pad_x, upright=False)
            else:
                drawing.strip(pad_x, row, track(net))
                drawing.via(net, track(net), pad_x)

    # sources and drains
    joined = gate[0] == "shared" and n_right == p_right
    if joined:
        drawing.strip(n_contacts[1], N_TOP, P_BOTTOM)
        if track(n_right) is not None:
            drawing.via(n_right, track(n_right), n_contacts[1])
    rows = (("n", (n_left, n_right), n_contacts, N_TOP - wn, N_TOP, n_local),
            ("p", (p_left, p_right), p_contacts, P_BOTTOM, P_BOTTOM + wp, p_local))
    for kind, nets, contacts, bottom, top, local in rows:
        for index, (net, cx) in enumerate(zip(nets, contacts)):
            if net == "vss":
                drawing.strip(cx, VSS_RAIL[1] - 0.1, bottom)
            elif net == "vdd":
                drawing.strip(cx, top, VDD_RAIL[0] + 0.1)
            elif net in local:
                drawing.via(net, local[net], cx)
            elif track(net) is not None and not (joined and index == 1):
                edge = top if kind == "n" else bottom
                drawing.strip(cx, edge, track(net))
                drawing.via(net, track(net), cx)
    return x + 2 * SD + l


def stage_cell(layout, name, dummy):
    """Slow sources, fast sources, switches and input pair of one stage, left to right."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    n_local = {"dn": N_LOCAL[0], "df": N_LOCAL[1]}
    p_local = {"up": P_LOCAL[0], "uf": P_LOCAL[1]}
    plan = [
        (SLOW, ("dn", "vss"), ("up", "vdd"), ("split", "nbias", "pbias")),
        (FAST, ("vss", "df"), ("vdd", "uf"), ("split", "nbias", "pbias")),
        (SWITCH, ("df", "dn"), ("uf", "up"), ("split", "ctrlb", "mode")),
        (INPUT, ("dn", "s_out"), ("up", "s_out"), ("shared", "s_in")),
    ]
    x = GAP / 2
    for (wn, wp, l), n_nets, p_nets, gate in plan:
        side = "left" if gate[0] == "shared" else "centre"
        if dummy:
            n_nets, p_nets, gate, side = ("vss", "vss"), ("vdd", "vdd"), ("split", "vss", "vdd"), "left"
        x = column(drawing, x, l, (wn, *n_nets, n_local), (wp, *p_nets, p_local), gate, side) + GAP
    drawing.segments(("dn", "df", "up", "uf"))
    rails(drawing, 0.0, PITCH)
    return cell, [via for via in drawing.vias if via[0] not in ("dn", "df", "up", "uf")]


def rails(drawing, x1, x2, sides=()):
    """Supply rails with the substrate and well taps under them, and the rows' implants.

    sides: "left" and "right" where the rails end at the block's side, where no other implant butts
    the taps: 0.125 um more tap implant there (nsd.5a, psd.5a)."""
    past = {side: 0.125 if side in sides else 0.0 for side in ("left", "right")}
    drawing.box("nsdm", x1, VSS_RAIL[1] + 0.08 + 0.095, x2, N_TOP + 0.125)
    drawing.box("psdm", x1, P_BOTTOM - 0.125, x2, VDD_RAIL[0] - 0.08)
    for (y1, y2), implant in ((VSS_RAIL, "psdm"), (VDD_RAIL, "nsdm")):
        drawing.box("met1", x1, y1, x2, y2)
        drawing.box("tap", x1, y1 + 0.045, x2, y2 - 0.045)
        drawing.box(implant, x1 - past["left"], y1 - 0.08, x2 + past["right"], y2 + 0.08)
        drawing.box("li", x1, y1 + 0.165, x2, y2 - 0.165)
        for i in range(int((x2 - x1 - 0.12) / 0.34)):
            drawing.square("licon", x1 + 0.205 + i * 0.34, (y1 + y2) / 2, 0.17)
        for i in range(int((x2 - x1 - 0.02) / 0.36)):
            drawing.square("mcon", x1 + 0.19 + i * 0.36, (y1 + y2) / 2, 0.17)
    drawing.box("nwell", x1, P_BOTTOM - 0.18, x2, VDD_RAIL[1] + 0.18)


def via_stack(drawing, x, y):
    """met2 track up to met4."""
    drawing.square("via2", x, y, 0.2)
    drawing.square("met2", x, y, 0.37)
    drawing.square("met3", x, y, 0.5)
    drawing.square("via3", x, y, 0.2)
    drawing.square("met4", x, y, 0.5)


def capacitor(drawing, x, y, plate_x, plate_y, rail):
    """MIM capacitor from (x, y), its top plate run in met4 to a track at (plate_x, plate_y) and its
    bottom plate brought over a rail."""
    drawing.box("capm", x, y, x + CAP_W, y + CAP_L)
    bottom = min(y - 0.2, rail[0])
    top = max(y + CAP_L + 0.2, rail[1])
    drawing.box("met3", x - 0.2, bottom, x + CAP_W + 0.2, top)
    drawing.box("met4", x + 0.2, y + 0.2, x + CAP_W - 0.2, y + CAP_L - 0.2)
    columns = int((CAP_W - 0.8) / 0.4)
    rows = int((CAP_L - 0.8) / 0.4)
    for i in range(columns):
        for j in range(rows):
            drawing.square("via3", x + 0.5 + i * 0.4, y + 0.5 + j * 0.4, 0.2)
    edge = y if plate_y < y else y + CAP_L
    drawing.box("met4", plate_x - 0.25, plate_y, plate_x + 0.25, edge + (0.5 if plate_y < y else -0.5))
    via_stack(drawing, plate_x, plate_y)

    # bottom plate to the rail
    rail_y = (rail[0] + rail[1]) / 2
    drawing.box("met2", x - 0.2, rail[0], x + CAP_W + 0.2, rail[1])
    for i in range(int((CAP_W - 0.2) / 0.5)):
        cx = x + 0.25 + i * 0.5
        drawing.square("via", cx, rail_y, 0.15)
        drawing.square("via2", cx, rail_y, 0.2)


def pin(drawing, layer, net, x1, y1, x2, y2):
    shape, text = PIN[layer]
    drawing.cell.shapes(drawing.layout.layer(*shape)).insert(db.DBox(x1, y1, x2, y2))
    drawing.cell.shapes(drawing.layout.layer(*text)).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("enkjit_lcchain")
    drawing = Drawing(layout, top)
    tile, tile_vias = stage_cell(layout, "enkjit_lcchain_stage", dummy=False)
    dummy, _ = stage_cell(layout, "enkjit_lcchain_dummy", dummy=True)

    # enable gate, ctrl buffers, enable inverter, clamps and local diodes
    left = [
        (0.15, (0.84, "im", "enter"), (0.84, "vdd", "enter"), ("shared", "clkb"), "left"),
        (0.15, (0.84, "im", "vss"), (0.84, "enter", "vdd"), ("shared", "enable"), "left"),
        (0.15, (0.42, "vss", "ctrlb"), (0.84, "vdd", "ctrlb"), ("shared", "ctrl"), "left"),
        (0.15, (0.42, "vss", "mode"), (0.84, "vdd", "mode"), ("shared", "ctrlb"), "left"),
        (0.15, (0.42, "vss", "enableb"), (0.42, "vdd", "enableb"), ("shared", "enable"), "left"),
        (0.15, (0.42, "vss", "nbias"), (0.42, "vdd", "pbias"), ("split", "enableb", "enable"), "left"),
        (1.0, (1.0, "vss", "nbias"), (2.0, "vdd", "pbias"), ("split", "nbias", "pbias"), "centre"),
    ]
    x = 0.5
    for l, n_device, p_device, gate, side in left:
        x = column(drawing, x, l, (*n_device, {"im": N_LOCAL[0]}), (*p_device, {"enter": P_LOCAL[0]}),
                   gate, side) + 0.5

    # dummy, six stages, dummy, all in one orientation
    chain = x - 0.5 + 0.3
    stages = 6
    for index in range(stages + 2):
        cell = dummy if index in (0, stages + 1) else tile
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(chain + index * PITCH, 0.0)))
    for index in range(1, stages + 1):
        names = {"s_in": "enter" if index == 1 else f"s{index - 1}", "s_out": f"s{index}"}
        for net, y, x in tile_vias:
            drawing.vias.append((names.get(net, net), y, x + chain + index * PITCH))

    # output gate and driver
    x = chain + (stages + 2) * PITCH + 0.3
    right = [
        (0.15, (0.42, "om", "outb"), (0.42, "vdd", "outb"), ("shared", "s6"), "left"),
        (0.15, (0.42, "om", "vss"), (0.42, "outb", "vdd"), ("shared", "enable"), "left"),
        (0.15, (1.0, "vss", "out"), (2.0, "vdd", "out"), ("shared", "outb"), "left"),
    ]
    for l, n_device, p_device, gate, side in right:
        x = column(drawing, x, l, (*n_device, {"om": N_LOCAL[0]}), (*p_device, {"outb": P_LOCAL[0]}),
                   gate, side) + 0.5
    width = x

    spans = drawing.segments()
    rails(drawing, 0.0, chain, sides=("left",))
    rails(drawing, chain + (stages + 2) * PITCH, width, sides=("right",))
    drawing.box("nwell", -0.2, P_BOTTOM - 0.18, width + 0.2, VDD_RAIL[1] + 0.18)

    # line capacitors, pbias over the vdd rail and nbias under the vss rail, both reached between the
    # slow and fast source gates of the third stage
    plate_x = chain + 3 * PITCH + GAP + 2 * SD + SLOW[2]
    cap_x = width / 2 - CAP_W / 2
    capacitor(drawing, cap_x, VDD_RAIL[1] + 1.5, plate_x, TRACK["pbias"], VDD_RAIL)
    capacitor(drawing, cap_x, VSS_RAIL[0] - 1.5 - CAP_L, plate_x, TRACK["nbias"], VSS_RAIL)

    # ports
    pin(drawing, "met1", "vdd", 0.0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
    pin(drawing, "met1", "vss", 0.0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    for net in ("enable", "clkb", "ctrl", "nbias", "pbias", "enter", "mode", "out"):
        y, xs = next((key[0], xs) for key, xs in spans.items() if key[1] == net)
        pin(drawing, "met2", net, min(xs) - 0.16, y - 0.13, min(xs) + 0.16, y + 0.13)
    return layout, top


if __name__ == "__main__":
    layout, top = build()
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(sys.argv[1])
