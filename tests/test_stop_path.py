# ============================================================================
# test_stop_path.py : code-0 offset, hold margin and their table
# ============================================================================
import pytest

from jiatap.tdc import netlist, stop_path
from jiatap.tdc.stop_path import StopPathError



def row(corner, code, offset, hold):
    return {"corner": corner, "code": code, "offset_lsb": offset, "hold_margin_ps": hold}


# ---------------------------------------------------------------- figures

def test_offset_by_hand():
    # bin 355.0 - 327.5 = 27.5 ps of a 66 ps LSB, so o = 1 - 0.41667 = 0.58333
    assert stop_path.offset_lsb(66.0, 355.0, 327.5) == pytest.approx(0.583333, abs=1e-6)
    # a threshold below the shortest accepted interval closes the bin: o above one LSB
    assert stop_path.offset_lsb(66.0, 320.0, 327.5) == pytest.approx(1.113636, abs=1e-6)


def test_hold_margin_by_hand():
    # the trailing edge 151.6 ps after the clock, less a hold time of 38.2 ps
    assert stop_path.hold_margin_ps(151.6, 38.2) == pytest.approx(113.4)
    assert stop_path.hold_margin_ps(20.0, -5.0) == pytest.approx(25.0)


def test_garbled_figures_fail():
    with pytest.raises(StopPathError, match="above zero"):
        stop_path.offset_lsb(0.0, 355.0, 327.5)
    with pytest.raises(StopPathError, match="not a number"):
        stop_path.offset_lsb(66.0, float("nan"), 327.5)
    with pytest.raises(StopPathError, match="not a number"):
        stop_path.hold_margin_ps("151.6", 38.2)


def test_rows_just_past_each_limit_miss():
    rows = [row("tt_27", 3, 0.0, 0.01), row("ss_-40", 7, 1.0, 5.0),
            row("ff_125", 1, -0.001, 5.0), row("ff_-40", 0, 1.001, 5.0), row("tt_125", 3, 0.5, 0.0)]
    found = stop_path.misses(rows)
    assert [(corner, code) for corner, code, _ in found] == [("ff_125", 1), ("ff_-40", 0), ("tt_125", 3)]
    assert "hold margin 0.0 ps" in found[2][2]


def test_extremes_in_both_orders():
    first, second = row("tt_27", 3, 0.2, 40.0), row("ss_-40", 7, 0.7, 30.0)
    for rows in ([first, second], [second, first]):
        least, greatest, tight = stop_path.extremes(rows)
        assert (least["corner"], greatest["corner"], tight["corner"]) == ("tt_27", "ss_-40", "ss_-40")
    with pytest.raises(StopPathError, match="no rows"):
        stop_path.extremes([])


def test_codes_take_the_calibrated_code_once():
    def table(delays):
        return {code: {"line_delay_ns": delay} for code, delay in enumerate(delays)}
    assert stop_path.codes(table([3.0, 2.8, 2.5, 2.1, 1.9, 1.8, 1.7, 1.6])) == [0, 3, 7]
    assert stop_path.codes(table([3.0, 2.8, 2.5, 2.4, 2.3, 2.2, 2.1, 2.0])) == [0, 7]
    with pytest.raises(StopPathError, match="no code reaches"):
        stop_path.codes(table([1.9] * 8))


# ---------------------------------------------------------------- table

def test_table_round_trip(tmp_path):
    path = tmp_path / "stop_path.csv"
    rows = [row("tt_27", 3, 0.58333, 113.4), row("ss_-40", 0, 0.25, 80.04)]
    stop_path.write_table(path, rows, "stop-path-20261223-1500")
    table = stop_path.read_table(path)
    assert table["run"] == "stop-path-20261223-1500"
    assert table["rows"][0] == row("tt_27", 3, 0.5833, 113.4)


