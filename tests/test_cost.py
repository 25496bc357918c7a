import csv
import json
import math

import pytest

from flupa import ROOT
from flupa.char import CharError, bench, corners
from flupa.char.cell import settled
from flupa.cli import main
from flupa.study import StudyError, bench_cost, char_cost, latch, margins


def arc(delay=0.3, slew=0.2, energy=0.02):
    tables = {}
    for kind, names in char_cost.TABLES.items():
        value = {"delay": delay, "slew": slew, "energy": energy}[kind]
        for name in names:
            tables[name] = [[value, value], [value, value]]
    power = {name: tables.pop(name) for name in char_cost.TABLES["energy"]}
    return dict(tables, related="A", sense="positive_unate", power=[dict(power, when=None)])


def result(kept="from DC", **values):
    return {"outputs": {"Y": {"function": "A", "arcs": [arc(**values)]}},
            "choices": {"A Y rise": f"A rises, B=1, {kept}", "A Y fall": f"A falls, B=1, {kept}"}}


def test_delay_just_inside_and_just_past_one_percent():
    assert char_cost.score("delay", 0.3, 0.3 * 1.0099) < 1
    assert char_cost.score("delay", 0.3, 0.3 * 1.0101) > 1


def test_small_delay_just_inside_and_just_past_one_picosecond():
    # 1% of 50 ps is 0.5 ps, so the picosecond decides
    assert char_cost.score("slew", 0.05, 0.05 + 0.99e-3) < 1
    assert char_cost.score("slew", 0.05, 0.05 - 1.01e-3) > 1


def test_energy_just_inside_and_just_past_two_percent():
    assert char_cost.score("energy", 0.02, 0.02 * 1.0199) < 1
    assert char_cost.score("energy", 0.02, 0.02 * 0.9799) > 1
    assert char_cost.score("energy", 0.0, 0.0) == 0
    assert char_cost.score("energy", 0.0, 1e-6) == math.inf


def test_a_factor_of_two_is_far_out():
    assert char_cost.score("delay", 0.3, 0.6) == pytest.approx(100)
    assert char_cost.score("energy", 0.02, 0.01) == pytest.approx(25)


def test_largest_change_in_both_orders():
    reference = {("npx_fa_ll", "typ"): result(), ("npx_fa_ll", "slow"): result()}
    small, large = result(delay=0.301), result(delay=0.306)
    for first, second in ((small, large), (large, small)):
        worst, moved, _ = char_cost.compare(reference, {("npx_fa_ll", "typ"): first, ("npx_fa_ll", "slow"): second})
        assert worst["delay", True][0] == pytest.approx(2.0)
        assert worst["delay", True][3] == pytest.approx(0.306)
        assert worst["slew", True][0] == 0 and worst["energy", True][0] == 0 and not moved


def test_changed_energy_and_where_it_stands():
    reference = {("npx_cmp42", "slow"): result()}
    changed = result()
    changed["outputs"]["Y"]["arcs"][0]["power"][0]["fall_power"][1][0] = 0.0206
    worst, _, _ = char_cost.compare(reference, {("npx_cmp42", "slow"): changed})
    assert worst["energy", True][0] == pytest.approx(1.5)
    assert char_cost.describe("energy", worst["energy", True]) == \
        "npx_cmp42 slow Y from A fall_power [1][0]: 20 to 20.6 fJ"


def test_an_energy_entry_of_a_second_group_is_named_by_its_number():
    def grouped():
        found = result()
        (group,) = found["outputs"]["Y"]["arcs"][0]["power"]
        found["outputs"]["Y"]["arcs"][0]["power"] = [dict(group, when="B"), json.loads(json.dumps(dict(group, when="!B")))]
        return found

    changed = grouped()
    changed["outputs"]["Y"]["arcs"][0]["power"][1]["rise_power"][0][1] = 0.0194
    worst, _, _ = char_cost.compare({("npx_cmp42", "slow"): grouped()}, {("npx_cmp42", "slow"): changed})
    assert char_cost.describe("energy", worst["energy", True]) == \
        "npx_cmp42 slow Y from A rise_power 2 [0][1]: 20 to 19.4 fJ"
    # a result with another count of groups has other tables than its reference
    with pytest.raises(CharError, match="npx_cmp42 at slow has other tables than its reference"):
        char_cost.compare({("npx_cmp42", "slow"): result()}, {("npx_cmp42", "slow"): changed})


