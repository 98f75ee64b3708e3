import numpy as np
import pytest

from cuarzo import loopbreak
from cuarzo.loopbreak import PEAK, LoopError, crossings, judge, open_top, read_record

TOP = """.subckt cuarzo_ref vdd vss vref trim0 trim1 trim2 trim3 trim4
XCORE vdd vss base vcas ld1 ld2 bgr_core
XTRIM out base vss trim0 trim1 trim2 trim3 trim4 bgr_trim
XSTART vdd vss ld1 ld2 nbias bgr_startup
.ends cuarzo_ref
"""


# BROKEN TOP LEVEL

def test_open_top_follows_the_top_level():
    text = loopbreak.TOP.read_text()
    ports, lines = loopbreak.instances(text)
    opened = open_top(text).splitlines()
    assert opened[0] == f".subckt cuarzo_ref_open {' '.join(ports)} force"
    body = [line.split() for line in opened[1:-3]]
    expected = [["tap" if node == "base" and loopbreak.cell_of(line) == "bgr_trim" else node for node in line] for line in lines]
    assert body == expected
    assert opened[-3:] == ["Vforce force base 0", "Ftap tap vss Vforce 1", ".ends cuarzo_ref_open"]


def test_open_top_moves_only_the_tap():
    opened = open_top(TOP)
    assert "XTRIM out tap vss" in opened
    assert "XCORE vdd vss base vcas" in opened


def test_added_cell_on_base_stays_on_base():
    text = TOP.replace("XSTART", "XREP vdd vss base bgr_replica\nXSTART")
    assert "XREP vdd vss base bgr_replica" in open_top(text)


@pytest.mark.parametrize(
    "text, message",
    [
        (TOP.replace("bgr_trim", "bgr_ladder"), "0 instances"),
        (TOP.replace("XSTART", "XTRIM2 out base vss 0 0 0 0 0 bgr_trim\nXSTART"), "2 instances"),
        (TOP.replace("XTRIM out base", "XTRIM out mid"), "exactly once"),
        (TOP.replace("XCORE vdd vss base", "XCORE vdd vss bias"), "no cell but the divider"),
        (TOP.replace("cuarzo_ref vdd", "cuarzo_top vdd"), "no subcircuit"),
    ],
)
def test_open_top_refuses(text, message):
    with pytest.raises(LoopError, match=message):
        open_top(text)


# CROSSINGS

def test_single_crossing_is_interpolated():
    forced = np.linspace(0, 1.3, 27)
    assert crossings(forced, 1.4 - forced) == pytest.approx([0.7])


@pytest.mark.parametrize("order", [1, -1])
def test_both_sweep_orders_agree(order):
    forced = np.linspace(0, 1.3, 131)[::order]
    returned = np.where(forced < 1.02, 2.5, 0.4)
    found = crossings(forced, returned)
    assert len(found) == 1
    assert 1.01 < found[0] < 1.03


def test_touch_counts_as_an_equilibrium():
    forced = np.array([0.0, 0.1, 0.2, 0.3])
    returned = np.array([0.5, 0.1, 0.5, 0.6])
    assert crossings(forced, returned) == [0.1]


# WHOLE RECORD

def sweep(direction, returned=None, stop=None):
    forced = np.linspace(0, PEAK, 261)
    if direction == "falling":
        forced = forced[::-1]
    if returned is None:
        returned = lambda values: np.where(values < 1.02, 2.5, 0.4)
    emitter = np.clip(forced - 0.6, 0, None)
    out = np.where(np.abs(forced - 1.02) < 0.03, 1.2, 2.9)
    table = np.column_stack([forced, returned(forced), emitter, emitter * 1.13, out])
    if stop is not None:
        keep = forced <= stop if direction == "rising" else forced >= stop
        table = table[keep]
    return table


