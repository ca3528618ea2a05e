import hashlib
import json
import shutil
from pathlib import Path

import pytest

from koltap import results

CASE = Path(__file__).parent / "cases" / "results"


def table(case=CASE):
    report = results.read_report(case / "report" / "report.json")
    values = results.read_values(case / "report" / "spec" / "values.csv")
    corners, rows = results.load_config("signoff/koltap.toml", case)
    return results.render(report, values, corners, rows, "0123456789ab")


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_known_report_gives_known_table():
    assert table() == (CASE / "results.rst").read_text()


def test_included_rows_and_corners_come_first():
    corners, rows = results.load_config("signoff/koltap.toml", CASE)
    assert corners == ["tt", "ss_hot"]
    assert [row["name"] for row in rows][:2] == ["tap_spacing", "read_eye_width"]


def test_sample_range_in_both_orders():
    records = [("tt sample 1", 6.5, "schematic"), ("tt sample 2", -3.25, "schematic")]
    assert results.figures(records, ["tt"]) == ["-3.25 to 6.5 (2 samples)"]
    assert results.figures(records[::-1], ["tt"]) == ["-3.25 to 6.5 (2 samples)"]


def test_statistic_bounds_in_both_orders():
    records = [("tt, 3sigma of 20 samples", 11.75, "schematic"), ("tt, 3sigma of 20 samples", -13.5, "schematic")]
    assert results.figures(records, ["tt", "ss_hot"]) == ["-13.5 to 11.75 (3sigma of 20 samples)", ""]
    assert results.figures(records[::-1], ["tt", "ss_hot"]) == ["-13.5 to 11.75 (3sigma of 20 samples)", ""]


def test_source_of_configured_benches():
    assert results.source({"figure": "logic.failures"}, [("tt", 0.0, "configured")]) == "RTL in Icarus, on the model"
    assert results.source({"figure": "vref.vref_ratio"}, [("tt", 0.7, "schematic")]) == "schematic"
    assert results.source({"figure": "model.adapt_word_clocks"}, [("tt", 1.0, "schematic")]) == "model"


def test_row_missing_from_the_report_fails(copy):
    path = copy / "report" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "vref_ratio"]
    path.write_text(json.dumps(report))
    with pytest.raises(RuntimeError, match="vref_ratio"):
        table(copy)


def test_stretch_row_without_its_note_fails(copy):
    path = copy / "report" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["notes"] = report["checks"]["spec"]["notes"][:1]
    path.write_text(json.dumps(report))
    with pytest.raises(RuntimeError, match="read_eye_width_stretch"):
        table(copy)


@pytest.mark.parametrize("text", ['{"verdict": "OPEN", "checks": {', '{"verdict": "OPEN", "not_run": []}', ""])
def test_garbled_report_fails(copy, text):
    (copy / "report" / "report.json").write_text(text)
    with pytest.raises(RuntimeError):
        table(copy)


def test_partial_run_fails(copy):
    path = copy / "report" / "report.json"
    report = json.loads(path.read_text())
    report["not_run"] = ["faults"]
    path.write_text(json.dumps(report))
    with pytest.raises(RuntimeError, match="partial"):
        table(copy)


@pytest.mark.parametrize("line", ["vref_ratio,tt,high,,schematic", ",tt,0.7,,schematic"])
def test_garbled_figures_fail(copy, line):
    path = copy / "report" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(RuntimeError):
        table(copy)


def test_missing_files_fail(copy):
    (copy / "report" / "spec" / "values.csv").unlink()
    with pytest.raises(RuntimeError, match="no figures file"):
        table(copy)
    with pytest.raises(RuntimeError, match="cannot read the report"):
        results.read_report(copy / "missing.json")
    with pytest.raises(RuntimeError, match="configuration"):
        results.load_config("signoff/missing.toml", copy)


def test_changed_input_fails(copy):
    limits = copy / "signoff" / "koltap.limits.toml"
    digest = hashlib.sha256(limits.read_bytes()).hexdigest()
    results.check_inputs({"signoff/koltap.limits.toml": digest}, copy)
    limits.write_text(limits.read_text() + "\n")
    with pytest.raises(RuntimeError, match="koltap.limits.toml"):
        results.check_inputs({"signoff/koltap.limits.toml": digest}, copy)
    with pytest.raises(RuntimeError, match="gone.sp"):
        results.check_inputs({"benches/gone.sp": digest}, copy)


