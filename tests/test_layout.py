"""Layout script of the gated oscillator pair"""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair as layout  # noqa: E402


@pytest.fixture(scope="module")
def block():
    print("drawing the pair once for the tests that read the drawing")
    return layout.build(layout.SCHEMATIC)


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
    assert "vdd" in ports and len(devices) == 560

    # check that each device has the fewest fingers its rows allow
    rows = {name: pair for pair, groups in layout.HALF.items() for group in groups for name in group}
    rows.update({layout.mirror_name(name): pair for name, pair in list(rows.items())})
    for name, device in devices.items():
        tallest = layout.FAST_FINGER if device.fast else layout.FINGER[rows.get(name, "ring")]
        shared = name in layout.SHARED_DRAIN or layout.mirror_name(name) in layout.SHARED_DRAIN
        fewest = max(2 if shared else 1, math.ceil(device.width / tallest - 1e-9))
        assert device.fingers == fewest, name


def test_fast_fingers_keep_the_gate_delay_limit():
    ports, devices = layout.folded(layout.SCHEMATIC)
    worst, delay, count = layout.worst_fast_finger(devices)
    assert count > 100 and delay <= layout.GATE_DELAY_LIMIT
    for device in devices.values():
        if device.fast:
            assert device.finger_width <= layout.FAST_FINGER
            assert device.both_ends == (device.finger_width > layout.ONE_END_FINGER)
    assert not devices["xnmain_a"].fast and devices["xg1_a_ap"].fast


def test_trim_switch_drives_are_single_static_fingers():
    ports, devices = layout.folded(layout.SCHEMATIC)
    drives = [device for name, device in devices.items() if re.match(r"^xg[np]\d(on|off)_[ab]_[np][12]$", name)]
    print(f"{len(drives)} drive devices, {sum(device.fingers for device in drives)} fingers")
    assert len(drives) == 2 * 7 * 16
    assert all(device.fingers == 1 and not device.fast for device in drives)
    for side in "ab":
        for bit in range(7):
            for pair in "np":
                gates = {devices[f"xt{pair}{bit}{which}_{side}"].gate for which in ("on", "off")}
                assert gates == {f"g{pair}{bit}on_{side}", f"g{pair}{bit}off_{side}"}


def test_pieces_split_at_gaps_and_mirror_about_the_axis():
    assert layout.split_pieces([3.0, -1.0, 0.0, 9.5, 20.0]) == [[-1.0, 0.0, 3.0], [9.5], [20.0]]
    assert layout.split_pieces([0.0, layout.PIECE_GAP]) == [[0.0, layout.PIECE_GAP]]
    assert layout.split_pieces([]) == []
    assert layout.mirror_name("g1_a@-41.850") == "g1_b@41.850"
    assert layout.mirror_name("d_in@37.490") == "db_in@-37.490"
    assert layout.mirror_name("track@0.000") == "track@0.000"


def test_fast_nets_of_the_core_run_long_in_one_channel_only(block):
    devices, drawing, spines, channels = block
    lower, upper = channels[-2:]
    for net in ("g1_a", "g1_b", "d_in", "db_in", "run_a", "stop_b"):
        lengths = sorted(channel.fast[key][2] - channel.fast[key][1] for channel in (lower, upper)
                         for key in channel.fast if key.split("@")[0] == net)
        print(f"{net}: tracks of {', '.join(f'{length:.1f}' for length in lengths)} um")
        assert lengths[-1] > 40 and sum(lengths[:-1]) < lengths[-1] / 2
    pieces = [pin for channel in (lower, upper) for pin in channel.pins if pin.piece]
    assert pieces and all(pin.piece.split("@")[0] == pin.net for pin in pieces)


def test_twin_tracks_that_overlap_keep_a_track_apart(block):
    devices, drawing, spines, channels = block
    checked = 0
    for channel in channels:
        for tracks in (channel.tracks, channel.fast):
            for net, (index, x0, x1) in tracks.items():
                twin = layout.mirror_name(net)
                if twin != net and twin in tracks:
                    other, y0, y1 = tracks[twin]
                    if x0 < y1 and y0 < x1:
                        assert abs(index - other) >= 2, (net, twin)
                        checked += 1
    print(f"{checked} overlapping twin tracks checked")
    assert checked >= 4


def test_bias_line_spines_keep_their_distance(block):
    devices, drawing, spines, channels = block
    quiet = [spine for spine in spines if layout.BIAS_LINES.match(spine[0])]
    assert {spine[0] for spine in quiet} >= {"vbn_a", "vbp_a", "ic_a", "vbn_b", "vbp_b", "ic_b"}
    closest = math.inf
    for net, x, low, high in quiet:
        for other, other_x, other_low, other_high in spines:
            if other == net or other in ("vdd", "vss") or high < other_low or low > other_high:
                continue
            gap = abs(x - other_x)
            if not layout.BIAS_LINES.match(other):
                closest = min(closest, gap)
                assert gap >= layout.QUIET_GAP - 1e-6, (net, other, gap)
            else:
                assert gap >= layout.SPINE_PITCH - 1e-6, (net, other, gap)
    print(f"closest spine of another net to a bias line's spine: {closest:.2f} um")
    assert closest < 2 * layout.QUIET_GAP
