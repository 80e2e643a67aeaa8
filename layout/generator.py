import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
M3_PIN, M3_TEXT = (30, 2), (30, 25)

# PITCHES
TRACK = 0.5          # M2 tracks over a row, M3 columns in the channel
SEGMENT_GAP = 1.0    # between two diffusions or resistor groups in a row
ROW_GAP = 0.6
RESISTOR_PITCH = 2.0
PORTS = ["VDD", "VSS", "VCTRL", "IGEN", "I1", "I2"]


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.tracks = {}  # net: [x_left, x_right, y, in the right stack]

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via3(self, x, y):
        self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(M4, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via4(self, x, y):
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(M5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# SEGMENTS
# A segment is one diffusion: strip nets left to right and one gate net per finger.
def segment(kind, width, length, strips, gates):
    assert len(strips) == len(gates) + 1
    return dict(kind=kind, width=width, length=length, strips=strips, gates=gates)


def dummy(kind, width, length):
    rail = "VDD" if kind == "pmos" else "VSS"
    return segment(kind, width, length, [rail, rail], [rail])


def paired(kind, width, length, pattern, drains, source, gates):
    """Two-finger units around their own drain, sources shared, e.g. 'ABBA'."""
    strips, gate_nets = [source], []
    for unit in pattern:
        strips += [drains[unit], source]
        gate_nets += [gates[unit] if isinstance(gates, dict) else gates] * 2
    return segment(kind, width, length, strips, gate_nets)


def crossed(kind, width, length, pattern, drains, source, gates):
    """Single fingers, neighbours of one device sharing a drain, e.g. 'ABBA'."""
    strips, gate_nets = [drains[pattern[0]]], []
    for i, unit in enumerate(pattern):
        gate_nets.append(gates[unit] if isinstance(gates, dict) else gates)
        if i % 2 == 0:
            strips.append(source)
        else:
            strips.append(drains[pattern[i + 1]] if i + 1 < len(pattern) else drains[unit])
    return segment(kind, width, length, strips, gate_nets)


def device(kind, width, length, drain, gate, source, fingers=1):
    """One device: fingers alternate source and drain."""
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return segment(kind, width / fingers, length, strips, [gate] * fingers)


def resistor(length, pieces, first, last, name):
    """A series rppd chain of an even number of pieces, both ends at the bottom.

    Pieces are rounded to 10 nm to stay on the drawing grid, so the sum may fall short by a
    few nm."""
    assert pieces % 2 == 0
    chain = []
    for i in range(pieces):
        bottom = first if i == 0 else last if i == pieces - 1 else f"{name}_B{(i + 1) // 2}"
        chain.append(dict(length=round(length / pieces, 2), bottom=bottom, top=f"{name}_T{i // 2}"))
    return chain


def interleave(chains, pattern):
    """Pairs of pieces in pattern order, e.g. {'o': rov, 'v': rv} and 'voov'."""
    order, taken = [], {key: 0 for key in chains}
    for key in pattern:
        order += chains[key][taken[key]:taken[key] + 2]
        taken[key] += 2
    assert all(taken[key] == len(chains[key]) for key in chains)
    return order


# ROWS
def track_rows(y0, nets, rail):
    """Track heights above a tap at y0: the rail on the tap, the others in order above it."""
    heights = {rail: y0 + 0.5}
    for i, net in enumerate([n for n in nets if n != rail]):
        heights[net] = y0 + 1.3 + TRACK * i
    return heights


def note_track(canvas, used, right):
    for net, points in used.items():
        for ty in sorted({p[1] for p in points}):
            xs = [p[0] for p in points if p[1] == ty]
            canvas.tracks.setdefault(net, []).append([min(xs) - 0.145, max(xs) + 0.145, ty, right])


def draw_row(canvas, x0, y0, segments, right, pmos=False):
    """Tap, S/D tracks, devices, gate contacts and gate tracks, bottom to top."""
    rail = "VDD" if pmos else "VSS"
    sd_nets = sorted({n for s in segments for n in s["strips"]})
    gate_nets = sorted({n for s in segments for n in s["gates"]})
    sd_y = track_rows(y0, sd_nets, rail)
    height = max(s["width"] for s in segments)
    yd = max(sd_y.values()) + 0.7
    gate_y = {net: yd + height + 0.95 + TRACK * i for i, net in enumerate(gate_nets)}

    x, used = x0, {}
    for seg in segments:
        w, length, n = seg["width"], seg["length"], len(seg["gates"])
        pitch = length + 0.38
        canvas.pcell(seg["kind"], {"w": f"{w * n:.3f}u", "l": f"{length}u", "ng": n}, x, yd)

        # Strips down to their tracks
        for i, net in enumerate(seg["strips"]):
            sx = x + 0.15 + i * pitch
            canvas.box(M1, sx - 0.08, sd_y[net], sx + 0.08, yd + 0.01)
            canvas.via1(sx, sd_y[net])
            used.setdefault(net, []).append((sx, sd_y[net]))

        # Gate contacts up to their tracks
        for i, net in enumerate(seg["gates"]):
            gx = x + 0.34 + i * pitch + length / 2
            half = max(length, 0.3) / 2
            top = yd + w
            canvas.box(GATPOLY, gx - length / 2, top, gx + length / 2, top + 0.48)
            canvas.box(GATPOLY, gx - half, top + 0.18, gx + half, top + 0.48)
            canvas.box(CONT, gx - 0.08, top + 0.25, gx + 0.08, top + 0.41)
            canvas.box(M1, gx - 0.13, top + 0.2, gx + 0.13, top + 0.46)
            canvas.box(M1, gx - 0.08, top + 0.3, gx + 0.08, gate_y[net])
            canvas.via1(gx, gate_y[net])
            used.setdefault(net, []).append((gx, gate_y[net]))
        x += n * pitch + 0.3 + SEGMENT_GAP

    # Tap under the rail track
    width = x - SEGMENT_GAP - x0
    canvas.pcell("ntap1" if pmos else "ptap1", {"w": f"{width:.2f}u", "l": "1u"}, x0, y0)
    taken = [p[0] for p in used.get(rail, [])]
    for vx in [x0 + 0.5 + 2.0 * k for k in range(int((width - 1.0) / 2.0) + 1)]:
        if all(abs(vx - t) > 0.45 for t in taken):
            canvas.via1(vx, y0 + 0.5)
            used.setdefault(rail, []).append((vx, y0 + 0.5))

    note_track(canvas, used, right)
    top = max(gate_y.values()) + 0.2 if gate_y else yd + height
    return top, width


def draw_resistors(canvas, x0, y0, groups, right):
    """Groups of vertical rppd pieces: tops joined in pairs on Metal1, bottoms down to tracks."""
    nets = sorted({p["bottom"] for pieces in groups for p in pieces})
    sd_y = {net: y0 + 0.5 + TRACK * i for i, net in enumerate(nets)}
    yd = max(sd_y.values()) + 1.0
    x, used, tallest = x0, {}, 0.0
    for pieces in groups:
        for i, piece in enumerate(pieces):
            ty = sd_y[piece["bottom"]]
            canvas.pcell("rppd", {"w": "1u", "l": f"{piece['length']:.3f}u", "b": "0"}, x, yd)
            canvas.box(M1, x + 0.42, ty, x + 0.58, yd - 0.13)
            canvas.via1(x + 0.5, ty)
            used.setdefault(piece["bottom"], []).append((x + 0.5, ty))
            if i % 2:
                top = yd + piece["length"]
                assert piece["length"] == pieces[i - 1]["length"] and piece["top"] == pieces[i - 1]["top"]
                canvas.box(M1, x - RESISTOR_PITCH + 0.02, top + 0.13, x + 0.98, top + 0.43)
            tallest = max(tallest, piece["length"])
            x += RESISTOR_PITCH
        x += 2.0
    note_track(canvas, used, right)
    return yd + tallest + 0.61, x - 3.0 - x0


def draw_channel(canvas, column, extra, stub):
    """Left tracks reach their columns on Metal2, right tracks on Metal4 from a stack at stub.

    The two stacks put tracks at the same heights, so the right ones change layer before they
    enter the channel."""
    for net, tracks in canvas.tracks.items():
        for x1, x2, ty, right in tracks:
            if net not in column:
                canvas.box(M2, x1, ty - 0.1, x2, ty + 0.1)
            elif right:
                canvas.box(M2, stub - 0.145, ty - 0.1, x2, ty + 0.1)
                canvas.via2(stub, ty)
                canvas.via3(stub, ty)
                canvas.box(M3, stub - 0.3, ty - 0.145, stub + 0.3, ty + 0.145)
                canvas.box(M4, column[net] - 0.145, ty - 0.1, stub + 0.145, ty + 0.1)
                canvas.via3(column[net], ty)
            else:
                canvas.box(M2, x1, ty - 0.1, column[net] + 0.145, ty + 0.1)
                canvas.via2(column[net], ty)
    for net, cx in column.items():
        ys = [t[2] for t in canvas.tracks.get(net, [])] + extra.get(net, [])
        canvas.box(M3, cx - 0.1, min(ys) - 0.145, cx + 0.1, max(max(ys), min(ys) + 0.5) + 0.145)


def lead(canvas, x1, x2, y):
    canvas.box(M4, min(x1, x2) - 0.145, y - 0.145, max(x1, x2) + 0.145, y + 0.145)


def draw_capacitor(canvas, x, y, size, top_net, bottom_net, column, extra, lift):
    """A MIM whose plates leave upwards, lift above its top, on Metal4 to their columns."""
    canvas.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)

    # Bottom plate
    by = y + size + 1.0 + lift
    canvas.box(M5, x + size - 4.0, y + size, x + size, by + 0.4)
    canvas.via4(x + size - 1.0, by)
    lead(canvas, x + size - 1.0, column[bottom_net], by)
    canvas.via3(column[bottom_net], by)
    extra.setdefault(bottom_net, []).append(by)

    # Top plate
    # It leaves on TopMetal1 and comes down beside the MIM, because the bottom plate takes all
    # the Metal5 under it.
    ty = by + 2.0
    canvas.box(TOPMETAL1, x + 1.0, y + size - 3.0, x + 2.64, ty + 0.82)
    canvas.box(TOPVIA1, x + 1.61, ty - 0.21, x + 2.03, ty + 0.21)
    canvas.box(M5, x + 1.42, ty - 0.31, x + 2.22, ty + 0.31)
    canvas.via4(x + 1.82, ty)
    lead(canvas, x + 1.82, column[top_net], ty)
    canvas.via3(column[top_net], ty)
    extra.setdefault(top_net, []).append(ty)


def draw(path):
    canvas = Canvas("generator")
    nm, pm = "nmos", "pmos"

    # SQUARE-LAW ARRAY
    # Four rows of 1u/10u fingers: XM1 (A), XM2 (B), XMUNITSQ (U) and XMQUAD (Q) share one
    # centroid, with A and B crossed at the ends of the middle rows.
    gate = {"A": "G1", "B": "G2", "U": "VG0", "Q": "VG4"}
    outer = segment(nm, 1, 10, ["VSS", "VG4", "VSS", "COREL", "VSS", "VG4", "VSS"], [gate[u] for u in "QQUUQQ"])
    inner_ab = segment(nm, 1, 10, ["D1", "VSS", "VG4", "VSS", "VG4", "VSS", "D2"], [gate[u] for u in "AQQQQB"])
    inner_ba = segment(nm, 1, 10, ["D2", "VSS", "VG4", "VSS", "VG4", "VSS", "D1"], [gate[u] for u in "BQQQQA"])
    left = [[dummy(nm, 1, 10), core, dummy(nm, 1, 10)] for core in (outer, inner_ab, inner_ba, outer)]

    # CASCODES, UNIT COPIES AND FOLDED LOADS
    row = [device(nm, 20, 1, "I1", "PAIRCAS", "D1", 2), device(nm, 20, 1, "I2", "PAIRCAS", "D2", 2),
           device(nm, 20, 1, "CORE", "NCAS", "COREL", 2), device(nm, 10, 1, "PAIRCAS", "PAIRCAS", "PAIRCASL"),
           device(nm, 80, 1, "YUNIT", "IGEN", "XUNIT", 8), device(nm, 10, 1, "PBIAS", "NCAS", "YUNIT", 2),
           device(nm, 10, 1, "NCAS", "NCAS", "NCASL", 2)]
    for side in ("CTRL", "MID"):
        row += [device(nm, 40, 1, f"NLOAD{side}", f"NLOAD{side}", f"NLOAD{side}X", 4),
                device(nm, 40, 1, f"SOURCE{side}", f"NLOAD{side}", f"SOURCE{side}X", 4)]
    left.append(row)
    left.append([device(nm, 320, 1, "IGEN", "IGEN", "XREF", 32), device(nm, 80, 4, "SCTRL", "CB", "DCTRL", 8)])

    # REFERENCE MIRRORS AND SMALL LOADS
    # XMREF (R) and XMUNIT (U) share a diffusion. The cascodes of the reference shunt and of its
    # copy are crossed over two rows.
    mid_cascode = device(nm, 40, 4, "SMID", "CB", "DMID", 4)
    copy_cascode = device(nm, 40, 4, "G2", "KG2", "CASC2", 4)
    left.append([dummy(nm, 2, 4), paired(nm, 2, 4, "RRURR", {"R": "XREF", "U": "XUNIT"}, "VSS", "IGEN"), dummy(nm, 2, 4),
                 mid_cascode, copy_cascode])
    left.append([crossed(nm, 2, 4, "AB", {"A": "NLOADCTRLX", "B": "SOURCECTRLX"}, "VSS", "NLOADCTRL"),
                 crossed(nm, 2, 4, "AB", {"A": "NLOADMIDX", "B": "SOURCEMIDX"}, "VSS", "NLOADMID"),
                 crossed(nm, 1, 4, "AB", {"A": "LOADK2", "B": "KG2"}, "VSS", "LOADK2"),
                 crossed(nm, 2, 2, "AB", {"A": "SINKCTRL", "B": "FCTRL"}, "VSS", "SINKCTRL"),
                 crossed(nm, 2, 2, "AB", {"A": "SINKMID", "B": "FMID"}, "VSS", "SINKMID"),
                 device(nm, 2, 1, "CB", "CB", "VSS"), device(nm, 2, 1, "LOADG", "PAIRCAS", "CASCAG"),
                 device(nm, 2, 1, "GA", "PAIRCAS", "CASCBG"), copy_cascode, mid_cascode])

    # INPUT PAIRS, TAILS AND SHUNTS
    pairs = [("FOLDACTRL", "FOLDBCTRL", "NTAILCTRL", "SENSECTRL", "VCTRL"),
             ("FOLDAMID", "FOLDBMID", "NTAILMID", "SENSEMID", "VMID"), ("CASCAG", "CASCBG", "NTAILG", "SENSEG", "VG0")]
    row = []
    for drain_a, drain_b, tail, gate_a, gate_b in pairs:
        row += [dummy(nm, 5, 2), crossed(nm, 5, 2, "ABBA", {"A": drain_a, "B": drain_b}, tail, {"A": gate_a, "B": gate_b}),
                dummy(nm, 5, 2)]
    left.append(row + [device(nm, 6, 4, "G1", "IGEN", "VSS", 3), device(nm, 1.6, 4, "NTAILCTRL", "IGEN", "VSS"),
                       device(nm, 1.6, 4, "NTAILMID", "IGEN", "VSS"), device(nm, 0.8, 4, "NTAILG", "IGEN", "VSS"),
                       device(nm, 1, 4, "PCAS", "IGEN", "VSS")])
    left.append([dummy(nm, 4, 4), paired(nm, 4, 4, "ABBA", {"A": "DMID", "B": "CASC2"}, "VSS", "FMID"), dummy(nm, 4, 4),
                 device(nm, 16, 4, "DCTRL", "FCTRL", "VSS", 4), device(nm, 1, 4, "NCASL", "NCASL", "VSS"),
                 device(nm, 1, 8, "PAIRCASL", "PAIRCASL", "VSS")])

    # RESISTORS
    # ROV (o), RG1 (g), RG2 (h) and RV (v) set k, so their pieces share one centroid.
    gate_network = interleave({"o": resistor(228, 4, "VG0", "VG4", "ROV"), "g": resistor(228, 4, "G1", "GCM", "RG1"),
                               "h": resistor(228, 4, "GCM", "G2", "RG2"), "v": resistor(700, 12, "SCTRL", "SMID", "RV")},
                              "voghvvvvhgov")
    zeros = interleave({"c": resistor(96, 2, "ZCTRL", "SCTRL", "RZCTRL"), "m": resistor(96, 2, "ZMID", "SMID", "RZMID")}, "cm")
    others = (resistor(428, 8, "VMID", "VSS", "RMID") + resistor(200, 4, "ZG", "G1", "RZG") + zeros
              + resistor(4, 2, "SCTRL", "SENSECTRL", "RSCTRL") + resistor(4, 2, "SMID", "SENSEMID", "RSMID")
              + resistor(4, 2, "GCM", "SENSEG", "RSG"))
    resistor_groups = [gate_network, others]

    # PBIAS UNITS
    # XPMID (M), XPVG0 (V), XPBIAS (P) and XPINJ (I) set VMID and Vov0, so they share one diffusion.
    units = {"M": "VMIDX", "V": "VG0X", "P": "PBIASX", "I": "COREX"}
    folds = dict(zip("ABCDEFG", ["NCASX", "CB", "PAIRCAS", "FOLDACTRL", "FOLDBCTRL", "FOLDAMID", "FOLDBMID"]))
    right = [[dummy(pm, 4, 2), paired(pm, 4, 2, "MVPIM", units, "VDD", "PBIAS"), dummy(pm, 4, 2),
              paired(pm, 2, 2, "ABCDEFG", folds, "VDD", "PBIAS"),
              paired(pm, 1.6, 2, "AB", {"A": "PTAILCTRL", "B": "PTAILMID"}, "VDD", "PBIAS"),
              device(pm, 2, 2, "PTAILK2", "PBIAS", "VDD")]]

    # PCAS CASCODES AND MIRRORS
    row = [device(pm, 8, 1, "PBIAS", "PCAS", "PBIASX"), device(pm, 8, 1, "VG0", "PCAS", "VG0X"),
           device(pm, 8, 1, "CORE", "PCAS", "COREX"), device(pm, 16, 1, "VMID", "PCAS", "VMIDX", 2),
           device(pm, 4, 1, "NCAS", "PCAS", "NCASX"), device(pm, 20, 1, "CORE", "PCAS", "CORECX", 2),
           device(pm, 20, 1, "VG4", "PCAS", "QUADX", 2)]
    right.append(row + [dummy(pm, 10, 2), crossed(pm, 10, 2, "ABBA", {"A": "CORECX", "B": "QUADX"}, "VDD", "CORE"),
                        dummy(pm, 10, 2), device(pm, 24, 2, "G1", "GA", "VDD", 3)])
    row = []
    for side in ("CTRL", "MID"):
        row += [device(pm, 4, 1, f"SINK{side}", "PCAS", f"FOLDA{side}"), device(pm, 4, 1, f"NLOAD{side}", "PCAS", f"FOLDB{side}"),
                device(pm, 4, 1, f"SOURCE{side}", "PCAS", f"SOURCE{side}P"), device(pm, 4, 1, f"F{side}", "PCAS", f"F{side}P")]
    right.append(row + [device(pm, 2, 1, "LOADG", "PCAS", "LOADGX"), device(pm, 2, 1, "GA", "PCAS", "GAX"),
                        crossed(pm, 4, 2, "AB", {"A": "SOURCECTRLP", "B": "FCTRLP"}, "VDD", "SOURCECTRL"),
                        crossed(pm, 4, 2, "AB", {"A": "SOURCEMIDP", "B": "FMIDP"}, "VDD", "SOURCEMID"),
                        crossed(pm, 2, 2, "AB", {"A": "LOADGX", "B": "GAX"}, "VDD", "LOADG"),
                        device(pm, 0.5, 4, "PCAS", "PCAS", "VDD"), device(pm, 0.3, 20, "NCAS", "VSS", "VDD")])

    # P INPUT PAIRS
    pairs = [("SINKCTRL", "NLOADCTRL", "PTAILCTRL", "SENSECTRL", "VCTRL"),
             ("SINKMID", "NLOADMID", "PTAILMID", "SENSEMID", "VMID"), ("LOADK2", "KG2", "PTAILK2", "DMID", "CASC2")]
    row = []
    for drain_a, drain_b, tail, gate_a, gate_b in pairs:
        row += [dummy(pm, 5, 2), crossed(pm, 5, 2, "ABBA", {"A": drain_a, "B": drain_b}, tail, {"A": gate_a, "B": gate_b}),
                dummy(pm, 5, 2)]
    right.append(row)

    # STANDING SOURCES
    # XPSMID (A) and XPR2 (B) must carry equal currents, so they are crossed over five rows.
    for pattern in ("ABBA", "BAAB", "ABBA", "BAAB", "ABBA"):
        right.append([dummy(pm, 10, 12), crossed(pm, 10, 12, pattern, {"A": "SMID", "B": "G2"}, "VDD", "PBIAS"),
                      dummy(pm, 10, 12)])
    right += [[device(pm, 50, 12, "SCTRL", "PBIAS", "VDD", 5)]] * 2

    # LEFT STACK
    y, left_width = 0.0, 0.0
    for row in left:
        y, width = draw_row(canvas, 0.0, y, row, False)
        y += ROW_GAP
        left_width = max(left_width, width)
    y, width = draw_resistors(canvas, 0.0, y + 2.0, resistor_groups, False)
    left_width = max(left_width, width)
    left_top = y

    # RIGHT STACK
    # The channel sits between the stacks, so its width is fixed before the right stack is drawn.
    nets = set(PORTS) | {p["bottom"] for pieces in resistor_groups for p in pieces}
    for row in left + right:
        nets |= {n for seg in row for n in seg["strips"] + seg["gates"]}
    nets = sorted(nets)
    x_right = left_width + 1.2 + TRACK * len(nets) + 1.0
    y, right_width = 0.0, 0.0
    for row in right:
        y, width = draw_row(canvas, x_right, y, row, True, pmos=True)
        y += ROW_GAP
        right_width = max(right_width, width)
    canvas.box(NWELL, x_right - 1.0, -0.4, x_right + right_width + 0.6, y)

    # CHANNEL
    column = {net: left_width + 1.2 + TRACK * k for k, net in enumerate(nets)}
    extra = {}

    # MILLER CAPACITORS
    # Above the right stack, each lead above those of the capacitors nearer the channel.
    cx, cy = x_right, y + 2.0
    for k, (top_net, bottom_net, size) in enumerate([("FCTRL", "ZCTRL", 36), ("FMID", "ZMID", 36), ("GA", "ZG", 20)]):
        draw_capacitor(canvas, cx, cy + 36 - size, size, top_net, bottom_net, column, extra, 5.0 * k)
        cx += size + 4.0
    column = {n: x for n, x in column.items() if len(canvas.tracks.get(n, [])) > 1 or n in PORTS or n in extra}
    draw_channel(canvas, column, extra, x_right - 0.6)

    # PORTS
    for net in PORTS:
        cx = column[net]
        top = max(t[2] for t in canvas.tracks[net])
        canvas.box(M3_PIN, cx - 0.1, top - 0.145, cx + 0.1, top + 0.145)
        canvas.top.shapes(canvas.layout.layer(*M3_TEXT)).insert(db.DText(net, cx, top))

    canvas.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
