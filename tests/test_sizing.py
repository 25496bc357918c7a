import pytest

from flupa import ROOT, netlist
from flupa.study import sizing
from flupa.study.sizing import Point, SizingError

LIMIT = 10.0
FIRST = sizing.first_point()


def record(point, margin=0.050, delay=100e-12, area=50.0, qcrit=10.0, no_upset=False, status="ok", slow_margin=None):
    """A measured point whose least noise margin lies `margin` volts above the limit at typ (and slow_margin at slow)."""
    corners = {}
    for name, vdd, excess in (("typ", 1.2, margin), ("slow", 1.08, margin if slow_margin is None else slow_margin)):
        nm = LIMIT / 100 * vdd + excess
        corners[name] = {"nm_h": nm, "nm_l": nm + 0.1, "nm_h_pct": 100 * nm / vdd, "nm_l_pct": 100 * (nm + 0.1) / vdd,
                         "v_oh": 0.7, "v_ih": 0.6, "vm": 0.5, "vdd": vdd, "delay": delay}
    corners["typ"].update(qcrit=qcrit, no_upset=no_upset)
    found = {"point": point, "status": status, "reason": "" if status == "ok" else "simulate: ngspice failed",
             "corners": corners if status == "ok" else {}, "height": 5.04, "area": area, "seconds": 1.0}
    return found


def floor_record(qcrit=8.0):
    # the first sizing misses the noise margin at slow, as the library's first cells did
    return record(FIRST, slow_margin=-0.05, qcrit=qcrit)


