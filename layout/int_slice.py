# int_slice layout: rows of kit PCells with a routing channel between each pair of rows
#
# Run with $PYTHON_EXE layout/int_slice.py [out.gds]; writes build/gds/int_slice.gds by default.
# Every device terminal leaves its row as a metal2 drop (downwards) or a metal4 drop (upwards) and
# lands on its net's own metal3 track in the channel. A net that reaches more than one channel, and
# every port, also gets a metal4 spine to the right of the rows, where the port label sits.
import math
import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUT = sys.argv[-1] if sys.argv[-1].endswith(".gds") else "build/gds/int_slice.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("int_slice")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PIN_LAYERS = {"m4": (50, 2)}
TEXT_LAYERS = {"m4": (50, 25)}

TRACK_PITCH = 0.6
SPINE_PITCH = 0.7
DEVICE_GAP = 1.6
# The op-amp's signal nets and its common-mode loops' nets: each track and spine of these keeps a
# free pitch on either side, so that a long parallel run couples little into its neighbour (a p-n
# pair at the least spacing counts twice in the differential loop, and side by side the CM nets
# couple the output CM loop to the first stage's).
SIGNAL_NETS = {"ip", "in", "out_p", "out_n", "fb_p", "fb_n", "d1p", "d1n", "zp", "zn", "cp", "cn",
               "ep", "en", "sum_p", "sum_n", "cm1", "cm2", "cmx", "cmy", "tcm", "cmc_out", "cmc_in"}
# The gate drivers' nets and the switch gates switch in pairs of opposite sense, so a pair side by
# side counts its coupling twice: at the least spacing that made each driver stage 40 % slower than
# on the schematic. They keep the same free pitch.
DRIVER_NODES = ("in_b", "in_d", "dx", "dy", "gx", "gy", "leg_x", "leg_y")
DRIVER_NETS = [f"{prefix}_{name}" for prefix in ("en", "rs") for name in DRIVER_NODES] + ["ens", "ensb", "rss", "rssb", "clk_b"]
SPACE = 1


def slots(net):
    """pitches that a track or spine of this net takes"""
    return 1 + 2 * SPACE if net in SIGNAL_NETS or net in DRIVER_NETS else 1


def place_in_line(nets, start, pitch):
    """centre of each net's track, in order, with the free pitches of the signal nets"""
    places, position = {}, start
    for net in nets:
        places[net] = position + (slots(net) - 1) / 2 * pitch
        position += slots(net) * pitch
    return places, position - start


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def via(cell, lower, x, y):
    """one via between metal lower and lower + 1, with its landing pads"""
    name = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}[lower]
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, lower + 1):
        half = 0.15 if metal == 1 else 0.25  # 0.15 um2, the least metal2 to metal4 area
        box(cell, f"m{metal}", x - half, y - 0.15, x + half, y + 0.15)


def stack(cell, low, high, x, y):
    for metal in range(low, high):
        via(cell, metal, x, y)