def test_an_arc_whose_kept_edge_moved_is_counted_apart():
    reference = {("npx_fa_ll", "typ"): result()}
    other = result(kept="after CI switched", delay=0.302, energy=0.04)
    worst, moved, _ = char_cost.compare(reference, {("npx_fa_ll", "typ"): other})
    assert worst["energy", False][0] == pytest.approx(50) and worst["energy", True][0] == 0
    assert worst["delay", False][0] == pytest.approx(2 / 3, rel=1e-6)
    assert len(moved) == 2
    row = {"delay_score": 0.5, "slew_score": 0.5, "energy_score": 0.5, "moved_delay_score": 0.5,
           "moved_slew_score": 0.5, "moved_energy_score": 50.0}
    assert char_cost.within(row)
    assert not char_cost.within(dict(row, moved_slew_score=1.01))
    assert not char_cost.within(dict(row, energy_score=1.01))


def test_an_arc_without_its_kept_edge_fails():
    broken = result()
    del broken["choices"]["A Y fall"]
    with pytest.raises(CharError, match="no kept edge for Y from A"):
        char_cost.compare({("npx_fa_ll", "typ"): result()}, {("npx_fa_ll", "typ"): broken})


def test_energy_entries_of_edges_cut_short_are_judged_apart():
    reference = {("npx_cmp42", "slow"): result(energy=0.002)}
    asked = []

    def cut_short(key, kept, i, j):
        asked.append((key, kept, i, j))
        return "rises" in kept and i == 1

    worst, _, cut = char_cost.compare(reference, {("npx_cmp42", "slow"): result(energy=0.0021)}, cut_short)
    assert len(cut) == 2 and worst["cut", True][0] == pytest.approx(2.5)
    assert worst["energy", True][0] == pytest.approx(2.5)
    assert len(asked) == 8
    # within its limit, an entry is never run again
    asked.clear()
    char_cost.compare(reference, {("npx_cmp42", "slow"): result(energy=0.00201)}, cut_short)
    assert not asked


def test_an_output_just_inside_and_just_past_two_percent_of_its_rail():
    switching = {"S": "rise", "C": "fall"}
    cut = char_cost.CUT
    assert settled(switching, {"S": 1.08 * 0.9801, "C": 1.08 * 0.0199}, 1.08, cut, final=True) == ""
    assert settled(switching, {"S": 1.08 * 0.9799, "C": 1.08 * 0.0201}, 1.08, cut, final=True) == \
        "S is at 1.058 V, C is at 0.022 V"


def test_window_cuts_the_edge_of_a_large_load_short(build):
    typ = corners.load()["typ"]
    window = char_cost.Window(build, {"typ": typ}, {"slews": (0.05e-9,), "loads": (1e-15, 20e-12)})
    kept = "A rises, B=1, from DC"
    assert not window.cut_short(("npx_and2", "typ"), kept, 0, 0)
    assert window.cut_short(("npx_and2", "typ"), kept, 0, 1)
    with pytest.raises(CharError, match="no edge 'A rises, B=0, from DC'"):
        window.cut_short(("npx_and2", "typ"), "A rises, B=0, from DC", 0, 0)


def test_a_result_with_other_tables_fails():
    reference = {("npx_fa_ll", "typ"): result()}
    shorter = result()
    shorter["outputs"]["Y"]["arcs"][0]["cell_rise"] = [[0.3, 0.3]]
    with pytest.raises(CharError, match="other tables"):
        char_cost.compare(reference, {("npx_fa_ll", "typ"): shorter})
    with pytest.raises(CharError, match="no result of npx_fa_ll at typ"):
        char_cost.compare(reference, {})