A, B = Point(1.0, 2.0, 0.6), Point(2.0, 2.0, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_product_wins_in_both_orders(order):
    fast = record(A, delay=80e-12)
    slow = record(B, delay=90e-12)
    chosen = sizing.choose([floor_record(), *[fast, slow][::order]], LIMIT)
    assert chosen is fast


@pytest.mark.parametrize("order", [1, -1])
def test_product_is_delay_times_area(order):
    # the faster point is larger, so its product is the greater
    small = record(A, delay=90e-12, area=40.0)
    large = record(B, delay=80e-12, area=50.0)
    assert sizing.choose([floor_record(), *[small, large][::order]], LIMIT) is small


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("delay, charge, wins", [
    (101.9e-12, 12.0, "near"),    # within 2% of the least product, with the greater charge
    (102.1e-12, 12.0, "least"),   # just past the near tie
    (101e-12, 10.0, "least"),     # a near tie of equal charge keeps the least product
])
def test_near_tie(order, delay, charge, wins):
    points = {"least": record(A, delay=100e-12, qcrit=10.0), "near": record(B, delay=delay, qcrit=charge)}
    pair = list(points.values())[::order]
    assert sizing.choose([floor_record(), *pair], LIMIT) is points[wins]


def test_guard_just_under_is_refused_and_just_over_taken():
    under = record(A, margin=0.0199, delay=50e-12)
    over = record(B, margin=0.0201, delay=60e-12)
    assert sizing.choose([floor_record(), under, over], LIMIT) is over
    assert sizing.choose([floor_record(), under], LIMIT) is None


def test_guard_holds_at_slow_too():
    slow_short = record(A, margin=0.050, slow_margin=0.0199, delay=50e-12)
    assert not sizing.qualifies(slow_short, 8.0, LIMIT)
    assert sizing.qualifies(record(A, margin=0.050, slow_margin=0.0201), 8.0, LIMIT)


def test_guard_holds_for_the_low_margin_too():
    low_short = record(A, delay=50e-12)
    low_short["corners"]["typ"]["nm_l"] = LIMIT / 100 * 1.2 + 0.0199
    assert not sizing.qualifies(low_short, 8.0, LIMIT)


def test_charge_floor_just_under_is_refused_and_just_over_taken():
    under = record(A, delay=50e-12, qcrit=7.99)
    over = record(B, delay=60e-12, qcrit=8.01)
    assert sizing.choose([floor_record(8.0), under, over], LIMIT) is over
    assert sizing.choose([floor_record(8.0), under], LIMIT) is None


def test_no_upset_counts_as_the_top_of_the_range():
    held = record(A, delay=50e-12, qcrit=100.0, no_upset=True)
    assert sizing.choose([floor_record(8.0), held], LIMIT) is held


def test_failed_point_is_never_chosen_but_stays_in_the_table():
    failed = record(A, status="failed")
    good = record(B, delay=200e-12)
    records = [floor_record(), failed, good]
    chosen = sizing.choose(records, LIMIT)
    assert chosen is good
    table = sizing.rows(records, LIMIT, chosen)
    assert [row["status"] for row in table] == ["ok", "failed", "ok"]
    assert table[1]["reason"] == "simulate: ngspice failed"
    assert table[1]["delay_slow_ps"] == "" and table[1]["qualifies"] == ""
    assert table[2]["chosen"] == "yes"
    lines = sizing.report(records, LIMIT, chosen, 1.0)
    assert any(line.startswith(f"{A.describe()}: failed, simulate: ngspice failed") for line in lines)


def test_no_qualifying_point_chooses_nothing():
    assert sizing.choose([floor_record(), record(A, margin=0.0)], LIMIT) is None
    lines = sizing.report([floor_record(), record(A, margin=0.0)], LIMIT, None, 1.0)
    assert lines[-1].startswith("no point qualifies")


def test_failed_first_sizing_leaves_no_floor():
    with pytest.raises(SizingError, match="first sizing .* failed"):
        sizing.choose([record(FIRST, status="failed"), record(A)], LIMIT)
    with pytest.raises(SizingError, match="lacks the first sizing"):
        sizing.choose([record(A)], LIMIT)


def test_table_names_its_writer():
    text = sizing.table_text(sizing.rows([floor_record()], LIMIT, None), "run of today")
    first, header = text.splitlines()[:2]
    assert first == "# written by flupa size (flupa/study/sizing.py), run of today"
    assert header.split(",") == list(sizing.COLUMNS)


def test_grid_holds_the_first_sizing_and_every_width():
    points = sizing.grid()
    assert len(points) == 36 and FIRST in points
    assert {point.wp for point in points} == {0.15, 0.30, 0.60, 1.00}


def test_sized_schematic_changes_only_the_widths():
    text = (ROOT / "cells" / "npx_xor2.spice").read_text()
    sized = sizing.sized_schematic(text, {"pass": 2.0, "inverter_n": 4.0, "inverter_p": 0.15})
    widths = {device.name: device.width for device in netlist.parse(sized).devices}
    assert widths == {"XMQ1": 2.0, "XMQ2": 2.0, "XMQ3": 2.0, "XMQ4": 2.0,
                      "XMN1": 4.0, "XMN2": 4.0, "XMP1": 0.15, "XMP2": 0.15}
    before = [line.split()[:6] for line in text.splitlines() if line.startswith("X")]
    after = [line.split()[:6] for line in sized.splitlines() if line.startswith("X")]
    assert before == after


def test_sized_schematic_refuses_garbled_text():
    with pytest.raises(SizingError, match="no readable w"):
        sizing.sized_schematic(".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n", sizing.FIRST)


def test_margin_limit_from_the_specification(tmp_path):
    assert sizing.margin_limit() == 10
    config = tmp_path / "bad.toml"
    config.write_text('[[spec]]\nname = "nm_h_x"\nfigure = "nm_x.nm_h_pct"\nmin = "ten"\n')
    with pytest.raises(SizingError, match="no numeric min"):
        sizing.margin_limit(config)
    config.write_text("[[spec]\n")
    with pytest.raises(SizingError, match="garbled"):
        sizing.margin_limit(config)
    with pytest.raises(SizingError, match="no configuration"):
        sizing.margin_limit(tmp_path / "missing.toml")
    config.write_text('[[spec]]\nname = "vm_x"\nfigure = "vm_x.vm_error_pct"\nmax = 5\n')
    with pytest.raises(SizingError, match="no noise-margin spec row"):
        sizing.margin_limit(config)


def test_figure_reads_only_a_table_of_flupa_size(tmp_path, capsys, tool):
    figure = tool("sizing_figure")
    table = tmp_path / "sizing.csv"
    assert figure.main(["--table", str(table), "--out", str(tmp_path / "out.png")]) == 2
    assert "no table" in capsys.readouterr().err
    table.write_text("pass_um,wn_um\n0.5,2\n")
    with pytest.raises(figure.TableError, match="not written by flupa size"):
        figure.read(table)
    records = [floor_record(), record(A, delay=80e-12)]
    text = sizing.table_text(sizing.rows(records, LIMIT, records[1]), "run of today")
    table.write_text(text)
    points, run = figure.read(table)
    assert run == "run of today"
    assert [point["chosen"] for point in points] == [False, True]
    assert points[1]["delay"] == pytest.approx(80.0)
    table.write_text(text.replace(",80.0,80.0,", ",80.0,eighty,"))
    with pytest.raises(figure.TableError, match="line 4: unreadable"):
        figure.read(table)
    table.write_text(text.replace("nm_h_slow_pct", "nm_h_pct"))
    with pytest.raises(figure.TableError, match="lacks the columns nm_h_slow_pct"):
        figure.read(table)
    assert not (tmp_path / "out.png").exists()


def test_point_that_does_not_draw_is_recorded_as_failed(tmp_path, kit):
    found = sizing.measure(Point(0.5, 7.0, 0.3), tmp_path / "wide", [], kit)
    assert found["status"] == "failed"
    assert found["reason"].startswith("draw: npx_xor2: ") and "does not fit" in found["reason"]
    assert found["corners"] == {} and found["seconds"] >= 0


def test_point_without_signoff_is_recorded_as_failed(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    found = sizing.measure(FIRST, tmp_path / "first", [], kit)
    assert (found["status"], found["reason"]) == ("failed", "extract: signoff is not installed")


def test_sweep_needs_both_corners(tmp_path):
    from flupa.char import corners
    table = corners.load()
    with pytest.raises(SizingError, match="needs the typ and slow corners"):
        sizing.sweep([table["typ"]], tmp_path)


def test_size_command_exits_by_the_choice(tmp_path, monkeypatch, capsys):
    from flupa.cli import main
    table = tmp_path / "doc" / "sizing.csv"
    refused = [floor_record(), record(A, margin=0.0)]
    monkeypatch.setattr(sizing, "sweep", lambda corners, build, jobs: refused)
    assert main(["size", "--build", str(tmp_path), "--table", str(table)]) == 1
    out = capsys.readouterr().out
    assert "no point qualifies" in out and f"size: wrote {table}" in out
    assert table.read_text().startswith("# written by flupa size")

    taken = [floor_record(), record(A, delay=80e-12)]
    monkeypatch.setattr(sizing, "sweep", lambda corners, build, jobs: taken)
    assert main(["size", "--build", str(tmp_path), "--table", str(table)]) == 0
    assert f"chosen: {A.describe()}" in capsys.readouterr().out

    # no first sizing leaves no floor: nothing is chosen, the table is still written and the cause named
    monkeypatch.setattr(sizing, "sweep", lambda corners, build, jobs: [record(A)])
    assert main(["size", "--build", str(tmp_path), "--table", str(table)]) == 1
    assert "lacks the first sizing" in capsys.readouterr().err
    assert main(["size", "--jobs", "0", "--table", str(table)]) == 2