class Row:
    """a row of devices, drawn in its own cell from x = 0 and y = 0 upwards"""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.x = 0.0
        self.pins = []  # (net, x, y, "down" or "up")
        self.height = 0.0
        self.wells = []
        self.devices = 0

    def pin(self, net, x, y, direction):
        self.pins.append((net, x, y, direction))

    def place(self, child, x, y, rotation=0, mirror=False):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))

    def advance(self, width):
        self.x += width + DEVICE_GAP

    def tap(self, net, well):
        """substrate or well tap beside the next device"""
        x = self.x
        self.place(pcell("ntap1" if well else "ptap1", {"w": "0.6u", "l": "2u"}), x, 0.5)
        via(self.cell, 1, x + 0.3, 0.8)
        self.pin(net, x + 0.3, 0.8, "down")
        self.x += 0.6 + 1.0

    def mos(self, kind, w, l, ng, drain, gate, source, bulk=None, source_up=False):
        """sources strapped on metal2 below, drains above, gates tied by poly and metal1 over the top;
        source_up takes the source strap up to the channel above the row, beside the device"""
        if bulk:
            self.tap(bulk, kind.startswith("pmos"))
        device = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        x0, y0 = self.x, 0.6
        self.place(device, x0, y0)
        finger = w / ng
        strips = sorted(s.center().x for s in shapes_of(device, "m1") if s.height() > finger - 0.01)
        strips = sorted(set(round(s, 3) for s in strips))
        gates = sorted(shapes_of(device, "poly"), key=lambda s: s.left)
        gates = [g for g in gates if g.height() > finger]
        gates = [g for index, g in enumerate(gates) if index == 0 or abs(g.left - gates[index - 1].left) > 0.01]
        top_y = y0 + math.floor(finger / 0.005 + 1e-6) * 0.005  # the PCell cuts a finger of w / ng down to the grid
        bar = top_y + 0.32
        gate_left, gate_right = x0 + gates[0].left, x0 + gates[-1].right
        right = x0 + strips[-1] + 0.9
        box(self.cell, "poly", gate_left - 0.1, top_y + 0.18, gate_right + 0.1, bar + 0.34)
        for finger_poly in gates:
            centre = x0 + finger_poly.center().x
            box(self.cell, "cont", centre - 0.08, bar + 0.09, centre + 0.08, bar + 0.25)
        box(self.cell, "m1", gate_left - 0.1, bar, right + 0.15, bar + 0.34)
        stack(self.cell, 1, 4, right, bar + 0.17)
        self.pin(gate, right, bar + 0.17, "up")
        source_strips = [x0 + s for s in strips[0::2]]
        drain_strips = [x0 + s for s in strips[1::2]]
        low, high = y0 + 0.2, top_y - 0.2
        if finger < 1.0:
            # A narrow finger has no room for both straps, so its source leaves sideways on metal1.
            assert ng == 1, "a narrow device is drawn with one finger"
            low = y0 + finger / 2
            source_strips = [source_strips[0] - 0.45]
            box(self.cell, "m1", source_strips[0] - 0.15, low - 0.15, x0 + strips[0], low + 0.15)
        elif source_up:
            # the strap runs on to the left of the device, where its drop clears the drain's
            box(self.cell, "m2", source_strips[0] - 0.6, low - 0.15, source_strips[0], low + 0.15)
        for x in source_strips:
            via(self.cell, 1, x, low)
        for x in drain_strips:
            via(self.cell, 1, x, high)
        box(self.cell, "m2", source_strips[0] - 0.15, low - 0.15, source_strips[-1] + 0.15, low + 0.15)
        box(self.cell, "m2", drain_strips[0] - 0.15, high - 0.15, drain_strips[-1] + 0.15, high + 0.15)
        if source_up:
            exit_x = source_strips[0] if finger < 1.0 else source_strips[0] - 0.45
            stack(self.cell, 2, 4, exit_x, low)
            self.pin(source, exit_x, low, "up")
        else:
            self.pin(source, source_strips[0], low, "down")
        stack(self.cell, 2, 4, drain_strips[0], high)
        self.pin(drain, drain_strips[0], high, "up")
        self.height = max(self.height, bar + 0.6)
        if kind.startswith("pmos"):
            self.wells.append((x0 - 2.2, y0 - 0.8, right + 0.6, top_y + 0.8))
        self.advance(right + 0.3 - x0)

    def npn(self, collector, base, emitter):
        device = pcell("npn13G2", {"Nx": 1})
        x, y = self.x + 3.35, 3.4
        self.place(device, x, y)
        via(self.cell, 1, x + 0.55, y - 1.19)
        self.pin(base, x + 0.55, y - 1.19, "down")
        stack(self.cell, 1, 4, x + 0.55, y + 1.13)
        self.pin(collector, x + 0.55, y + 1.13, "up")
        stack(self.cell, 2, 4, x - 0.55, y)
        self.pin(emitter, x - 0.55, y, "up")
        self.height = max(self.height, 7.2)
        self.x += 5.0

    def resistor(self, kind, w, segments, length, first, last):
        """a chain of straight segments joined alternately at top and bottom"""
        pitch = w + 1.2
        y0 = 0.9
        for index in range(segments):
            x = self.x + index * pitch
            self.place(pcell(kind, {"w": f"{w}u", "l": f"{length}u"}), x, y0)
            if index + 1 < segments:
                y = y0 + length + 0.28 if index % 2 == 0 else y0 - 0.28
                box(self.cell, "m1", x + 0.02, y - 0.15, x + pitch + w - 0.02, y + 0.15)
        centre = self.x + w / 2
        via(self.cell, 1, centre, y0 - 0.28)
        self.pin(first, centre, y0 - 0.28, "down")
        end = self.x + (segments - 1) * pitch + w / 2
        if segments % 2:
            stack(self.cell, 1, 4, end, y0 + length + 0.28)
            self.pin(last, end, y0 + length + 0.28, "up")
        else:
            via(self.cell, 1, end, y0 - 0.28)
            self.pin(last, end, y0 - 0.28, "down")
        self.height = max(self.height, y0 + length + 0.8)
        self.advance(segments * pitch)

    def capacitor(self, side, top_plate, bottom_plate):
        """MIM with its bottom plate (metal5) tapped below and its top plate (TopMetal1) above"""
        x, y = self.x + 0.6, 2.0
        capacitor = pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        self.place(capacitor, x, y)
        box(self.cell, "m5", x + 0.5, y - 1.6, x + 1.5, y)
        stack(self.cell, 2, 5, x + 1.0, y - 1.2)
        self.pin(bottom_plate, x + 1.0, y - 1.2, "down")
        plate = shapes_of(capacitor, "tm1")[0]
        tab = x + plate.right - 1.94
        box(self.cell, "tm1", tab, y + plate.top - 0.8, tab + 1.64, y + side + 2.6)
        box(self.cell, "topvia1", tab + 0.61, y + side + 1.6, tab + 1.03, y + side + 2.02)
        box(self.cell, "m5", tab + 0.42, y + side + 1.2, tab + 1.22, y + side + 2.42)
        stack(self.cell, 4, 5, tab + 0.82, y + side + 1.81)
        self.pin(top_plate, tab + 0.82, y + side + 1.81, "up")
        self.height = max(self.height, y + side + 2.8)
        self.advance(side + 3.0)

    def finish(self):
        if self.wells:
            box(self.cell, "nwell", min(w[0] for w in self.wells), min(w[1] for w in self.wells),
                max(w[2] for w in self.wells), max(w[3] for w in self.wells))


