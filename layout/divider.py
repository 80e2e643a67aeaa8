import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
M3_PIN, M3_TEXT = (30, 2), (30, 25)

# PITCHES
TRACK = 0.5        # M2 tracks in a row band and M3 columns in the channel
SEGMENT_GAP = 1.0  # between the diffusions of two segments in a row
ROW_GAP = 0.6      # between the gate tracks of one row and the tap of the next
PORTS = ["VDD", "VSS", "I1", "I2", "IND", "ICLAMP", "ISTEER", "ICOPY"]


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.tracks = {}  # net: [x_left, x_right, y, right stack] of each M2 track

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    # Via1 on a vertical M1 wire under a horizontal M2 track
    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    # Via2 from a horizontal M2 track to a vertical M3 column
    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    # Via3 from a vertical M3 column to a horizontal M4 wire
    def via3(self, x, y):
        self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(M4, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def segment(kind, width, length, strips, gates):
    """A run of fingers in one diffusion: strip nets left to right, one gate net per finger."""
    assert len(strips) == len(gates) + 1
    return dict(kind=kind, width=width, length=length, strips=strips, gates=gates)


def dummy(kind, width, length):
    rail = "VDD" if kind == "pmos" else "VSS"
    return segment(kind, width, length, [rail, rail], [rail])


def units(pattern, drains, source, gate):
    """Strips and gates for two-finger units around shared drains, e.g. 'ABBA'."""
    strips, gates = [source], []
    for unit in pattern:
        strips += [drains[unit], source]
        gates += [gate[unit] if isinstance(gate, dict) else gate] * 2
    return strips, gates


def crossed(pattern, drains, source, gate):
    """Strips and gates for single fingers with drains shared by mirror pairs, e.g. 'ABBA'."""
    strips, gates = [drains[pattern[0]]], []
    for i, unit in enumerate(pattern):
        gates.append(gate[unit] if isinstance(gate, dict) else gate)
        if i % 2 == 0:
            strips.append(source)
        else:
            strips.append(drains[pattern[i + 1]] if i + 1 < len(pattern) else drains[unit])
    return strips, gates


def draw_row(cell, x0, y0, segments, pmos=False):
    """Tap, S/D tracks, devices, gate contacts and gate tracks, bottom to top. Returns top and width."""
    rail = "VDD" if pmos else "VSS"
    sd_nets = [rail] + sorted({n for s in segments for n in s["strips"]} - {rail})
    gate_nets = sorted({n for s in segments for n in s["gates"]})
    sd_y = {net: y0 + 0.5 + (0 if net == rail else 0.3 + TRACK * i) for i, net in enumerate(sd_nets)}
    height = max(s["width"] for s in segments)
    yd = max(sd_y.values()) + 0.7
    gate_y = {net: yd + height + 0.95 + TRACK * i for i, net in enumerate(gate_nets)}

    x = x0
    used = {}
    for seg in segments:
        w, l, n = seg["width"], seg["length"], len(seg["gates"])
        pitch = l + 0.38
        cell.pcell(seg["kind"], {"w": f"{w * n:.3f}u", "l": f"{l}u", "ng": n}, x, yd)

        # S/D strips down to their tracks
        for i, net in enumerate(seg["strips"]):
            sx = x + 0.15 + i * pitch
            ty = sd_y[net]
            cell.box(M1, sx - 0.08, ty, sx + 0.08, yd + 0.01)
            cell.via1(sx, ty)
            used.setdefault(net, []).append((sx, ty))

        # Gate contacts and stubs up to their tracks
        for i, net in enumerate(seg["gates"]):
            gx = x + 0.34 + i * pitch + l / 2
            half = max(l, 0.3) / 2
            top = yd + w
            cell.box(GATPOLY, gx - l / 2, top, gx + l / 2, top + 0.48)
            cell.box(GATPOLY, gx - half, top + 0.18, gx + half, top + 0.48)
            cell.box(CONT, gx - 0.08, top + 0.25, gx + 0.08, top + 0.41)
            cell.box(M1, gx - 0.13, top + 0.2, gx + 0.13, top + 0.46)
            ty = gate_y[net]
            cell.box(M1, gx - 0.08, top + 0.3, gx + 0.08, ty)
            cell.via1(gx, ty)
            used.setdefault(net, []).append((gx, ty))
        x += n * pitch + 0.3 + SEGMENT_GAP

    # Tap under the rail track
    width = x - SEGMENT_GAP - x0
    tap = "ntap1" if pmos else "ptap1"
    cell.pcell(tap, {"w": f"{width:.2f}u", "l": "1u"}, x0, y0)
    taken = [p[0] for p in used.get(rail, [])]
    for vx in [x0 + 0.5 + 2.0 * k for k in range(int((width - 1.0) / 2.0) + 1)]:
        if all(abs(vx - t) > 0.45 for t in taken):
            cell.via1(vx, y0 + 0.5)
            used.setdefault(rail, []).append((vx, y0 + 0.5))

    # Tracks over the row; the channel stretches them later
    for net, points in used.items():
        for ty in sorted({p[1] for p in points}):
            xs = [p[0] for p in points if p[1] == ty]
            cell.tracks.setdefault(net, []).append([min(xs) - 0.145, max(xs) + 0.145, ty, x0 > 0])
    return max(gate_y.values()) + 0.2, width


def draw_channel(cell, column, extra, stub):
    """Tracks to their columns: left rows on Metal2, right rows on Metal4 from a via stack at stub."""
    for net, tracks in cell.tracks.items():
        for x1, x2, ty, right in tracks:
            if net not in column:
                cell.box(M2, x1, ty - 0.1, x2, ty + 0.1)
            elif right:
                cell.box(M2, stub - 0.145, ty - 0.1, x2, ty + 0.1)
                cell.via2(stub, ty)
                cell.via3(stub, ty)
                cell.box(M3, stub - 0.3, ty - 0.145, stub + 0.3, ty + 0.145)
                cell.box(M4, column[net] - 0.145, ty - 0.1, stub + 0.145, ty + 0.1)
                cell.via3(column[net], ty)
            else:
                cell.box(M2, x1, ty - 0.1, column[net] + 0.145, ty + 0.1)
                cell.via2(column[net], ty)
    for net, cx in column.items():
        ys = [t[2] for t in cell.tracks[net]] + extra.get(net, [])
        cell.box(M3, cx - 0.1, min(ys) - 0.145, cx + 0.1, max(max(ys), min(ys) + 0.5) + 0.145)


def draw(path):
    cell = Cell("divider")
    nm, pm = "nmos", "pmos"
    left, right, pmos_rows = [], [], []

    # PAIR A
    a = {"A": "GATE1", "B": "GATE2"}
    left.append([dummy(nm, 10, 4), segment(nm, 10, 4, *crossed("ABBA", a, "SOURCEA", a)), dummy(nm, 10, 4),
                 segment(nm, 10, 2, *units("A", {"A": "SOURCEA"}, "VSS", "SOURCEA"))])

    # PAIR B
    b = {"N": "DRAINN", "O": "DRAINO"}
    bg = {"N": "GATE2", "O": "GATE1"}
    for _ in range(2):
        left.append([dummy(nm, 10, 2), segment(nm, 10, 2, *units("NNONNNNONN", b, "COMMON", bg)), dummy(nm, 10, 2)])

    # CASCODES AND LOOP
    left.append([segment(nm, 2, 1, *units("KKKK", {"K": "LOOP"}, "DRAINN", "NCAS")),
                 segment(nm, 2, 1, *units("K", {"K": "OUTREF"}, "DRAINO", "NCAS")),
                 segment(nm, 2, 1, ["NDIODE", "NCAS"], ["NCAS"]),
                 segment(nm, 2, 1, ["INC", "INPB"], ["NCAS"]),
                 segment(nm, 2, 4, ["VSS", "COMMON"], ["LSHIFT"]),
                 segment(nm, 0.3, 2, ["LSHIFT", "VDD"], ["LOOP"])])

    # OUTPUT SPLITTER
    s = {"R": "DREF", "S": "STEERK", "C": "COPYK"}
    left.append([dummy(nm, 10, 2), segment(nm, 10, 2, *units("RSCCSRRSCCSR", s, "SPLIT", "G")), dummy(nm, 10, 2)])
    left.append([dummy(nm, 10, 2), segment(nm, 10, 2, *units("SCRRCSSCRRCS", s, "SPLIT", "G")), dummy(nm, 10, 2)])
    left.append([segment(nm, 4, 2, ["DREF", "LIMIT"], ["LIMIT"]), segment(nm, 4, 2, ["STEERK", "ISTEER"], ["LIMIT"]),
                 segment(nm, 4, 2, ["COPYK", "ICOPY"], ["LIMIT"]), segment(nm, 3.5, 2, ["VSS", "G"], ["G"]),
                 segment(nm, 1.8, 0.13, ["VSS", "SPLIT"], ["LIMIT"])])

    # IN MIRRORS
    for _ in range(2):
        left.append([segment(nm, 1.5, 24, *units("R", {"R": "IND"}, "VSS", "IND"))])
    left.append([segment(nm, 1.5, 24, ["VSS", "INC"], ["IND"]), segment(nm, 1.5, 24, ["VSS", "PCAS"], ["IND"])])
    left.append([segment(nm, 1.5, 24, ["VSS", "LSHIFT"], ["IND"]), segment(nm, 1.5, 24, ["VSS", "NDIODE"], ["NDIODE"])])

    # CLAMP
    c = {"R": "CLAMPR", "C": "CLAMPS"}
    right.append([dummy(nm, 8, 8), segment(nm, 8, 8, *units("RC", c, "VSS", "CLAMPR")), dummy(nm, 8, 8)])
    right.append([dummy(nm, 8, 8), segment(nm, 8, 8, *units("CR", c, "VSS", "CLAMPR")), dummy(nm, 8, 8)])
    right.append([segment(nm, 2, 1, *units("KK", {"K": "ICLAMP"}, "CLAMPR", "ICLAMP")),
                  segment(nm, 2, 1, *units("KK", {"K": "CLAMP"}, "CLAMPS", "ICLAMP")),
                  segment(nm, 8, 0.13, ["SPILL", "CLAMP"], ["CLAMP"]), segment(nm, 8, 0.13, ["SPILLC", "LIMIT"], ["CLAMP"])])
    p = {"A": "SPILL", "B": "SPILLC"}
    right.append([dummy(nm, 8, 4), segment(nm, 8, 4, *units("ABBA", p, "VSS", "SPILL")), dummy(nm, 8, 4)])
    right.append([dummy(nm, 8, 4), segment(nm, 8, 4, *units("BAAB", p, "VSS", "SPILL")), dummy(nm, 8, 4)])

    # PMOS ROWS
    i = {"P": "I1", "Q": "I2", "C": "GATE1", "D": "GATE2"}
    ig = {"P": "I1", "Q": "I2", "C": "I1", "D": "I2"}
    pmos_rows.append([dummy(pm, 2, 8), segment(pm, 2, 8, *units("PQCQP", i, "VDD", ig)), dummy(pm, 2, 8)])
    pmos_rows.append([dummy(pm, 2, 8), segment(pm, 2, 8, *units("QPDPQ", i, "VDD", ig)), dummy(pm, 2, 8)])
    o = {"A": "CLAMPD", "B": "LIMITD"}
    pmos_rows.append([dummy(pm, 1, 4), segment(pm, 1, 4, *units("ABBAABBA", o, "VDD", "OUTREF")),
                      segment(pm, 1, 4, ["VDD", "OUTD"], ["OUTREF"]), dummy(pm, 1, 4)])
    pmos_rows.append([dummy(pm, 1, 4), segment(pm, 1, 4, *units("BAABBAAB", o, "VDD", "OUTREF")),
                      segment(pm, 1, 4, ["VDD", "GD"], ["OUTREF"]), dummy(pm, 1, 4)])
    pmos_rows.append([segment(pm, 1, 4, *units("KKKKKKKK", {"K": "CLAMP"}, "CLAMPD", "PCAS")),
                      segment(pm, 1, 4, ["OUTD", "OUTREF"], ["PCAS"])])
    pmos_rows.append([segment(pm, 1, 4, *units("KKKKKKKK", {"K": "LIMIT"}, "LIMITD", "PCAS")),
                      segment(pm, 1, 4, ["GD", "G"], ["PCAS"])])
    pmos_rows.append([segment(pm, 1, 8, ["PCAS", "VDD", "NCAS"], ["PCAS", "PCAS"]),
                      segment(pm, 6, 12, *crossed("ABBA", {"A": "INPB", "B": "LOOP"}, "VDD", "INPB"))])

    # LEFT STACK
    y, left_width = 0.0, 0.0
    for row in left:
        y, width = draw_row(cell, 0.0, y, row)
        y += ROW_GAP
        left_width = max(left_width, width)
    left_top = y

    # RIGHT STACK
    # The channel sits between the stacks, so its width is fixed before the right stack is
    # drawn: every net that a stack row will need a column for gets one.
    nets = sorted({n for row in left + right + pmos_rows for seg in row for n in seg["strips"] + seg["gates"]})
    x_right = left_width + 0.6 + 0.6 + TRACK * len(nets) + 1.0
    y, right_width = 0.0, 0.0
    for row in right:
        y, width = draw_row(cell, x_right, y, row)
        y += ROW_GAP
        right_width = max(right_width, width)
    y += 2.0
    well = y
    for row in pmos_rows:
        y, width = draw_row(cell, x_right, y, row, pmos=True)
        y += ROW_GAP
        right_width = max(right_width, width)
    cell.box(NWELL, x_right - 1.0, well - 0.4, x_right + right_width + 0.6, y)
    top = max(y, left_top)

    # CHANNEL
    column = {net: left_width + 1.2 + TRACK * k for k, net in enumerate(nets)}
    extra = {}

    # CAPACITORS
    # Above both stacks, so their Metal4 leads cross no row. The top plate leaves the MIM
    # on TopMetal1 and comes down beside it, because the bottom plate covers all Metal5
    # under the MIM.
    cx, cy = 0.0, top + 2.0
    for net, size in [("LOOP", 20), ("LIMIT", 15)]:
        cell.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, cx, cy)
        by = cy + size + 1.0
        cell.box(M5, cx + size - 4.0, cy + size, cx + size, by + 0.4)
        cell.box(VIA4, cx + size - 1.095, by - 0.095, cx + size - 0.905, by + 0.095)
        cell.box(M4, cx + size - 1.145, by - 0.1, column["VSS"] + 0.145, by + 0.1)
        cell.via3(column["VSS"], by)
        extra.setdefault("VSS", []).append(by)
        ty = by + 2.0
        cell.box(TOPMETAL1, cx + 1.0, cy + size - 3.0, cx + 2.64, ty + 0.82)
        cell.box(TOPVIA1, cx + 1.61, ty - 0.21, cx + 2.03, ty + 0.21)
        cell.box(M5, cx + 1.42, ty - 0.31, cx + 2.22, ty + 0.31)
        cell.box(VIA4, cx + 1.725, ty - 0.095, cx + 1.915, ty + 0.095)
        cell.box(M4, cx + 1.67, ty - 0.1, column[net] + 0.145, ty + 0.1)
        cell.via3(column[net], ty)
        extra.setdefault(net, []).append(ty)
        cx += size + 4.0
    column = {n: x for n, x in column.items() if len(cell.tracks[n]) > 1 or n in PORTS or n in extra}
    draw_channel(cell, column, extra, x_right - 0.6)

    # PORTS
    for net in PORTS:
        cx = column[net]
        top = max(t[2] for t in cell.tracks[net])
        cell.box(M3_PIN, cx - 0.1, top - 0.145, cx + 0.1, top + 0.145)
        cell.top.shapes(cell.layout.layer(*M3_TEXT)).insert(db.DText(net, cx, top))

    cell.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
