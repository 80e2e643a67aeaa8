import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_log, middlebrook, phase_margin  # noqa: E402

# LOOPS
# The control buffer's input pairs carry equal current near this VCTRL (0.51 V to 0.57 V over the corners).
HANDOVER_V = 0.56

# Each loop is broken at one terminal of one device: the device keeps its own side of the net,
# the rest of the net keeps the driver, and a series probe joins the two.
LOOPS = [
    # name, block, instance path in the top level, device, terminal, net, VCTRL, sign, bound
    # A negative loop must reach the bound in gain at low frequency; a positive loop must stay below it.
    ("converter_vcp_low", "converter", "xdut.xconv", "XRO", 0, "VA", 0.2, "negative", 100),
    ("converter_vcp_high", "converter", "xdut.xconv", "XRO", 0, "VA", 0.9, "negative", 100),
    ("converter_t_low", "converter", "xdut.xconv", "XMF", 1, "VG3", 0.2, "negative", 10),
    ("converter_t_high", "converter", "xdut.xconv", "XMF", 1, "VG3", 0.9, "negative", 10),
    ("ptat", "bias", "xdut.xbias", "XM_PTAT", 1, "PGATE", 0.55, "negative", 50),
    ("overdrive", "generator", "xdut.xgen", "XMUNITSQ", 1, "VG0", 0.55, "positive", 1),
    ("control_buffer_low", "generator", "xdut.xgen", "XRSCTRL", 0, "SCTRL", 0.2, "negative", 100),
    ("control_buffer_handover", "generator", "xdut.xgen", "XRSCTRL", 0, "SCTRL", HANDOVER_V, "negative", 100),
    ("control_buffer_high", "generator", "xdut.xgen", "XRSCTRL", 0, "SCTRL", 0.9, "negative", 100),
    ("reference_buffer_low", "generator", "xdut.xgen", "XRSMID", 0, "SMID", 0.2, "negative", 100),
    ("reference_buffer_mid", "generator", "xdut.xgen", "XRSMID", 0, "SMID", 0.55, "negative", 100),
    ("reference_buffer_high", "generator", "xdut.xgen", "XRSMID", 0, "SMID", 0.9, "negative", 100),
    ("gate_common_mode_low", "generator", "xdut.xgen", "XRSG", 0, "GCM", 0.2, "negative", 100),
    ("gate_common_mode_high", "generator", "xdut.xgen", "XRSG", 0, "GCM", 0.9, "negative", 100),
    ("copy", "generator", "xdut.xgen", "XCAS2", 1, "KG2", 0.55, "negative", 20),
    ("divider_common", "divider", "xdut.xdiv", "XMLOOP", 1, "LSHIFT", 0.55, "negative", 100),
    ("divider_output_low", "divider", "xdut.xdiv", "XNOUT", 1, "LIMIT", 0.2, "negative", 10),
    ("divider_output_high", "divider", "xdut.xdiv", "XNOUT", 1, "LIMIT", 0.9, "negative", 10),
    ("offset_high", "offset_loop", "xdut.xol", "XM_CORP", 1, "VINT", 0.9, "negative", 100),
    ("offset_low", "offset_loop", "xdut.xol", "XM_CORP", 1, "VINT", 0.2, "negative", 1),
]

DECK = """* Serlin loop gain of {name}
.include header.spice
.include {netlist}
.include benches/fixture.sp
.param probe_v={probe_v} probe_i={probe_i}
VDD vdd 0 {{vdd}}
VDDADC vddadc 0 {{vdd}}
IREF vdd iref 10u
VCTRL vctrl_drive 0 {vctrl}
VTEST test 0 0
VCLK clk 0 {{vdd}}
VSIG sigp sigm dc 0
.control
ac dec 20 10 10g
let loop_a = v({path}.{net})
let loop_b = v({path}.{net}_probe)
let loop_i = i(v.{path}.vprobe)
wrdata {name}_{kind}.dat loop_a loop_b loop_i
.endc
.end
"""


def subcircuit_span(lines, block):
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(block)}\s", line)), None)
    if start is None:
        raise MeasureError(f"no subcircuit {block}")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise MeasureError(f"subcircuit {block} has no .ends")
    return start, end