# Nets of the gate drivers and their switch gates run to lanes beside the drivers, not to the spines:
# a run to the far side of the slice costs the small driver nodes about 100 fF each.
LANES = {}


def lanes(rows, nets):
    """a block of vertical metal4 lanes, one a net, across the given rows"""
    x0 = max(row.x for row in rows)
    places, width = place_in_line(nets, x0, SPINE_PITCH)
    LANES.update(places)
    for row in rows:
        row.x = x0 + width + DEVICE_GAP


# Retiming stage of each gate driver, as in cells/int_slice.sp, in three groups along a pair of rows:
# the forced next state, the master (open while clk is low) with its hold gates, and the slave of
# clocked inverters whose outputs in_b and in_d drive the two sides, with its hold gates.
# (kind, w, ng, drain, gate, source); nets that retiming() does not map to a pin are the driver's own.
NEXT_STATE = [
    ("p", 2, 1, "next_raw_b", "clear_n", "vddd"), ("p", 2, 1, "next_raw_b", "in", "vddd"),
    ("p", 3, 1, "next", "set_n", "vddd"), ("p", 3, 1, "next", "next_raw_b", "vddd"),
    ("p", 4, 1, "next_b", "next", "vddd"),
    ("n", 2, 1, "next_raw_b", "in", "na"), ("n", 2, 1, "na", "clear_n", "vss"),
    ("n", 3, 1, "next", "next_raw_b", "nr"), ("n", 3, 1, "nr", "set_n", "vss"),
    ("n", 2, 1, "next_b", "next", "vss"),
]
MASTER = [
    ("p", 6, 1, "pm1", "next_b", "vddd"), ("p", 6, 1, "master", "clk", "pm1"),
    ("p", 6, 1, "pb1", "next", "vddd"), ("p", 6, 1, "master_b", "clk", "pb1"),
    ("p", 0.3, 1, "phm", "master_b", "vddd"), ("p", 0.3, 1, "phm", "set_n", "vddd"),
    ("p", 0.3, 1, "master", "clk_b", "phm"),
    ("p", 0.3, 1, "phb", "master", "vddd"), ("p", 0.3, 1, "phb", "clear_n", "vddd"),
    ("p", 0.3, 1, "master_b", "clk_b", "phb"),
    ("n", 3, 1, "master", "clk_b", "nm1"), ("n", 3, 1, "nm1", "next_b", "vss"),
    ("n", 3, 1, "master_b", "clk_b", "nb1"), ("n", 3, 1, "nb1", "next", "vss"),
    ("n", 0.3, 1, "master", "clk", "nhm2"), ("n", 0.3, 1, "nhm2", "master_b", "nhm1"),
    ("n", 0.3, 1, "nhm1", "set_n", "vss"),
    ("n", 0.3, 1, "master_b", "clk", "nhb2"), ("n", 0.3, 1, "nhb2", "master", "nhb1"),
    ("n", 0.3, 1, "nhb1", "clear_n", "vss"),
]
SLAVE = [
    ("p", 16, 4, "px1", "master", "vddd"), ("p", 16, 4, "in_b", "clk_b", "px1"),
    ("p", 16, 4, "in_d", "clk_b", "py1"), ("p", 16, 4, "py1", "master_b", "vddd"),
    ("p", 0.3, 1, "phx", "in_d", "vddd"), ("p", 0.3, 1, "phx", "clear_n", "vddd"),
    ("p", 0.3, 1, "in_b", "clk", "phx"),
    ("p", 0.3, 1, "phy", "in_b", "vddd"), ("p", 0.3, 1, "phy", "set_n", "vddd"),
    ("p", 0.3, 1, "in_d", "clk", "phy"),
    ("n", 8, 2, "nx1", "master", "vss"), ("n", 8, 2, "in_b", "clk", "nx1"),
    ("n", 8, 2, "in_d", "clk", "ny1"), ("n", 8, 2, "ny1", "master_b", "vss"),
    ("n", 0.3, 1, "in_b", "clk_b", "nhx2"), ("n", 0.3, 1, "nhx2", "in_d", "nhx1"),
    ("n", 0.3, 1, "nhx1", "clear_n", "vss"),
    ("n", 0.3, 1, "in_d", "clk_b", "nhy2"), ("n", 0.3, 1, "nhy2", "in_b", "nhy1"),
    ("n", 0.3, 1, "nhy1", "set_n", "vss"),
]
RAILS = {"vddd", "vss"}
TAP_EVERY = 6


