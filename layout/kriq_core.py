#!/usr/bin/env python3
# KRIQ transconductor core layout
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path.insert(0, str(KIT))
sys.path.insert(0, str(KIT / "pycell4klayout-api" / "source" / "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layers
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
METAL2_LABEL = (10, 25)

# rules and pitches in um
PITCH = 2.38
CONT_SIZE = 0.16
VIA_SIZE = 0.19
STRAP = 0.30
SD_PITCH = 0.55
GATE_PITCH = 0.70
LINE_PITCH = 0.90
TRACK_PITCH = 0.60
GROUP_GAP = 1.0

# Groups of one transconductor column, bottom to top. Each group is one
# PCell; gates and diffusions name the cell's nets finger by finger, so
# pairs are interdigitated A B B A with their sources shared.
OTA_GROUPS = [
    ("ptap",),
    # M1/M2 input pair, 6u fingers
    ("nmos", 6.0, ["INP", "INN", "INN", "INP"], ["OUTN", "VSS", "OUTP", "VSS", "OUTN"]),
    # M5/M6 cross-coupled pair, 4.4u fingers
    ("nmos", 4.4, ["OUTP", "OUTN", "OUTN", "OUTP"], ["OUTN", "VSS", "OUTP", "VSS", "OUTN"]),
    ("ptap",),
    # M7 triode device
    ("nmos", 4.0, ["VQ"], ["OUTP", "OUTN"]),
    ("ntap",),
    # M3/M4 current sources, two rows of 2u fingers
    ("pmos", 2.0, ["VFREQ"] * 4, ["OUTN", "VDD", "OUTP", "VDD", "OUTN"]),
    ("pmos", 2.0, ["VFREQ"] * 4, ["OUTP", "VDD", "OUTN", "VDD", "OUTP"]),
]

# cell nets in the order of the vertical Metal3 lines of a column
OTA_NETS = ["VSS", "INP", "INN", "OUTN", "OUTP", "VQ", "VFREQ", "VDD"]

# columns in common-centroid order, each mapping the cell's nets to the core's
SLAVE_PORTS = {
    "S1": {"INP": "INP", "INN": "INN", "OUTP": "N1P", "OUTN": "N1N"},
    "S2": {"INP": "OUTN", "INN": "OUTP", "OUTP": "N1P", "OUTN": "N1N"},
    "S3": {"INP": "N1N", "INN": "N1P", "OUTP": "N1P", "OUTN": "N1N"},
    "S4": {"INP": "N1P", "INN": "N1N", "OUTP": "OUTP", "OUTN": "OUTN"},
    "MASTER": {"INP": "VCM", "INN": "VCM", "OUTP": "MP", "OUTN": "MN"},
    "REPLICA": {"INP": "VCM", "INN": "VCM", "OUTP": "VCM", "OUTN": "VCM"},
}
COLUMNS = ["DUMMY", "S1", "S3", "MASTER", "REPLICA", "S2", "S4", "DUMMY"]

# core ports, one Metal2 track each below the columns
TRACKS = ["VSS", "INP", "INN", "N1P", "N1N", "OUTP", "OUTN", "MP", "MN", "VCM", "VQ", "VFREQ", "VDD"]


def um(value):
    return int(round(value * 1000))


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("kriq_core")
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                             um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, kind, finger_width, fingers):
        key = (kind, finger_width, fingers)
        if key not in self.devices:
            params = {"w": f"{finger_width * fingers:.3f}u", "l": "2u", "ng": str(fingers)}
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's {kind} PCell was not found")
            self.devices[key] = cell
        return self.devices[key]

    # Metal1 to Metal3 at one point, with pads sized for the area rules
    def via12(self, x, y):
        self.square(METAL1, x, y, 0.40)
        self.square(VIA1, x, y, VIA_SIZE)
        self.square(METAL2, x, y, 0.40)

    def via23(self, x, y):
        self.square(VIA2, x, y, VIA_SIZE)
        self.square(METAL3, x, y, 0.40)

    # One group: the PCell, its gate straps below, its diffusion straps over it
    def group(self, x0, y0, kind, finger_width, gates, diffusions, lines):
        fingers = len(gates)
        cell = self.device(kind, finger_width, fingers)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(y0))))
        width = max(PITCH * fingers + 0.30, LINE_PITCH * len(OTA_NETS) + 0.30)
        taps = {}

        # strap each gate net below the group
        gate_nets = list(dict.fromkeys(gates))
        for level, net in enumerate(gate_nets):
            y = y0 - 0.55 - level * GATE_PITCH
            for k, gate in enumerate(gates):
                if gate != net:
                    continue
                left = x0 + 0.34 + PITCH * k
                self.box(GATPOLY, left, y0 - 0.18, left + 2.0, y - 0.25)
                for position in (0.5, 1.0, 1.5):
                    self.square(CONT, left + position, y, CONT_SIZE)
            self.box(METAL1, x0 - 0.1, y - STRAP / 2, x0 + width + 0.1, y + STRAP / 2)
            x = lines[net]
            self.via12(x, y)
            taps.setdefault(net, []).append(y)

        # strap each diffusion net over the active area
        sd_nets = list(dict.fromkeys(diffusions))
        for level, net in enumerate(sd_nets):
            y = y0 + 0.35 + level * SD_PITCH
            for k, diffusion in enumerate(diffusions):
                if diffusion == net:
                    x = x0 + 0.15 + PITCH * k
                    self.square(METAL1, x, y, 0.29)
                    self.square(VIA1, x, y, VIA_SIZE)
            self.box(METAL2, x0 - 0.1, y - STRAP / 2, x0 + width + 0.1, y + STRAP / 2)
            taps.setdefault(net, []).append(y)

        # drop each strap onto its column line
        for net, levels in taps.items():
            for y in levels:
                self.via23(lines[net], y)
        bottom = y0 - 0.55 - (len(gate_nets) - 1) * GATE_PITCH - 0.4
        return taps, bottom

    def column(self, x0, y0, name):
        lines = {net: x0 + 0.6 + k * LINE_PITCH for k, net in enumerate(OTA_NETS)}
        if name == "DUMMY":
            nets = {net: ("VDD" if net == "VDD" else "VSS") for net in OTA_NETS}
        else:
            nets = {net: SLAVE_PORTS[name].get(net, net) for net in OTA_NETS}
        reach = {net: [] for net in OTA_NETS}
        y = y0
        pmos_bottom = None
        for entry in OTA_GROUPS:
            if entry[0] in ("ptap", "ntap"):
                if entry[0] == "ntap":
                    y += 1.0
                    pmos_bottom = y
                net = "VSS" if entry[0] == "ptap" else "VDD"
                tap = self.layout.create_cell(entry[0] + "1", "SG13_dev", {"w": "1u", "l": "1u"})
                self.top.insert(db.CellInstArray(tap.cell_index(),
                                                 db.Trans(um(lines[net] - 0.5), um(y + 0.3))))
                self.via12(lines[net], y + 0.8)
                self.via23(lines[net], y + 0.8)
                reach[net].append(y + 0.8)
                y += 1.3 + GROUP_GAP
                continue
            kind, finger_width, gates, diffusions = entry
            gate_levels = len(dict.fromkeys(gates))
            if name == "DUMMY":
                rail = "VDD" if kind == "pmos" else "VSS"
                gates = [rail] * len(gates)
                diffusions = [rail] * len(diffusions)
            y_device = y + 0.55 + (gate_levels - 1) * GATE_PITCH + 0.45
            taps, _ = self.group(x0, y_device, kind, finger_width, gates, diffusions, lines)
            for net, levels in taps.items():
                reach[net].extend(levels)
            y = y_device + finger_width + GROUP_GAP
        return lines, nets, reach, pmos_bottom, y