@pytest.mark.parametrize("text, message", [
    ("corner,code,offset_lsb,hold_margin_ps\ntt_27,3,0.5,10\n", "naming its run"),
    ("# stop path of run x, written by benches/stop_path_study.py\ncorner,code,offset\ntt_27,3,0.5\n", "columns"),
    ("# stop path of run x, written by benches/stop_path_study.py\ncorner,code,offset_lsb,hold_margin_ps\n"
     "tt_27,3,wide,10\n", "not a number"),
    ("# stop path of run x, written by benches/stop_path_study.py\ncorner,code,offset_lsb,hold_margin_ps\n"
     "tt_27,9,0.5,10\n", "not 0 to 7"),
    ("# stop path of run x, written by benches/stop_path_study.py\ncorner,code,offset_lsb,hold_margin_ps\n"
     "tt_27,3,0.5,10\ntt_27,3,0.5,10\n", "appears twice"),
    ("# stop path of run x, written by benches/stop_path_study.py\ncorner,code,offset_lsb,hold_margin_ps\n"
     "tt_27,3,0.5\n", "3 fields"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "stop_path.csv"
    path.write_text(text)
    with pytest.raises(StopPathError, match=message):
        stop_path.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(StopPathError, match="missing"):
        stop_path.read_table(tmp_path / "none.csv")


# ---------------------------------------------------------------- bench netlists

def test_join_keeps_each_subcircuit_once(tmp_path):
    cell = "**.subckt top A B\nx1 A B leaf\n**.ends\n.subckt leaf A B\nR1 A B 1k\n.ends\n"
    (tmp_path / "top.spice").write_text(cell)
    (tmp_path / "other.spice").write_text(cell.replace("top", "other"))
    text = netlist.join(["top", "other"], tmp_path)
    assert text.count(".subckt leaf") == 1
    assert ".subckt top A B" in text and ".subckt other A B" in text


def test_join_refuses_two_different_subcircuits_of_one_name(tmp_path):
    (tmp_path / "top.spice").write_text("**.subckt top A\n**.ends\n.subckt leaf A\nR1 A 0 1k\n.ends\n")
    (tmp_path / "other.spice").write_text("**.subckt other A\n**.ends\n.subckt leaf A\nR1 A 0 2k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="leaf .* differs"):
        netlist.join(["top", "other"], tmp_path)


def test_join_fails_on_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.join(["top"], tmp_path)
    (tmp_path / "top.spice").write_text(".subckt top A\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="exactly one top subcircuit"):
        netlist.join(["top"], tmp_path)



# ---------------------------------------------------------------- committed run

CHECK_CORNERS = ("tt_27", "ss_-40", "ff_125")
CHECK_COLUMNS = ["corner", "code", "lsb_ps", "bisected_ps", "edges_ps"]


def test_tap_thresholds_from_edges_agree_with_bisection():
    """Tap 3's threshold bisected on the schematic against its reading from a long interval's edges.

    The offsets of the table rest on the edge reading; the bisection checks
    it once per corner of the check to within 0.15 LSB.
    """
    lines = (stop_path.ROOT / "runs/stop_path_check.csv").read_text().splitlines()
    assert lines[0].startswith("# tap 3 threshold of run ")
    assert lines[1].split(",") == CHECK_COLUMNS
    rows = [dict(zip(CHECK_COLUMNS, line.split(","))) for line in lines[2:] if line.strip()]
    assert sorted(row["corner"] for row in rows) == sorted(CHECK_CORNERS)
    for row in rows:
        lsb, bisected, edges = float(row["lsb_ps"]), float(row["bisected_ps"]), float(row["edges_ps"])
        assert abs(bisected - edges) <= 0.15 * lsb, (
            f"{row['corner']} code {row['code']}: bisected {bisected} ps, from the edges {edges} ps")


def test_committed_table_covers_every_corner_and_its_codes():
    from jiatap.tdc import calibration
    trim = calibration.read_table(stop_path.ROOT / "runs/trim_table.csv")
    table = stop_path.read_table(stop_path.ROOT / "runs/stop_path.csv")
    found = sorted((row["corner"], row["code"]) for row in table["rows"])
    wanted = sorted((corner, code) for corner, codes in trim["corners"].items() for code in stop_path.codes(codes))
    assert found == wanted