CUT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh")


def device_nets(words, model):
    """Terminal nets of an instance line, lowercased, or None when its model is not `model`."""
    lowered = [word.lower() for word in words]
    if model.lower() not in lowered[1:]:
        return None
    return lowered[1:lowered.index(model.lower(), 1)]


def extracted_cuts(lines, start, end, device_line, terminal):
    """Lines and terminals of an extracted block that stand for one schematic device's terminal.

    A MOS is found as every finger with the same model, gate and drain-source pair. A resistor is
    found as the piece on the cut net whose chain of unnamed nets (net_...) leads to its other net."""
    words = device_line.split()
    model = next((word for word in words[1:] if word.lower() in CUT_MODELS), None)
    if model is None:
        raise MeasureError(f"no MOS or resistor model in {device_line!r}")
    nets = device_nets(words, model)
    cut_net = nets[terminal]
    pieces = {}
    for index in range(start + 1, end):
        found = device_nets(lines[index].split(), model)
        if found:
            pieces[index] = found
    cuts = []
    if "mos" in model:
        if terminal == 3:
            raise MeasureError("a bulk terminal is not a cut point")
        for index, found in pieces.items():
            if len(found) >= 3 and found[1] == nets[1] and {found[0], found[2]} == {nets[0], nets[2]}:
                position = 1 if terminal == 1 else (0 if found[0] == cut_net else 2)
                cuts.append((index, position))
        return cuts
    other = nets[1 - terminal]
    for index, found in pieces.items():
        if cut_net not in found[:2]:
            continue
        position = found[:2].index(cut_net)
        previous, node, seen = index, found[1 - position], {index}
        while node.startswith("net_"):
            following = [key for key, value in pieces.items() if key not in seen and node in value[:2]]
            if len(following) != 1:
                break
            previous = following[0]
            seen.add(previous)
            ends = pieces[previous][:2]
            node = ends[1] if ends[0] == node else ends[0]
        if node == other:
            cuts.append((index, position))
    return cuts


def insert_probe(netlist, block, device, terminal, net, schematic=None):
    """The netlist with `device`'s terminal cut from `net` inside `block` and a series probe put in the cut.

    Where the block is extracted the device has no name of its own, so its fingers or resistor
    pieces are found from its line in `schematic`, the block's own subcircuit file."""
    lines = netlist.split("\n")
    start, end = subcircuit_span(lines, block)
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] and lines[index].split()[0].lower() == device.lower()]
    if found:
        if len(found) != 1:
            raise MeasureError(f"{block}: device {device} appears {len(found)} times")
        cuts = [(found[0], terminal)]
    else:
        if schematic is None:
            raise MeasureError(f"{block}: device {device} appears 0 times")
        source = schematic.split("\n")
        first, last = subcircuit_span(source, block)
        line = next((source[index] for index in range(first + 1, last)
                     if source[index].split()[:1] and source[index].split()[0].lower() == device.lower()), None)
        if line is None:
            raise MeasureError(f"{block}: device {device} is not in the schematic")
        cuts = extracted_cuts(lines, start, end, line.split("$")[0], terminal)
        if not cuts:
            raise MeasureError(f"{block}: no extracted device stands for {device}")
    for index, position in cuts:
        words = lines[index].split()
        if position + 1 >= len(words) or words[position + 1].lower() != net.lower():
            raise MeasureError(f"{block}: terminal {terminal} of {device} is not on {net}")
        words[position + 1] = f"{net}_probe"
        lines[index] = " ".join(words)
    probe = [f"Vprobe {net}_probe {net} dc 0 ac {{probe_v}}", f"Iprobe 0 {net}_probe dc 0 ac {{probe_i}}"]
    return "\n".join(lines[:end] + probe + lines[end:])