def row(name, work, within):
    return {"variant": name, "work": work, "iterations": work, "within": within}


def test_fastest_passing_variant_in_both_orders():
    slow, fast, faster_out = row("slow", 1000, True), row("fast", 999, True), row("out", 1, False)
    assert char_cost.fastest([slow, fast, faster_out])["variant"] == "fast"
    assert char_cost.fastest([faster_out, fast, slow])["variant"] == "fast"
    assert bench_cost.fastest([fast, slow])["variant"] == "fast"
    assert bench_cost.fastest([slow, fast])["variant"] == "fast"
    with pytest.raises(CharError, match="no variant"):
        char_cost.fastest([faster_out])
    with pytest.raises(StudyError, match="no variant"):
        bench_cost.fastest([faster_out])


def test_garbled_stored_result_fails(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "npx_fa_ll.spice").write_text("* stand-in\n")
    variant = char_cost.VARIANTS[0]
    path = char_cost.folder(build, variant) / "char" / "npx_fa_ll" / "typ" / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text("{")
    typ = corners.load()["typ"]
    with pytest.raises(CharError, match="garbled result"):
        char_cost.stored(build, variant, [typ])
    with pytest.raises(CharError, match="garbled result"):
        char_cost.rows(build, [typ])


def test_missing_reference_fails(tmp_path):
    typ = corners.load()["typ"]
    with pytest.raises(CharError, match="no current results of the reference"):
        char_cost.rows(tmp_path, [typ])
    with pytest.raises(StudyError, match="no results of the reference"):
        bench_cost.rows(tmp_path, [typ])


def levels(**moved):
    figures = {"v_oh": 0.70, "v_ol": 0.0, "v_il": 0.40, "v_ih": 0.56}
    return {"inverters": {"Y": dict(figures, **moved), "Y_N": dict(figures)}}


def test_bench_change_just_inside_and_just_past_two_millivolts():
    reference = {("npx_and2", "typ"): levels()}
    inside = bench_cost.compare(reference, {("npx_and2", "typ"): levels(v_oh=0.7019)})
    past = bench_cost.compare(reference, {("npx_and2", "typ"): levels(v_ih=0.5621)})
    assert inside[0] < bench_cost.LIMIT < past[0]
    assert past[1] == "npx_and2 typ v_ih of Y: 0.5600 to 0.5621 V"


def test_bench_largest_change_in_both_orders():
    reference = {("npx_and2", "typ"): levels(), ("npx_and2", "slow"): levels()}
    small, large = levels(v_oh=0.701), levels(v_oh=0.695)
    for first, second in ((small, large), (large, small)):
        change, where = bench_cost.compare(reference, {("npx_and2", "typ"): first, ("npx_and2", "slow"): second})
        assert change == pytest.approx(0.005)


def test_bench_result_with_other_inverters_fails():
    reference = {("npx_and2", "typ"): levels()}
    other = levels()
    del other["inverters"]["Y_N"]
    with pytest.raises(StudyError, match="other inverters"):
        bench_cost.compare(reference, {("npx_and2", "typ"): other})


def test_garbled_bench_result_fails(tmp_path):
    typ = corners.load()["typ"]
    variant = bench_cost.VARIANTS[0]
    path = bench_cost.folder(tmp_path, variant, "npx_and2", "typ") / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text("[")
    with pytest.raises(StudyError, match="garbled result"):
        bench_cost.stored(tmp_path, variant, [typ])


def test_stored_results_of_other_settings_are_not_taken(tmp_path):
    typ = corners.load()["typ"]
    variant = bench_cost.VARIANTS[1]
    for cell in bench_cost.CELLS:
        path = bench_cost.folder(tmp_path, variant, cell, "typ") / "result.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"settings": {"method": "gear"}}))
    assert bench_cost.stored(tmp_path, variant, [typ]) is None