def retiming_group(rows, devices, net, lane_after):
    """one group of the retiming stage on its pair of rows, then lanes for the nets that it ends.
    A source that is not a rail leaves upwards, so every own net lies in the two channels above the
    n row, and its lane never reaches the channel below, where the next row down has its drops."""
    n_row, p_row = rows
    for kind, w, ng, drain, gate, source in devices:
        row, model, bulk = (p_row, "pmos", "vddd") if kind == "p" else (n_row, "nmos", "vss")
        row.mos(model, w, 0.13, ng, net(drain), net(gate), net(source),
                bulk if row.devices % TAP_EVERY == 0 else None, source_up=source not in RAILS)
        row.devices += 1
    needed = []
    for name in lane_after:
        channels = {(index, direction) for index, row in enumerate(rows)
                    for pin_net, _, _, direction in row.pins if pin_net == net(name)}
        if len({index + (direction == "up") for index, direction in channels}) > 1:
            needed.append(net(name))
    if needed:
        lanes(list(rows), needed)


def retiming(prefix, rows, control, set_n, clear_n):
    """the retiming stage of one driver on its pair of rows, its slave last"""
    pins = {"in": control, "set_n": set_n, "clear_n": clear_n, "clk": "clk", "clk_b": "clk_b",
            "vddd": "vddd", "vss": "vss"}

    def net(name):
        return pins.get(name, f"{prefix}_{name}")

    retiming_group(rows, NEXT_STATE, net, ["na", "nr", "next_raw_b"])
    retiming_group(rows, MASTER, net, ["pm1", "pb1", "nm1", "nb1", "phm", "phb", "nhm1", "nhm2", "nhb1", "nhb2",
                                       "next", "next_b"])
    retiming_group(rows, SLAVE, net, ["px1", "py1", "nx1", "ny1", "phx", "phy", "nhx1", "nhx2", "nhy1", "nhy2",
                                      "master", "master_b"])


