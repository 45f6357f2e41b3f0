"""Layout script of the gated oscillator pair"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair as layout  # noqa: E402


def test_mirror_names_swap_a_and_b():
    pairs = [("g1_a", "g1_b"), ("g1_a_pa", "g1_b_pa"), ("trim_a0", "trim_b0"), ("xsna_p1", "xsnb_p1"),
             ("xtrb_ps", "xtra_ps"), ("trb_tp", "tra_tp"), ("d_in", "db_in"), ("held", "heldb"), ("d", "db"),
             ("xdin_n", "xdbin_n"), ("xhba_p", "xhbb_p")]
    for a, b in pairs:
        assert layout.mirror_name(a) == b
        assert layout.mirror_name(b) == a
    for shared in ("track", "freeze", "vdd", "vss", "frozen", "same"):
        assert layout.mirror_name(shared) == shared


def part(name, drain, gate, source, width=2.0, kind="n"):
    return layout.Device(name, kind, drain, gate, source, "vss", width, 0.15)


def test_fold_keeps_the_width_on_grid():
    device = part("x1", "a", "b", "c", width=1184.0)
    layout.fold(device, 80.0)
    assert device.fingers == 15
    assert abs(device.finger_width * device.fingers - 1184.0) < 0.005 * 1184.0
    small = part("x2", "a", "b", "c", width=3.36)
    layout.fold(small, 27.0, 2)
    assert small.fingers == 2 and small.finger_width == 1.68


def test_series_pairs_only_on_a_net_nothing_else_touches():
    devices = {name: device for name, device in (
        ("x1", part("x1", "out", "in1", "mid")), ("x2", part("x2", "mid", "in2", "vss")))}
    for device in devices.values():
        device.fingers = 1
    stacks = layout.find_stacks(devices, devices, set())
    assert stacks["x1"].middle == "mid" and stacks["x2"] is None

    devices["x3"] = part("x3", "mid", "in3", "vss")
    devices["x3"].fingers = 1
    assert not any(layout.find_stacks(devices, devices, set()).values())

    wide = {"x1": devices["x1"], "x2": part("x2", "mid", "in2", "vss", width=4.0)}
    wide["x2"].fingers = 1
    assert not any(layout.find_stacks(wide, wide, set()).values())


def test_every_device_of_the_schematic_is_placed_and_mirrored():
    ports, devices = layout.folded(layout.SCHEMATIC)
    assert "vdd" in ports and len(devices) == 336
    assert sum(device.fingers for device in devices.values()) < 500