def test_unknown_variant(capsys):
    assert main(["cost", "char", "--variants", "reference,fastest"]) == 2
    assert "unknown variant 'fastest'" in capsys.readouterr().err
    assert main(["cost", "bench", "--variants", "nothing"]) == 2
    assert "unknown variant 'nothing'" in capsys.readouterr().err


def test_every_variant_differs_from_the_reference_in_one_named_way():
    for variants in (char_cost.VARIANTS, bench_cost.VARIANTS):
        names = [variant.name for variant in variants]
        assert len(set(names)) == len(names) and names[0] == "reference"
        assert variants[0].settings in (bench.REFERENCE, bench_cost.REFERENCE)


def forced(held, level):
    return {"states": [{"state": "A=0", "held": held, "levels": {"S": level, "P": 0.0}}]}


def test_forced_start_change_in_both_orders_and_a_new_held_state():
    reference = {("latch", "npx_fa_ll", "typ"): forced([], 1.08), ("latch", "npx_fa_ll", "slow"): forced([], 1.08)}
    small, large = forced([], 1.081), forced([], 1.075)
    for first, second in ((small, large), (large, small)):
        change, same = bench_cost.compare_latch(reference, {("latch", "npx_fa_ll", "typ"): first,
                                                            ("latch", "npx_fa_ll", "slow"): second})
        assert change == pytest.approx(0.005) and same
    _, same = bench_cost.compare_latch(reference, {("latch", "npx_fa_ll", "typ"): forced(["S"], 1.08),
                                                   ("latch", "npx_fa_ll", "slow"): forced([], 1.08)})
    assert not same
    with pytest.raises(StudyError, match="no forced-start result of npx_fa_ll at slow"):
        bench_cost.compare_latch(reference, {("latch", "npx_fa_ll", "typ"): small})


def chosen(name):
    lines = [line for line in (ROOT / "doc" / "study" / name).read_text().splitlines() if not line.startswith("#")]
    found = [row["variant"] for row in csv.DictReader(lines) if row["chosen"] == "yes"]
    assert len(found) == 1
    return found[0]


def test_the_benches_run_at_the_chosen_settings():
    variant, = bench_cost.lookup([chosen("bench_cost.csv")])
    assert (variant.settings, variant.latch) == (margins.SETTINGS, latch.SETTINGS)


def test_a_refused_variant_is_a_row_with_its_reason(build, monkeypatch):
    typ = corners.load()["typ"]
    variant = char_cost.lookup(["history"])[0]
    monkeypatch.setattr(char_cost, "CELLS", ("npx_and2",))

    def refuse(*args):
        raise CharError("npx_and2: S is at 0.970 V when B falls; the earlier edge has not settled")

    monkeypatch.setattr(char_cost.run, "characterise", refuse)
    char_cost.characterise([variant], [typ], build, 1)
    assert char_cost.refused(build, variant).endswith("the earlier edge has not settled")
    with pytest.raises(CharError, match="not settled"):
        char_cost.characterise([char_cost.VARIANTS[0]], [typ], build, 1)
    (char_cost.folder(build, variant) / char_cost.REFUSED).write_text("{")
    with pytest.raises(CharError, match="garbled record"):
        char_cost.refused(build, variant)


def test_a_missing_or_garbled_sample_fails(build, monkeypatch):
    monkeypatch.setattr(char_cost, "CELLS", ("npx_and2",))
    variant = char_cost.VARIANTS[0]
    char_cost.prepare(build, variant)
    assert char_cost.sampled(build, variant) is None
    char_cost._store(build, variant, char_cost.SAMPLED, {"iterations": 3000, "edges": 2})
    assert char_cost.sampled(build, variant) == 1500
    char_cost._store(build, variant, char_cost.SAMPLED, {"iterations": 3000, "edges": 0})
    with pytest.raises(CharError, match="garbled record"):
        char_cost.sampled(build, variant)
    (char_cost.folder(build, variant) / char_cost.SAMPLED).write_text("[")
    with pytest.raises(CharError, match="garbled record"):
        char_cost.sampled(build, variant)