def switch_driver(rows, prefix, on, on_b):
    """the delay stages, legs and gate latch of a gate driver of cells/int_slice.sp: its latch nodes
    are the switch gates on and on_b; the retiming stage that makes in_b and in_d is drawn apart"""
    lv_n, lv_p, hv_n, hv_p = rows

    def net(name):
        return f"{prefix}_{name}"

    lv_n.resistor("rppd", 0.5, 1, 3, net("in_b"), net("dx"))
    lv_n.resistor("rppd", 0.5, 1, 3, net("in_d"), net("dy"))
    lv_p.mos("pmos", 16, 0.2, 3, net("gx"), net("dx"), "vddd", "vddd")
    lv_n.mos("nmos", 8, 0.2, 1, net("gx"), net("dx"), "vss", "vss")
    lv_p.mos("pmos", 16, 0.2, 3, net("gy"), net("dy"), "vddd", "vddd")
    lv_n.mos("nmos", 8, 0.2, 1, net("gy"), net("dy"), "vss", "vss")
    lv_p.mos("pmos", 24, 0.13, 6, net("leg_x"), net("gx"), "vddd", "vddd")
    lv_n.mos("nmos", 24, 0.13, 6, net("leg_x"), net("gx"), "vss", "vss")
    lv_p.mos("pmos", 24, 0.13, 6, net("leg_y"), net("gy"), "vddd", "vddd")
    lv_n.mos("nmos", 24, 0.13, 6, net("leg_y"), net("gy"), "vss", "vss")
    hv_n.mos("nmosHV", 30, 0.45, 6, on_b, "vbias", net("leg_x"), "vss")
    hv_n.mos("nmosHV", 30, 0.45, 6, on, "vbias", net("leg_y"), "vss")
    hv_p.mos("pmosHV", 12, 0.45, 3, on_b, on, "vdda", "vdda")
    hv_p.mos("pmosHV", 12, 0.45, 3, on, on_b, "vdda", "vdda")


# rows, bottom to top
caps = Row("caps")
integrating_low = Row("integrating_low")
integrating_high = Row("integrating_high")
resistors = Row("resistors")
tails = Row("tails")
pair_low = Row("pair_low")
pair_high = Row("pair_high")
cascodes = Row("cascodes")
loads = Row("loads")
switches_n = Row("switches_n")
switches_p = Row("switches_p")
driver_hv_n = Row("driver_hv_n")
driver_hv_p = Row("driver_hv_p")
driver_lv_n = Row("driver_lv_n")
driver_lv_p = Row("driver_lv_p")
retime_en_n = Row("retime_en_n")
retime_en_p = Row("retime_en_p")
retime_rs_n = Row("retime_rs_n")
retime_rs_p = Row("retime_rs_p")
rows = [caps, integrating_low, integrating_high, resistors, tails, pair_low, pair_high, cascodes, loads,
        switches_n, switches_p, driver_hv_n, driver_hv_p, driver_lv_n, driver_lv_p,
        retime_en_n, retime_en_p, retime_rs_n, retime_rs_p]

# integrating capacitors, four units a side in a common-centroid two-by-four array
for net_top, net_bottom in [("ip", "fb_n"), ("in", "fb_p"), ("in", "fb_p"), ("ip", "fb_n")]:
    integrating_low.capacitor(18.225, net_top, net_bottom)
for net_top, net_bottom in [("in", "fb_p"), ("ip", "fb_n"), ("ip", "fb_n"), ("in", "fb_p")]:
    integrating_high.capacitor(18.225, net_top, net_bottom)
caps.capacitor(40, "zp", "out_p")
caps.capacitor(40, "zn", "out_n")
caps.capacitor(8.2, "out_p", "cm2")
caps.capacitor(8.2, "out_n", "cm2")
caps.capacitor(6.8, "d1p", "cm1")
caps.capacitor(6.8, "d1n", "cm1")
caps.capacitor(18, "vbias", "vss")

