import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt other a b
XM1 a b VSS VSS sg13_lv_nmos w=1u l=1u
.ends other
.subckt amp VDD VSS IN OUT
XM1 OUT SENSE VSS VSS sg13_lv_nmos w=2u l=1u
XM2 SENSE IN VSS VSS sg13_lv_nmos w=2u l=1u
.ends amp
"""


def test_insert_probe_cuts_one_terminal():
    probed = stability.insert_probe(NETLIST, "amp", "XM1", 1, "SENSE")
    assert "XM1 OUT SENSE_probe VSS VSS sg13_lv_nmos w=2u l=1u" in probed
    assert "XM2 SENSE IN VSS VSS sg13_lv_nmos w=2u l=1u" in probed
    assert "Vprobe SENSE_probe SENSE dc 0 ac {probe_v}" in probed
    body = probed.split(".subckt amp")[1]
    assert body.index("Vprobe") < body.index(".ends amp")
    assert "XM1 a b VSS VSS" in probed


SCHEMATIC = """.subckt amp VDD VSS IN OUT
XM1 OUT SENSE VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ two fingers
XR1 SENSE MID VSS rppd w=1u l=4u
XM2 MID IN VSS VSS sg13_lv_nmos w=2u l=1u
.ends amp
"""

EXTRACTED = """.subckt amp VDD VSS IN OUT
X0 OUT sense VSS VSS sg13_lv_nmos w=2u l=1u
X1 VSS sense OUT VSS sg13_lv_nmos w=2u l=1u
X2 sense net_1_2 VSS rppd l=2u w=1u b=0
X3 net_1_2 mid VSS rppd l=2u w=1u b=0
X4 mid IN VSS VSS sg13_lv_nmos w=2u l=1u
X5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
.ends amp
"""


def test_insert_probe_finds_extracted_fingers_and_pieces():
    probed = stability.insert_probe(EXTRACTED, "amp", "XM1", 1, "SENSE", SCHEMATIC)
    assert "X0 OUT SENSE_probe VSS VSS" in probed and "X1 VSS SENSE_probe OUT VSS" in probed
    assert "X2 sense net_1_2 VSS rppd" in probed
    probed = stability.insert_probe(EXTRACTED, "amp", "XR1", 0, "SENSE", SCHEMATIC)
    assert "X2 SENSE_probe net_1_2 VSS rppd" in probed
    assert "X0 OUT sense VSS VSS" in probed
    probed = stability.insert_probe(EXTRACTED, "amp", "XM1", 0, "OUT", SCHEMATIC)
    assert "X0 OUT_probe sense VSS VSS" in probed and "X1 VSS sense OUT_probe VSS" in probed
    with pytest.raises(MeasureError):
        stability.insert_probe(EXTRACTED, "amp", "XM9", 1, "SENSE", SCHEMATIC)
    with pytest.raises(MeasureError):
        stability.insert_probe(EXTRACTED, "amp", "XM1", 1, "SENSE")


def test_insert_probe_refuses_wrong_net_device_or_block():
    with pytest.raises(MeasureError):
        stability.insert_probe(NETLIST, "amp", "XM1", 0, "SENSE")
    with pytest.raises(MeasureError):
        stability.insert_probe(NETLIST, "amp", "XM9", 1, "SENSE")
    with pytest.raises(MeasureError):
        stability.insert_probe(NETLIST, "missing", "XM1", 1, "SENSE")


def test_loop_gain_signs_recover_known_loop():
    # Driver of Thevenin gain -A and output impedance Zo into a load Zl: the loop gain is A Zl / (Zo + Zl).
    frequency = np.array([1e3, 1e4])
    gain, source, load = 50.0, 2e3 + 0j, 1 / (1j * 2 * np.pi * frequency * 1e-12)
    side_b = 1 / (1 + gain + source / load)
    side_a = side_b - 1
    node = 1 / (1 / load + (gain + 1) / source)
    probe_current = (gain + 1) * node / source
    voltage_run = (frequency, side_a, side_b, 0 * frequency)
    current_run = (frequency, 0 * frequency, 0 * frequency, probe_current)
    _, loop = stability.loop_gain(voltage_run, current_run)
    assert np.allclose(loop, gain * load / (source + load))


def test_worst_picks_smallest_in_both_orders():
    assert stability.worst({"converter": 62.0, "offset_low": 48.5, "ptat": 80.0}) == "offset_low"
    assert stability.worst({"ptat": 80.0, "offset_low": 48.5, "converter": 62.0}) == "offset_low"
    with pytest.raises(MeasureError):
        stability.worst({})


def test_read_complex_refuses_garbled(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1e3 1 0 1e3 1 0\n")
    with pytest.raises(MeasureError):
        stability.read_complex(str(path))
    with pytest.raises(MeasureError):
        stability.read_complex(str(tmp_path / "absent.dat"))


FREQUENCY = np.logspace(1, 9, 801)


def integrator_loop(gain, unity=1e6):
    """Return ratio of a loop with a pole at unity / gain and a second pole at the unity crossing."""
    return gain / (1 + 1j * FREQUENCY * gain / unity) / (1 + 1j * FREQUENCY / unity)


def test_judge_negative_loop_prints_signed_gain_and_margin():
    figures = stability.judge_loop("servo", FREQUENCY, integrator_loop(1000.0), "negative", 100)
    assert figures["servo_loop_gain"] == pytest.approx(-1000.0, rel=1e-3)
    assert figures["servo_deg"] == pytest.approx(51.8, abs=0.3)


def test_judge_refuses_negative_loop_short_of_its_gain():
    with pytest.raises(MeasureError, match="short"):
        stability.judge_loop("servo", FREQUENCY, integrator_loop(50.0), "negative", 100)
    with pytest.raises(MeasureError, match="short"):
        stability.judge_loop("servo", FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e5), "negative", 1)


def test_judge_refuses_wrong_sign_either_way():
    with pytest.raises(MeasureError, match="not negative"):
        stability.judge_loop("servo", FREQUENCY, -integrator_loop(1000.0), "negative", 100)
    with pytest.raises(MeasureError, match="not positive"):
        stability.judge_loop("overdrive", FREQUENCY, 0.47 / (1 + 1j * FREQUENCY / 1e5), "positive", 1)


def test_judge_positive_loop_margin_to_one():
    weak = -0.47 / (1 + 1j * FREQUENCY / 1e5)
    figures = stability.judge_loop("overdrive", FREQUENCY, weak, "positive", 1)
    assert figures["overdrive_loop_gain"] == pytest.approx(0.47, rel=1e-6)
    assert figures["overdrive_margin_db"] == pytest.approx(6.558, abs=0.01)
    with pytest.raises(MeasureError, match="at or above"):
        stability.judge_loop("overdrive", FREQUENCY, -1.2 / (1 + 1j * FREQUENCY / 1e5), "positive", 1)
    with pytest.raises(MeasureError):
        stability.judge_loop("overdrive", FREQUENCY, weak, "sideways", 1)


def test_judge_refuses_loop_that_returns_to_unity():
    shelf = integrator_loop(1000.0) + 3.0 * (1j * FREQUENCY / 1e7) / (1 + 1j * FREQUENCY / 1e7) ** 2
    assert np.max(np.abs(shelf[FREQUENCY > 2e6])) > 1
    with pytest.raises(MeasureError, match="returns to unity"):
        stability.judge_loop("buffer", FREQUENCY, shelf, "negative", 100)