def test_working_state_alone():
    figures = judge(sweep("rising"), sweep("falling"))
    assert figures["crossings"] == 1
    assert figures["working_crossings"] == 1
    assert figures["crossing1_v"] == pytest.approx(1.02, abs=0.003)
    assert figures["lift_min_mv"] == pytest.approx(1e3 * (2.5 - 0.92), abs=6)


def test_zero_current_equilibrium_on_the_way_down():
    def dead_below(forced):
        return np.where(forced < 0.3, forced - 0.05, np.where(forced < 1.02, 2.5, 0.4))

    figures = judge(sweep("rising"), sweep("falling", dead_below))
    assert figures["crossings"] == 2
    assert figures["working_crossings"] == 1
    assert figures["crossings_falling"] == 2
    assert figures["crossing1_v"] == pytest.approx(0.3, abs=0.006)


def test_short_sweep_fails():
    with pytest.raises(LoopError, match="runs from 0 V to 0.845 V"):
        judge(sweep("rising", stop=0.845), sweep("falling"))


def test_hole_across_the_crossing_is_accepted():
    falling = sweep("falling")
    keep = ~((falling[:, 0] > 1.012) & (falling[:, 0] < 1.023))
    figures = judge(sweep("rising"), falling[keep])
    assert figures["crossings"] == 1
    assert figures["unsolved_points"] == 2


def test_hole_elsewhere_fails():
    falling = sweep("falling")
    keep = ~((falling[:, 0] > 0.5) & (falling[:, 0] < 0.51))
    with pytest.raises(LoopError, match="leaves 0.51 V to 0.5 V unsolved"):
        judge(sweep("rising"), falling[keep])


def test_sweep_must_start_at_its_end():
    with pytest.raises(LoopError, match="runs from 1.3 V to 0 V"):
        judge(sweep("rising")[::-1], sweep("falling"))


def test_record_round_trip(tmp_path):
    table = sweep("rising")
    path = tmp_path / "rising.txt"
    columns = []
    for column in table.T:
        columns += [table[:, 0], column]
    np.savetxt(path, np.column_stack(columns))
    assert np.allclose(read_record(path), table)


@pytest.mark.parametrize("text, message", [("", "no data"), ("1 2 3\n", "expected 10"), ("1 2 3 4 5 6 7 8 9 x\n", "not a number")])
def test_garbled_record(tmp_path, text, message):
    path = tmp_path / "open_loop.txt"
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        read_record(path)


def test_missing_record(tmp_path):
    with pytest.raises(LoopError, match="no such record"):
        read_record(tmp_path / "open_loop.txt")


def test_command_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        loopbreak.main([])


# CONTINUATION

def fake_runs(monkeypatch, stops):
    """Each segment solves from its start up to (not past) the next value in stops."""
    calls = []

    def run(header, netlist, folder, name, start, stop, top_text):
        calls.append((name, start))
        full = sweep("rising")
        limit = next((value for value in stops if value > start), None)
        keep = (full[:, 0] >= start - 1e-9) & ((full[:, 0] < limit - 1e-9) if limit is not None else True)
        return full[keep]

    monkeypatch.setattr(loopbreak, "run", run)
    return calls


def test_continuation_restarts_after_a_fold(monkeypatch):
    calls = fake_runs(monkeypatch, [0.85, 1.025])
    table, segments = loopbreak.continuation("header", "netlist", "folder", "rising", "top")
    assert segments == 3
    assert [start for _, start in calls] == pytest.approx([0.0, 0.85, 1.025])
    assert np.allclose(table, sweep("rising"))


def test_continuation_fails_without_a_start(monkeypatch):
    def run(header, netlist, folder, name, start, stop, top_text):
        full = sweep("rising")
        return full[(full[:, 0] < 0.5)] if start == 0 else np.empty((0, 5))

    monkeypatch.setattr(loopbreak, "run", run)
    with pytest.raises(LoopError, match="no solution at 0.51 V"):
        loopbreak.continuation("header", "netlist", "folder", "rising", "top")