# resistors; the long ones are folded into equal straight segments
resistors.tap("vss", False)
resistors.resistor("rppd", 4, 1, 3.4, "ep", "en")
resistors.resistor("rsil", 1, 4, 12.3, "d1p", "zsp")
resistors.resistor("rppd", 4, 1, 3.25, "zsp", "zp")
resistors.resistor("rsil", 1, 4, 12.3, "d1n", "zsn")
resistors.resistor("rppd", 4, 1, 3.25, "zsn", "zn")
resistors.resistor("rppd", 0.5, 13, 7.5, "d1p", "cm1")
resistors.resistor("rppd", 0.5, 13, 7.5, "d1n", "cm1")
resistors.resistor("rppd", 0.5, 13, 15, "out_p", "cm2")
resistors.resistor("rppd", 0.5, 13, 15, "out_n", "cm2")
resistors.resistor("rhigh", 0.5, 10, 11, "vbias", "vdda")

# tails, bias and common-mode amplifier
tails.mos("nmosHV", 10, 2, 2, "ibias", "ibias", "vss", "vss")
tails.mos("nmosHV", 40, 2, 8, "ep", "ibias", "vss", "vss")
tails.mos("nmosHV", 40, 2, 8, "en", "ibias", "vss", "vss")
tails.mos("nmosHV", 20, 2, 4, "tcm", "ibias", "vss", "vss")
tails.mos("nmosHV", 2, 2, 1, "d1p", "ibias", "vss", "vss")
tails.mos("nmosHV", 2, 2, 1, "d1n", "ibias", "vss", "vss")
tails.mos("nmosHV", 40, 1, 8, "cmx", "cm2", "tcm", "vss")
tails.mos("nmosHV", 40, 1, 8, "cmy", "vocm", "tcm", "vss")
tails.mos("nmosHV", 3.75, 0.5, 1, "cmc_out", "cmc_out", "vss", "vss")
tails.mos("nmosHV", 41.25, 0.5, 11, "out_p", "cmc_in", "vss", "vss")
tails.mos("nmosHV", 41.25, 0.5, 11, "out_n", "cmc_in", "vss", "vss")

# input pair, 24 npn13G2 a side, the halves interleaved in two rows
pair_low.tap("vss", False)
pair_high.tap("vss", False)
for index in range(24):
    first, second = ("p", "n") if index % 2 == 0 else ("n", "p")
    pair_low.npn(f"c{first}", f"i{first}", f"e{first}")
    pair_high.npn(f"c{second}", f"i{second}", f"e{second}")

# collector cascodes and first-stage loads, second stages
cascodes.mos("nmosHV", 50, 0.5, 10, "d1p", "vcas", "cp", "vss")
cascodes.mos("nmosHV", 50, 0.5, 10, "d1n", "vcas", "cn", "vss")
loads.mos("pmosHV", 100, 1, 20, "d1p", "cm1", "vdda", "vdda")
loads.mos("pmosHV", 100, 1, 20, "d1n", "cm1", "vdda", "vdda")
loads.mos("pmosHV", 165, 0.5, 30, "out_p", "d1p", "vdda", "vdda")
loads.mos("pmosHV", 165, 0.5, 30, "out_n", "d1n", "vdda", "vdda")
loads.mos("pmosHV", 10, 1, 2, "cmx", "cmx", "vdda", "vdda")
loads.mos("pmosHV", 10, 1, 2, "cmy", "cmy", "vdda", "vdda")
loads.mos("pmosHV", 15, 1, 3, "cmc_out", "cmx", "vdda", "vdda")

# steering and reset switches, mirrored about the middle
switches_n.mos("nmosHV", 16, 0.45, 4, "sum_p", "ens", "ip", "vss")
switches_n.mos("nmosHV", 16, 0.45, 4, "fb_n", "rssb", "ip", "vss")
switches_n.mos("nmosHV", 16, 0.45, 4, "fb_p", "rssb", "in", "vss")
switches_n.mos("nmosHV", 16, 0.45, 4, "sum_n", "ens", "in", "vss")
switches_p.mos("pmosHV", 32, 0.45, 8, "sum_p", "ensb", "ip", "vdda")
switches_p.mos("pmosHV", 32, 0.45, 8, "fb_n", "rss", "ip", "vdda")
switches_p.mos("pmosHV", 32, 0.45, 8, "fb_p", "rss", "in", "vdda")
switches_p.mos("pmosHV", 32, 0.45, 8, "sum_n", "ensb", "in", "vdda")