def build():
    core = Core()
    column_width = PITCH * 4 + 0.30 + 1.2
    track_y = {net: 0.5 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    columns_y = track_y[TRACKS[-1]] + 1.5
    x = 0.0
    nwell = []
    for name in COLUMNS:
        lines, nets, reach, pmos_bottom, top = core.column(x, columns_y, name)

        # vertical lines down to the core tracks
        for net, levels in reach.items():
            if not levels:
                continue
            line_x = lines[net]
            track = track_y[nets[net]]
            core.box(METAL3, line_x - 0.15, track - 0.2, line_x + 0.15, max(levels) + 0.2)
            core.via23(line_x, track)
        nwell.append((x - 0.4, pmos_bottom - 0.6, x + column_width, top - 0.4))
        x += column_width

    # one well under every PMOS row
    core.box(NWELL, min(b[0] for b in nwell), min(b[1] for b in nwell),
             max(b[2] for b in nwell), max(b[3] for b in nwell))

    # core tracks with their pin labels
    label_layer = core.layout.layer(*METAL2_LABEL)
    for net, y in track_y.items():
        core.box(METAL2, -1.0, y - 0.15, x, y + 0.15)
        core.top.shapes(label_layer).insert(db.Text(net, db.Trans(um(-0.8), um(y))))
    return core


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/kriq_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    core = build()
    core.layout.write(str(out))
    box = core.top.dbbox()
    print(f"kriq_core: {box.width():.2f} um x {box.height():.2f} um, wrote {out}")


if __name__ == "__main__":
    main()