def _run(folder, bench, place, log=None):
    place = folder / bench / place
    place.mkdir(parents=True)
    (place / "run.sp").write_text("deck\n")
    if log is not None:
        (place / "command.log").write_text(log)
    return place


def test_run_times_take_printed_cpu_and_sum_samples(tmp_path):
    _run(tmp_path, "lane", "tt", "bit_errors = 0\ncpu_s = 1800.5\n")
    _run(tmp_path, "lane", "ss_hot", "cpu_s = 900\n")
    _run(tmp_path, "delay_loop", "tt_sample_1", "cpu_s = 200\n")
    _run(tmp_path, "delay_loop", "tt_sample_2", "cpu_s = 100\n")
    _run(tmp_path, "vref", "tt")
    runs = results.run_times(tmp_path)
    assert ("lane", "tt", 1800.5) in [run[:3] for run in runs]
    table = results.times_table(runs, ["tt", "ss_hot"])
    assert "   * - lane\n     - 1800\n     - 900\n" in table
    assert "   * - delay_loop\n     - 300 (2 runs)\n     -\n" in table
    assert "   * - vref\n     - 0w\n" in table
    assert "costs 50 CPU minutes" in table  # 1800.5 + 900 + 300 s and the deck's wall seconds


def test_run_times_fail_on_garbled_cpu(tmp_path):
    _run(tmp_path, "lane", "tt", "cpu_s = nan-ish\n")
    with pytest.raises(RuntimeError, match="cpu_s"):
        results.run_times(tmp_path)


def test_run_times_fail_without_runs(tmp_path):
    with pytest.raises(RuntimeError, match="no run folder"):
        results.run_times(tmp_path / "absent")
    with pytest.raises(RuntimeError, match="no bench run"):
        results.run_times(tmp_path)


def test_printed_figures_table_both_corners(tmp_path):
    _run(tmp_path, "lane", "tt", "note: codes searched\nbit_errors = 0\ntrim_code = 8\ncpu_s = 1800.5\n")
    _run(tmp_path, "lane", "ss_hot", "bit_errors = 2\ncpu_s = 900\n")
    figures = results.printed_figures(tmp_path, "lane", ["tt", "ss_hot"])
    assert figures == {"tt": {"bit_errors": 0, "trim_code": 8, "cpu_s": 1800.5},
                       "ss_hot": {"bit_errors": 2, "cpu_s": 900}}
    table = results.figures_table("lane", figures, ["tt", "ss_hot"])
    assert "   * - bit_errors\n     - 0\n     - 2\n" in table
    assert "   * - trim_code\n     - 8\n     -\n" in table
    assert table.index("bit_errors") < table.index("trim_code") < table.index("cpu_s")


def test_printed_figures_fail_when_missing_or_garbled(tmp_path):
    _run(tmp_path, "lane", "tt", "bit_errors = 0\n")
    with pytest.raises(RuntimeError, match="no log of bench lane at ss_hot"):
        results.printed_figures(tmp_path, "lane", ["tt", "ss_hot"])
    _run(tmp_path, "lane", "ss_hot", "bit_errors = many\n")
    with pytest.raises(RuntimeError, match="bit_errors"):
        results.printed_figures(tmp_path, "lane", ["tt", "ss_hot"])
    _run(tmp_path, "lane", "ss_cold", "Traceback (most recent call last)\n")
    with pytest.raises(RuntimeError, match="no printed figure"):
        results.printed_figures(tmp_path, "lane", ["ss_cold"])


def test_bench_corners_follow_the_rows():
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    rows = [{"figure": "drift.drift_ui", "corners": ["tt", "ss_cold", "ff_cold"]},
            {"figure": "lane.bit_errors"}, {"figure": "model.trim_range_ps", "corners": ["ff_cold"]},
            {"figure": "model.read_eye_width_ui", "corners": ["ss_hot"]}]
    assert results.bench_corners("drift", rows, corners) == ["tt", "ss_cold", "ff_cold"]
    assert results.bench_corners("lane", rows, corners) == corners
    assert results.bench_corners("model", rows, corners) == ["ss_hot", "ff_cold"]
    assert results.bench_corners("model", list(reversed(rows)), corners) == ["ss_hot", "ff_cold"]
    with pytest.raises(RuntimeError, match="no row holds a figure of bench deser_handoff"):
        results.bench_corners("deser_handoff", rows, corners)