# Gate drivers, their clock inverter and cascode bias. The retiming stages of the two drivers lie in
# two pairs of rows above the delay stages, each with its slave last, next to the lanes that take in_b
# and in_d down to the delay stages of both drivers on their left, the steering driver's nearer.
retime_en = (retime_en_n, retime_en_p)
retime_rs = (retime_rs_n, retime_rs_p)
lv_rows = (driver_lv_n, driver_lv_p, driver_hv_n, driver_hv_p)
switch_driver(lv_rows, "rs", "rss", "rssb")
switch_driver(lv_rows, "en", "ens", "ensb")
driver_hv_n.mos("nmosHV", 2, 0.45, 2, "vbias", "vbias", "vddd", "vss")
retiming("en", retime_en, "ena", "ena_set_n", "ena_clear_n")
retiming("rs", retime_rs, "rst_n", "rst_set_n", "rst_clear_n")
retime_rs_p.mos("pmos", 12, 0.13, 3, "clk_b", "clk", "vddd", "vddd")
retime_rs_n.mos("nmos", 8, 0.13, 2, "clk_b", "clk", "vss", "vss")
lanes([switches_n, switches_p, *lv_rows, *retime_en, *retime_rs], DRIVER_NETS)

PORTS = ["sum_p", "sum_n", "out_p", "out_n", "fb_p", "fb_n", "cmc_out", "cmc_in", "ena", "rst_n", "clk",
         "ena_set_n", "ena_clear_n", "rst_set_n", "rst_clear_n", "vocm", "vcas", "ibias", "vdda", "vddd", "vss"]

for row in rows:
    row.finish()

# channels: channel k lies below row k; the last one lies above the top row
channels = [dict() for _ in range(len(rows) + 1)]
for index, row in enumerate(rows):
    for net, x, y, direction in row.pins:
        channel = index if direction == "down" else index + 1
        channels[channel].setdefault(net, []).append((index, x, y, direction))

spine_nets = sorted({net for channel in channels for net in channel
                     if sum(net in other for other in channels) > 1} | set(PORTS))
width = max(row.x for row in rows) + 2.0
spine_x, spines_width = place_in_line([net for net in spine_nets if net not in LANES], width, SPINE_PITCH)
spine_x.update({net: x for net, x in LANES.items() if net in spine_nets})

# stack rows and channels
y = 0.0
row_y = []
track_y = []
for index in range(len(rows) + 1):
    nets = sorted(channels[index])
    tracks, tracks_height = place_in_line(nets, y + 0.6, TRACK_PITCH)
    track_y.append(tracks)
    y += 1.2 + tracks_height
    if index < len(rows):
        row_y.append(y)
        top.insert(pya.DCellInstArray(rows[index].cell.cell_index(), pya.DTrans(0, False, 0, y)))
        y += rows[index].height + 0.6
height = y

# drops and tracks
for index, channel in enumerate(channels):
    for net, pins in channel.items():
        track = track_y[index][net]
        xs = []
        for row_index, x, pin_y, direction in pins:
            pin_y += row_y[row_index]
            if direction == "down":
                box(top, "m2", x - 0.15, track, x + 0.15, pin_y)
                via(top, 2, x, track)
            else:
                box(top, "m4", x - 0.15, pin_y, x + 0.15, track)
                via(top, 3, x, track)
            xs.append(x)
        if net in spine_x:
            xs.append(spine_x[net])
            via(top, 3, spine_x[net], track)
        box(top, "m3", min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15)

# spines and port labels
for net, x in spine_x.items():
    ys = [track_y[index][net] for index in range(len(channels)) if net in track_y[index]]
    if net in PORTS:
        # the op-amp's ports leave at the bottom edge, beside the op-amp, the others at the top
        edge = 0.6 if net in SIGNAL_NETS else height
        ys.append(edge - 0.6 if net in SIGNAL_NETS else edge)
        top.shapes(layout.layer(*PIN_LAYERS["m4"])).insert(pya.DBox(x - 0.15, edge - 0.6, x + 0.15, edge))
        top.shapes(layout.layer(*TEXT_LAYERS["m4"])).insert(pya.DText(net, x, edge - 0.3))
    box(top, "m4", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"int_slice: {width + spines_width:.1f} x {height:.1f} um, {len(spine_x)} spines, wrote {OUT}")
