# midlos core layout

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout"
OUT = ROOT / "build" / "gds" / "midlos_core.gds"

ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = 25

PITCH = 0.5
GAP = 0.6
SPINE_PITCH = 1.0


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


TWINS = [("lp", "ln"), ("amp_p", "amp_n"), ("gate_p", "gate_n"), ("node_p", "node_n"), ("mid_p", "mid_n"),
         ("buf_p", "buf_n"), ("outp", "outn")]


def twin_of(net):
    for plus, minus in TWINS:
        if net == plus:
            return minus
        if net == minus:
            return plus
    return None


class Core:
    def __init__(self):
        self.library = gdstk.Library("midlos", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("midlos_core")
        self.devices = {}
        self.drops = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))

    # Kit devices

    def pcell(self, device, **params):
        name = device + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
        if name in self.devices:
            return self.devices[name]
        path = DEVICES / f"{name}.gds"
        if not path.exists():
            DEVICES.mkdir(parents=True, exist_ok=True)
            print(f"drawing {name} with the kit's PCell", flush=True)
            environment = dict(os.environ)
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
            environment["KLAYOUT_PATH"] = str(kit)
            settings = ",".join(f"{key}:{value}" for key, value in params.items())
            subprocess.run(["klayout", "-zz", "-rd", f"device={device}", "-rd", f"params={settings}",
                            "-rd", f"name={name}", "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcell.py")],
                           check=True, env=environment)
        cell = gdstk.read_gds(str(path)).cells[0]
        if cell.name != name or not cell.polygons:
            raise RuntimeError(f"{path} holds no drawn {name}")
        self.library.add(cell)
        self.devices[name] = cell
        return cell

    def place(self, cell, x, y, mirrored_width=None):
        """Place a device, or its mirror image about a vertical line when given its width."""
        if mirrored_width is None:
            self.cell.add(gdstk.Reference(cell, (x, y)))
        else:
            self.cell.add(gdstk.Reference(cell, (x + mirrored_width, y), rotation=math.pi, x_reflection=True))

    # Vias and stacks

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via3(self, x, y):
        self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via4(self, x, y):
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(METAL5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # Routing channels

    def channel(self, name, top, nets):
        """Horizontal Metal3 tracks, one a net, from top downwards; an empty name leaves a track free."""
        tracks = {net: top - 0.6 - PITCH * index for index, net in enumerate(nets) if net}
        self.drops[name] = {net: [] for net in nets if net}
        setattr(self, name, tracks)
        return top - 0.6 - PITCH * (len(nets) - 1) - 0.6

    def drop(self, channel, net, x, y):
        """Metal2 from a via at (x, y) to the net's track."""
        track = getattr(self, channel)[net]
        sign = 1 if track > y else -1

        # Keep a short drop 0.6 um long for the minimum Metal2 area
        start = y - 0.145 * sign
        if (track - start) * sign < 0.6:
            start = track - 0.6 * sign
        self.box(METAL2, x - 0.1, start, x + 0.1, track + 0.145 * sign)
        self.via2(x, track)
        self.drops[channel][net].append(x)

    def reach(self, channel, net, x):
        self.drops[channel][net].append(x)

    def spine(self, x, net, channels):
        """Metal4 joining one net's tracks in several channels."""
        ys = [getattr(self, channel)[net] for channel in channels]
        self.box(METAL4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        for channel, y in zip(channels, ys):
            self.via3(x, y)
            self.reach(channel, net, x)

    def tracks(self):
        """Metal3 of every channel, each track from its first to its last connection."""
        for name, nets in self.drops.items():
            for net, xs in nets.items():
                if not xs:
                    raise RuntimeError(f"track {net} in channel {name} has no connection")

            # Give each net and its twin the same extent
            for net, xs in nets.items():
                twin = nets.get(twin_of(net))
                if twin:
                    xs.extend([min(twin), max(twin)])

            # Draw each track at least 0.8 um long for the minimum Metal3 area
            for net, xs in nets.items():
                y = getattr(self, name)[net]
                middle = (min(xs) + max(xs)) / 2
                self.box(METAL3, min(min(xs) - 0.145, middle - 0.4), y - 0.1,
                         max(max(xs) + 0.145, middle + 0.4), y + 0.1)

    def drop4(self, channel, net, x, y):
        """Metal4 from a via at (x, y) down to the net's track."""
        track = getattr(self, channel)[net]
        self.box(METAL4, x - 0.1, y + 0.145, x + 0.1, track - 0.145)
        self.via3(x, track)
        self.drops[channel][net].append(x)

    # Capacitors

    def cap_drops(self, x, y, top_net, bottom_net):
        """Bottom plate by a Metal5 stub, top plate by a TopMetal1 stub, both down to Metal4."""
        self.box(METAL5, x - 0.6, y - 0.6, x + 0.4, y - 1.9)
        self.via4(x - 0.1, y - 1.75)
        self.drop4("capch", bottom_net, x - 0.1, y - 1.75)
        self.box(TOPMETAL1, x + 3.5, y + 1.0, x + 5.14, y - 2.93)
        self.box(TOPVIA1, x + 4.11, y - 2.51, x + 4.53, y - 2.09)
        self.box(METAL5, x + 3.8, y - 2.9, x + 4.84, y - 1.6)
        self.via4(x + 4.32, y - 1.85)
        self.drop4("capch", top_net, x + 4.32, y - 1.85)

    # Transistors

    def mos_cell(self, kind, w, l, ng):
        """The kit's PCell, its strip centres and its finger edges."""
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                         for p in cell.polygons if (p.layer, p.datatype) == METAL1})
        fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in cell.polygons if (p.layer, p.datatype) == POLY})
        if len(strips) != ng + 1 or len(fingers) != ng:
            raise RuntimeError(f"{cell.name}: {len(strips)} strips and {len(fingers)} fingers")
        return cell, strips, fingers

    def mos(self, kind, x, y, w, l, ng, d, g, s, rail, channel, gate_channel, flip=False, joined=False):
        """One kit MOS with its source and drain strips dropped south and its gate north.

        A joined device leaves its last strip for the row to join to the next device.
        """
        cell, strips, fingers = self.mos_cell(kind, w, l, ng)
        width = strips[-1] + 0.15
        if flip:
            self.place(cell, x, y, mirrored_width=width)
            strips = [round(width - strip, 3) for strip in strips]
            fingers = [(round(width - right, 3), round(width - left, 3)) for left, right in fingers]
        else:
            self.place(cell, x, y)
        finger = w / ng
        top = y + finger

        # Join the fingers at a gate contact
        if ng == 1:
            gate_x = x + (fingers[0][0] + fingers[0][1]) / 2
        else:
            gate_x = x + strips[ng // 2]
        pad = max(l, 0.3) / 2 if ng == 1 else 0
        low = min(min(edge) for edge in fingers)
        high = max(max(edge) for edge in fingers)
        self.box(POLY, x + low if ng > 1 else gate_x - pad, top + 0.18,
                 x + high if ng > 1 else gate_x + pad, top + 0.48)
        self.box(CONT, gate_x - 0.08, top + 0.25, gate_x + 0.08, top + 0.41)
        self.box(METAL1, gate_x - 0.18, top + 0.2, gate_x + 0.18, top + 0.46)

        # Tie a dummy's gate and strips to the rail
        if g == rail and d == rail and s == rail:
            self.box(METAL1, x + strips[0] - 0.08, top + 0.2, gate_x + 0.18, top + 0.46)
            self.box(METAL1, x + strips[0] - 0.08, top - 0.1, x + strips[0] + 0.08, top + 0.46)
        else:
            self.box(VIA1, gate_x - 0.095, top + 0.235, gate_x + 0.095, top + 0.425)
            self.drop(gate_channel, g, gate_x, top + 0.33)

        # Take each strip to the rail or down to its track
        self.strip_nets = []
        for index, strip in enumerate(strips):
            net = s if index % 2 == 0 else d
            strip_x = x + strip
            self.strip_nets.append((strip_x, net))
            if joined and index == len(strips) - 1:
                continue
            if net == rail:
                self.box(METAL1, strip_x - 0.08, y - 0.6, strip_x + 0.08, y + 0.1)
            else:
                self.via1(strip_x, y + 0.145)
                self.drop(channel, net, strip_x, y + 0.145)
        return x + width

    def row_width(self, kind, devices):
        widths = [self.mos_cell(kind, w, l, ng)[1][-1] + 0.15 for _, w, l, ng, *_ in devices]
        return sum(widths) + GAP * (len(widths) - 1)

    def row(self, kind, x, y, devices, rail, channel, gate_channel, flip_from=None, joined=()):
        """Devices left to right, bottoms aligned at y; those from flip_from on are mirrored.

        A device named in joined meets the next device's first strip on Metal1 with its last.
        """
        bridge = None
        for index, (name, w, l, ng, d, g, s) in enumerate(devices):
            flip = flip_from is not None and index >= flip_from
            x = self.mos(kind, x, y, w, l, ng, d, g, s, rail, channel, gate_channel, flip,
                         joined=name in joined) + GAP
            if bridge:
                (left_x, left_net), (right_x, right_net) = bridge, self.strip_nets[0]
                if left_net != right_net:
                    raise RuntimeError(f"{name} joins {right_net} to {left_net}")
                self.box(METAL1, left_x - 0.08, y, right_x + 0.08, y + 0.29)
            bridge = self.strip_nets[-1] if name in joined else None
        if bridge:
            raise RuntimeError("the last device of a row has no neighbour to join")
        return x - GAP

    def tie_rail(self, kind, x0, x1, y):
        """Substrate or well tie under a row, top edge at y."""
        self.box(ACTIV, x0, y - 0.6, x1, y)
        if kind == "ptap":
            self.box(PSD, x0 - 0.03, y - 0.63, x1 + 0.03, y + 0.03)
        count = int((x1 - x0 - 0.14) // 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for index in range(count):
            cx = start + index * 0.36
            self.box(CONT, cx - 0.08, y - 0.38, cx + 0.08, y - 0.22)


def main():
    core = Core()
    left = 13.0

    # Storage capacitors, dummies at the ends
    caps = [("vss", "vss"), ("lp", "amp_p"), ("ln", "amp_n"), ("ln", "amp_n"), ("lp", "amp_p"), ("vss", "vss")]
    cap_y = 0.0
    bottom = core.channel("capch", cap_y - 3.2, ["lp", "amp_p", "vss", "vdd", "amp_n", "ln"])
    cmim = core.pcell("cmim", w="5.72u", l="5.72u")
    for index, (top_net, bottom_net) in enumerate(caps):
        x = left + 0.6 + 8.0 * index
        core.place(cmim, x, cap_y)
        core.cap_drops(x, cap_y, top_net, bottom_net)

    # Preamplifier mirror and input pair
    # A supply track keeps gate_p off the last plate track (ln) of the capacitor channel, because
    # the plate's reset step at every store start coupled into gate_p and depended on the last input.
    bottom = core.channel("agate", bottom, ["vss", "gate_p", "ibias", "gate_n", "vss.2"])
    row_y = bottom - 5.8
    # Give amp_p and amp_n the same neighbours, because the latch kicks both plates alike at the
    # strobe and any difference in their load turns the kick into offset that the store never sees.
    sd_bottom = core.channel("asd", row_y - 1.5, ["ibias", "vss.2", "amp_n", "tail", "amp_p", "vss"])
    right_a = core.row("nmos", left, row_y, [
        ("MT1", 10, 2, 2, "tail", "ibias", "vss"),
        ("MT2", 10, 2, 2, "tail", "ibias", "vss"),
        ("MD", 10, 2, 2, "ibias", "ibias", "vss"),
        ("MT3", 10, 2, 2, "tail", "ibias", "vss"),
        ("MT4", 10, 2, 2, "tail", "ibias", "vss"),
        ("dummy", 5, 0.5, 2, "vss", "vss", "vss"),
        ("M1A", 5, 0.5, 2, "amp_n", "gate_p", "tail"),
        ("M2A", 5, 0.5, 2, "amp_p", "gate_n", "tail"),
        ("M2B", 5, 0.5, 2, "amp_p", "gate_n", "tail"),
        ("M1B", 5, 0.5, 2, "amp_n", "gate_p", "tail"),
        ("dummy", 5, 0.5, 2, "vss", "vss", "vss"),
    ], "vss", "asd", "agate", flip_from=8)
    rails = [("ptap", left, right_a, row_y - 0.6)]
    bottom = sd_bottom

    # Place the switches at the left and centre the latch on its spines.
    # The right half of the latch mirrors the left with p and n swapped.
    switches_n = [
        ("MAN", 1, 0.13, 1, "gate_p", "phi_a", "vin"),
        ("MCN", 1, 0.13, 1, "tap", "phi_c2", "gate_p"),
        ("MAND", 1, 0.13, 1, "gate_n", "vss", "vin"),
        ("MRN", 1, 0.13, 1, "tap", "vdd", "gate_n"),
        ("MEN", 2, 0.13, 1, "amp_p", "phi_e", "amp_n"),
        ("MPN", 0.5, 0.13, 1, "lp", "phi_c1", "vcml"),
        ("MNN", 0.5, 0.13, 1, "ln", "phi_c1", "vcml"),
    ]
    latch_n = [
        ("M17", 1, 0.13, 1, "outn", "buf_n", "vss"),
        ("M15", 0.5, 0.13, 1, "buf_n", "node_n", "vss"),
        ("dummy", 3, 0.3, 1, "vss", "vss", "vss"),
        ("M1A", 3, 0.3, 1, "mid_n", "lp", "ltail"),
        ("M2A", 3, 0.3, 1, "mid_p", "ln", "ltail"),
        ("M2B", 3, 0.3, 1, "mid_p", "ln", "ltail"),
        ("M1B", 3, 0.3, 1, "mid_n", "lp", "ltail"),
        ("M3A", 1, 0.3, 1, "node_n", "node_p", "mid_n"),
        ("M4A", 1, 0.3, 1, "node_p", "node_n", "mid_p"),
        ("M4B", 1, 0.3, 1, "node_p", "node_n", "mid_p"),
        ("M3B", 1, 0.3, 1, "node_n", "node_p", "mid_n"),
        ("MT", 1, 0.13, 1, "ltail", "phi_l", "vss"),
        ("M4C", 1, 0.3, 1, "node_p", "node_n", "mid_p"),
        ("M3C", 1, 0.3, 1, "node_n", "node_p", "mid_n"),
        ("M3D", 1, 0.3, 1, "node_n", "node_p", "mid_n"),
        ("M4D", 1, 0.3, 1, "node_p", "node_n", "mid_p"),
        ("M2C", 3, 0.3, 1, "mid_p", "ln", "ltail"),
        ("M1C", 3, 0.3, 1, "mid_n", "lp", "ltail"),
        ("M1D", 3, 0.3, 1, "mid_n", "lp", "ltail"),
        ("M2D", 3, 0.3, 1, "mid_p", "ln", "ltail"),
        ("dummy", 3, 0.3, 1, "vss", "vss", "vss"),
        ("M11", 0.5, 0.13, 1, "buf_p", "node_p", "vss"),
        ("M13", 1, 0.13, 1, "outp", "buf_p", "vss"),
    ]
    switches_p = [
        ("MAP", 2, 0.13, 1, "gate_p", "phi_ab", "vin"),
        ("MCP", 2, 0.13, 1, "tap", "phi_c2b", "gate_p"),
        ("MAPD", 2, 0.13, 1, "gate_n", "vdd", "vin"),
        ("MRP", 2, 0.13, 1, "tap", "vss", "gate_n"),
        ("MEP", 4, 0.13, 1, "amp_p", "phi_eb", "amp_n"),
        ("MPP", 1, 0.13, 1, "lp", "phi_c1b", "vcml"),
        ("MNP", 1, 0.13, 1, "ln", "phi_c1b", "vcml"),
    ]
    latch_p = [
        ("M18", 2, 0.13, 1, "outn", "buf_n", "vdd"),
        ("M16", 1, 0.13, 1, "buf_n", "node_n", "vdd"),
        ("M5A", 1, 0.25, 1, "node_n", "node_p", "vdd"),
        ("M6A", 1, 0.25, 1, "node_p", "node_n", "vdd"),
        ("M9", 1, 0.13, 1, "mid_n", "phi_l", "vdd"),
        ("M7", 1, 0.13, 1, "node_n", "phi_l", "vdd"),
        ("M8", 1, 0.13, 1, "node_p", "phi_l", "vdd"),
        ("M10", 1, 0.13, 1, "mid_p", "phi_l", "vdd"),
        ("M5B", 1, 0.25, 1, "node_n", "node_p", "vdd"),
        ("M6B", 1, 0.25, 1, "node_p", "node_n", "vdd"),
        ("M12", 1, 0.13, 1, "buf_p", "node_p", "vdd"),
        ("M14", 2, 0.13, 1, "outp", "buf_p", "vdd"),
    ]
    axis = snap(max(left + core.row_width("nmos", switches_n) + 2.0 + core.row_width("nmos", latch_n) / 2,
               left + core.row_width("pmos", switches_p) + 2.0 + core.row_width("pmos", latch_p) / 2))

    # Switches and latch, NMOS
    # Each track order reads the same from both ends with p and n swapped, and the floating
    # plates (lp, ln) lie between their own preamplifier outputs, vcml and a supply shield,
    # because a latch node beside a plate kicked it at reset and the store kept the kick.
    bottom = core.channel("ngate", bottom, ["phi_a", "phi_c2", "phi_e", "phi_c1", "vss", "buf_n", "node_n",
                                            "phi_l", "node_p", "buf_p", "vdd", "", "lp", "", "vss.2", "", "ln", "",
                                            "vdd.2"])
    row_y = bottom - 3.8
    # Supply tracks keep vin off gate_p in both switch channels, because a step of vin late in the
    # store coupled through the neighbouring tracks into the stored offset.
    sd_bottom = core.channel("nsd", row_y - 1.5, ["vin", "vss.2", "outn", "buf_n", "mid_n", "node_n", "ltail", "node_p", "mid_p",
                                                  "buf_p", "outp", "vss", "gate_p", "amp_p", "lp",
                                                  "", "vcml", "", "ln", "amp_n", "gate_n", "vdd.2", "tap", "vdd"])
    # MNN and MNP are mirrored, so each plate strip lies between the other plate and vcml
    core.row("nmos", left, row_y, switches_n, "vss", "nsd", "ngate", flip_from=6, joined=("MAN", "MAND"))
    latch_x = snap(axis - core.row_width("nmos", latch_n) / 2)
    right_n = core.row("nmos", latch_x, row_y, latch_n, "vss", "nsd", "ngate", flip_from=12)
    rails.append(("ptap", left, right_n, row_y - 0.6))
    bottom = sd_bottom

    # Switches and latch, PMOS
    bottom = core.channel("pgate", bottom, ["phi_ab", "phi_c2b", "phi_eb", "phi_c1b", "vss", "buf_n", "node_n",
                                            "phi_l", "node_p", "buf_p", "vdd"])
    row_y = bottom - 4.8
    sd_bottom = core.channel("psd", row_y - 1.5, ["vin", "vss.2", "outn", "buf_n", "mid_n", "node_n", "node_p", "mid_p", "buf_p",
                                                  "outp", "vss", "gate_p", "amp_p", "lp", "", "vcml",
                                                  "", "ln", "amp_n", "gate_n", "vdd.2", "tap", "vdd"])
    core.row("pmos", left, row_y, switches_p, "vdd", "psd", "pgate", flip_from=6, joined=("MAP", "MAPD"))
    latch_x = snap(axis - core.row_width("pmos", latch_p) / 2)
    right_p = core.row("pmos", latch_x, row_y, latch_p, "vdd", "psd", "pgate", flip_from=6)
    rails.append(("ntap", left, right_p, row_y - 0.6))
    core.box(NWELL, left - 0.6, row_y - 1.5, right_p + 0.6, row_y + 4.8)
    core.box(PSD, left - 0.18, row_y - 0.3, right_p + 0.18, row_y + 4.3)
    bottom = sd_bottom

    # Supply straps and tie rails
    vss_x = -1.0
    vdd_x = max(right_a, right_n, right_p, left + 48.6) + 1.0
    for kind, x0, x1, y in rails:
        core.tie_rail(kind, x0, x1, y)
        strap_x = vss_x if kind == "ptap" else vdd_x
        core.box(METAL1, min(x0, strap_x - 0.3), y - 0.6, max(x1, strap_x + 0.3), y)
        core.via1(strap_x, y - 0.3)
    vss_low = min(y for net, y in core.psd.items() if net.startswith("vss"))
    vdd_low = min(y for net, y in core.psd.items() if net.startswith("vdd"))
    core.box(METAL2, vss_x - 0.3, vss_low - 0.3, vss_x + 0.3, core.capch["vss"] + 0.3)
    core.box(METAL2, vdd_x - 0.3, vdd_low - 0.3, vdd_x + 0.3, core.capch["vdd"] + 0.3)
    for channel in ("capch", "agate", "asd", "ngate", "nsd", "pgate", "psd"):
        for net, x in (("vss", vss_x), ("vss.2", vss_x), ("vdd", vdd_x), ("vdd.2", vdd_x)):
            if net in getattr(core, channel):
                core.via2(x, getattr(core, channel)[net])
                core.reach(channel, net, x)

    # Load resistors, interleaved between dummies
    loads = core.pcell("rppd", w="1u", l="64u", b="0")
    res_x = vdd_x + 1.5
    res_y = core.capch["vdd"] - 0.8 - 64.28
    for index, top_net in enumerate(["vss", "vdd", "vdd", "amp_p", "amp_n", "vss"]):
        x = res_x + 2.0 * index
        core.place(loads, x, res_y)
        core.via1(x + 0.5, res_y + 64.28)
        core.drop("capch", top_net, x + 0.5, res_y + 64.28)
        if top_net == "vss":
            core.via1(x + 0.5, res_y - 0.28)
            core.box(METAL2, x + 0.4, res_y - 0.28, x + 0.6, res_y + 64.28)

    # Join the halves at the bottom, load_n on Metal2 and load_p on Metal1
    core.via1(res_x + 2.5, res_y - 0.28)
    core.via1(res_x + 8.5, res_y - 0.28)
    core.box(METAL2, res_x + 2.5, res_y - 0.38, res_x + 8.5, res_y - 0.18)
    core.box(METAL1, res_x + 4.5, res_y - 0.43, res_x + 6.5, res_y - 0.13)

    # Spines of the preamplifier at the left, each group mirrored about its middle
    preamp = ["vin", "", "tap", "gate_p", "amp_p", "lp", "", "vcml", "", "ln", "amp_n", "gate_n", "ibias"]
    for index, net in enumerate(preamp):
        if not net:
            continue
        channels = [name for name in ("capch", "agate", "asd", "ngate", "nsd", "pgate", "psd")
                    if net in getattr(core, name)]
        core.spine(SPINE_PITCH * index, net, channels)

    # Spines of the latch on its axis
    latch = ["outn", "buf_n", "mid_n", "node_n", "phi_l", "node_p", "mid_p", "buf_p", "outp"]
    for index, net in enumerate(latch):
        channels = [name for name in ("ngate", "nsd", "pgate", "psd") if net in getattr(core, name)]
        core.spine(axis + SPINE_PITCH * (index - 4), net, channels)

    # Run the supply tracks the whole length of their channels, as shields
    for channel, nets in core.drops.items():
        ends = [x for xs in nets.values() for x in xs]
        for net in ("vss", "vss.2", "vdd", "vdd.2"):
            if net in nets:
                core.reach(channel, net, min(ends))
                core.reach(channel, net, max(ends))
    core.tracks()

    # Port labels
    core.label(METAL2, "vss", vss_x, core.capch["vss"])
    core.label(METAL2, "vdd", vdd_x, core.capch["vdd"])
    for channel, net in [("nsd", "vin"), ("nsd", "tap"), ("agate", "ibias"), ("nsd", "vcml"),
                         ("ngate", "phi_l"), ("ngate", "phi_a"), ("pgate", "phi_ab"), ("ngate", "phi_c2"),
                         ("pgate", "phi_c2b"), ("ngate", "phi_c1"), ("pgate", "phi_c1b"), ("ngate", "phi_e"),
                         ("pgate", "phi_eb"), ("nsd", "outp"), ("nsd", "outn")]:
        core.label(METAL3, net, min(core.drops[channel][net]), getattr(core, channel)[net])

    OUT.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(str(OUT))
    print("layout written to", OUT)


if __name__ == "__main__":
    sys.exit(main())