def test_only_the_model_estimates_are_labelled_model():
    records = [("tt", 1.0, "schematic")]
    assert results.source({"figure": "model.read_eye_width_ui"}, records) == "model"
    assert results.source({"figure": "model.trim_range_ps"}, records) == "schematic"
    assert results.source({"figure": "lane.combiner_eye_mvppd"}, records) == "schematic"


def summary(case=CASE):
    report = results.read_report(case / "report" / "report.json")
    values = results.read_values(case / "report" / "spec" / "values.csv")
    corners, rows = results.load_config("signoff/koltap.toml", case)
    names = results.included_rows("signoff/koltap.toml", case)
    return results.summary(report, values, corners, rows, names, "0123456789ab")


def test_readme_summary_holds_only_the_included_rows_by_corner():
    text = summary()
    assert "commit 0123456789ab" in text
    assert "| tap_spacing | 475 to 525 ps | 506.8 | 530.2 |" in text
    assert "| read_eye_width |" in text
    assert "vref_ratio" not in text and "serialiser_jitter" not in text


def test_readme_summary_replaces_only_its_part():
    text = f"# Title\nbefore\n{results.README_START}\nold table\n{results.README_END}\nafter\n"
    placed = results.place_summary(text, "| new |\n")
    assert placed == f"# Title\nbefore\n{results.README_START}\n| new |\n{results.README_END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{results.README_START}\n{results.README_START}\n{results.README_END}\n"])
def test_readme_without_one_of_each_marker_fails(text):
    with pytest.raises(RuntimeError, match="marker"):
        results.place_summary(text, "| new |\n")


# BUDGETS
REFERENCE = {("fir", "tt"): 300, ("section", "tt"): 30}


def _runs(lane=(600, 900), model=(200, 100), samples=(60, 90)):
    runs = [("fir", "tt", 100.0, 5.0), ("section", "tt", 10.0, 1.0), ("vref", "tt", None, 2.0)]
    runs += [("lane", corner, cpu, 1.0) for corner, cpu in zip(("tt", "ss_hot"), lane)]
    runs += [("model", corner, cpu, 1.0) for corner, cpu in zip(("tt", "ss_hot"), model)]
    runs += [("delay_loop", f"tt_sample_{index}", cpu, 1.0) for index, cpu in enumerate(samples, start=1)]
    return runs


def test_machine_ratio_known():
    assert results.machine_ratio(_runs(), REFERENCE) == pytest.approx(3.0)


def test_machine_ratio_fails_without_printed_cpu():
    runs = [("fir", "tt", None, 50.0), ("section", "tt", 10.0, 1.0)]
    with pytest.raises(RuntimeError, match="fir at tt"):
        results.machine_ratio(runs, REFERENCE)
    with pytest.raises(RuntimeError, match="section at tt"):
        results.machine_ratio(runs[:1] + [("fir", "tt", 100.0, 1.0)], REFERENCE)


@pytest.mark.parametrize("lane, model, samples", [((600, 900), (200, 100), (60, 90)), ((900, 600), (100, 200), (90, 60))])
def test_budgets_take_the_dearest_in_either_order(lane, model, samples):
    seconds = results.budget_seconds(_runs(lane, model, samples), [300, 420])
    assert seconds["lane_corner"] == 900 and seconds["model_corner"] == 200 and seconds["loop_sample"] == 90
    assert seconds["block_runs"] == 420
    assert seconds["other_benches"] == 100 + 10 + 2 + 60 + 90
    assert seconds["whole_run"] == 100 + 10 + 2 + 1500 + 300 + 150


def test_budget_status_uses_the_scaled_minutes():
    seconds = {"lane_corner": 900, "model_corner": 300, "block_runs": 301, "other_benches": 3600, "loop_sample": 60,
               "whole_run": 8400}
    rows = {name: tuple(row) for name, *row in results.budgets(seconds, 3.0)}
    assert rows["lane_corner"][2:] == (15.0, 45.0, "met")
    assert rows["model_corner"][4] == "met" and rows["block_runs"][3] == pytest.approx(15.05)
    assert rows["block_runs"][4] == "missed"
    assert rows["whole_run"][4] == "met" and rows["other_benches"][4] == "met"


def test_budgets_fail_without_runs_or_block_times():
    with pytest.raises(RuntimeError, match="lane"):
        results.budget_seconds([r for r in _runs() if r[0] != "lane"], [300])
    with pytest.raises(RuntimeError, match="block runs"):
        results.budget_seconds(_runs(), [])