def schematic_of(block):
    path = os.path.join("circuits", f"{block}.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    return open(path).read()


def loop_gain(voltage_run, current_run):
    """Loop gain from the two injections: voltage (a: driver side, b: device side) and current into b."""
    frequency, side_a, side_b, _ = voltage_run
    frequency_i, _, _, probe_current = current_run
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise MeasureError("the two injections were not swept alike")
    voltage_ratio = -side_a / side_b
    current_ratio = probe_current / (1 - probe_current)
    return frequency, middlebrook(voltage_ratio, current_ratio)


def read_complex(path):
    """Frequency and three complex vectors from wrdata (real and imaginary columns, scale repeated)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 9 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected rows of three complex vectors with their scale")
    frequency = table[:, 0]
    if not (np.allclose(table[:, 3], frequency) and np.allclose(table[:, 6], frequency)):
        raise MeasureError(f"{path}: scales disagree")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5], table[:, 7] + 1j * table[:, 8]


def run_loop(folder, netlist_path, name, path, net, vctrl):
    runs = {}
    for kind, probe_v, probe_i in (("voltage", 1, 0), ("current", 0, 1)):
        deck = os.path.join(folder, f"{name}_{kind}.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(name=name, netlist=netlist_path, probe_v=probe_v, probe_i=probe_i, vctrl=vctrl,
                                     path=path, net=net.lower(), kind=kind))
        log = os.path.join(folder, f"{name}_{kind}.log")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        text = open(log).read()
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
            raise MeasureError(f"ngspice failed on {deck}; see {log}")
        check_log(log)
        runs[kind] = read_complex(os.path.join(folder, f"{name}_{kind}.dat"))
    return loop_gain(runs["voltage"], runs["current"])


def judge_loop(name, frequency, loop, sign, bound):
    """Figures of one loop from its return ratio (positive at low frequency in a negative loop).

    The gain around the loop is printed with its sign, so a negative loop prints a negative gain.
    A negative loop short of `bound` in gain, a positive loop at or above it, or a loop of the wrong
    sign is an error. Returns the phase margin of a negative loop, or None for a positive one."""
    around = -loop[0]
    figures = {f"{name}_loop_gain": float(np.sign(around.real) * abs(around))}
    if sign == "negative":
        if around.real >= 0:
            raise MeasureError(f"{name}: gain around the loop {around:.3g} at the lowest frequency is not negative")
        if abs(around) < bound:
            raise MeasureError(f"{name}: gain around the loop {abs(around):.3g} is short of {bound}")
        figures[f"{name}_deg"] = phase_margin(frequency, loop)
        crossed = np.flatnonzero(np.abs(loop) < 1)[0]
        back = np.flatnonzero(np.abs(loop[crossed:]) >= 1)
        if back.size:
            raise MeasureError(f"{name}: gain around the loop returns to unity at {frequency[crossed + back[0]]:.3g} Hz")
    elif sign == "positive":
        peak = float(np.max(np.abs(loop)))
        if around.real <= 0:
            raise MeasureError(f"{name}: gain around the loop {around:.3g} at the lowest frequency is not positive")
        if peak >= bound:
            raise MeasureError(f"{name}: positive loop reaches {peak:.3g}, at or above {bound}")
        figures[f"{name}_margin_db"] = float(20 * np.log10(bound / peak))
    else:
        raise MeasureError(f"{name}: unknown sign {sign!r}")
    return figures


def worst(margins):
    """The loop with the smallest phase margin."""
    if not margins:
        raise MeasureError("no loop was measured")
    return min(margins, key=margins.get)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not netlist or not os.path.isfile(netlist):
        print("error: SIGNOFF_DIR and SIGNOFF_NETLIST must name the run folder and the cells' netlist", file=sys.stderr)
        return 1
    text = open(netlist).read()
    margins = {}
    try:
        for name, block, path, device, terminal, net, vctrl, sign, bound in LOOPS:
            probed = os.path.join(folder, f"cells_{name}.spice")
            with open(probed, "w") as handle:
                handle.write(insert_probe(text, block, device, terminal, net, schematic_of(block)))
            frequency, loop = run_loop(folder, probed, name, path, net, vctrl)
            figures = judge_loop(name, frequency, loop, sign, bound)
            for figure, value in figures.items():
                print(f"{figure} = {value:.4g}")
            if f"{name}_deg" in figures:
                margins[name] = figures[f"{name}_deg"]
        smallest = worst(margins)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"margin_deg = {margins[smallest]:.2f}")
    print(f"worst loop: {smallest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