def test_block_seconds_need_every_run(tmp_path):
    for bench in ("lane", "model"):
        (tmp_path / bench / "tt").mkdir(parents=True)
        (tmp_path / bench / "tt" / "command.log").write_text(
            "lock_cpu_s = 60\nblocks_cpu_s = 100\naperture_cpu_s = 4\ntrim_cpu_s = 200\ncpu_s = 900\n")
    assert results.block_seconds(tmp_path, ["tt"]) == [364, 364]
    (tmp_path / "model" / "tt" / "command.log").write_text("lock_cpu_s = 60\nblocks_cpu_s = 100\ncpu_s = 900\n")
    with pytest.raises(RuntimeError, match="aperture_cpu_s"):
        results.block_seconds(tmp_path, ["tt"])


def drawn_report(lvs="pass", figures=True):
    spec = {"status": "pass", "notes": [], "items": [{"name": "section_lock_margin", "status": "pass"}]}
    checks = {name: {"status": "pass", "items": [{"name": "delay_section", "status": "pass", "text": "no violation"}],
                     "figures": {}} for name in results.DRAWN_CHECKS}
    checks["lvs"]["status"] = lvs
    if figures:
        checks["lvs"]["figures"] = {"delay_section.area_um2": {"value": 6051.3}}
        checks["pex"]["figures"] = {"delay_section.wiring_fF": {"value": 482.4}}
    checks["spec"] = spec
    return {"name": "delay_section", "verdict": "PASS", "not_run": [], "checks": checks}


DRAWN_ROWS = [{"name": "section_lock_margin", "figure": "section_drawn.lock_margin_ps", "min": 100, "unit": "ps"}]


def test_drawn_table_holds_checks_figures_and_rows_by_corner():
    values = {"section_lock_margin": [("ss_hot", 180.5, "layout"), ("tt", 243.1, "layout")]}
    text = results.drawn_table(drawn_report(lvs="fail"), values, ["tt", "ss_hot"], DRAWN_ROWS, "0123456789ab")
    assert "   * - lvs\n     - fail\n" in text
    assert "   * - delay_section.area_um2\n     - 6051\n" in text
    assert "   * - delay_section.wiring_fF\n     - 482.4\n" in text
    assert text.endswith("   * - section_lock_margin\n     - at least 100\n     - ps\n     - 243.1\n     - 180.5\n"
                         "     - met\n")


def test_drawn_table_fails_without_a_figure_or_a_check():
    with pytest.raises(RuntimeError, match="wiring_fF|area_um2"):
        results.drawn_table(drawn_report(figures=False), {}, ["tt"], DRAWN_ROWS, "0123456789ab")
    report = drawn_report()
    del report["checks"]["drc"]
    with pytest.raises(RuntimeError, match="drc"):
        results.drawn_table(report, {}, ["tt"], DRAWN_ROWS, "0123456789ab")


def test_benches_with_a_drawn_cell_are_labelled(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "range.sp").write_text("range\nxsec a b c d v n vdd 0 delay_section\n.end\n")
    (tmp_path / "benches" / "vref.sp").write_text("vref\nxvref vref vdd 0 vref_gen\n* delay_section\n.end\n")
    (tmp_path / "signoff" / "bit.toml").write_text(
        '[[cell]]\nname = "delay_section"\nlayout = "build/layout/delay_section.gds"\n'
        '[[cell]]\nname = "delay_cell"\nlayout = ""\n'
        '[[bench]]\nname = "fir"\ncommand = "x"\ncell = ["preamp", "delay_section"]\n'
        '[[bench]]\nname = "slicer"\ncommand = "x"\ncell = ["delay_cell"]\n'
        '[[bench]]\nname = "range"\ndeck = "benches/range.sp"\n'
        '[[bench]]\nname = "vref"\ndeck = "benches/vref.sp"\n')
    drawn = results.drawn_benches("signoff/bit.toml", tmp_path)
    assert drawn == {"fir", "range"}
    records = [("tt", 1.0, "schematic")]
    assert results.source({"figure": "fir.boost_db"}, records, drawn) == "schematic, delay sections extracted"
    assert results.source({"figure": "slicer.offset"}, records, drawn) == "schematic"
    assert results.source({"figure": "model.read_eye_width_ui"}, records, drawn) == "model"


def test_drawn_benches_fail_without_their_deck(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bit.toml").write_text('[[bench]]\nname = "range"\ndeck = "benches/range.sp"\n')
    with pytest.raises(RuntimeError, match="no deck"):
        results.drawn_benches("signoff/bit.toml", tmp_path)
