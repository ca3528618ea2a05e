import pytest

from koltap import zq_logic


def comparator(pullup=(20, 24), pulldown=(40, 45), calls=None):
    """Comparator q of a replica that is past VDDQ/2 from the given code up, direct and swapped.

    A flip of 0 is past everywhere and one of 64 nowhere. Swapped, q answers with the inverse sense.
    """
    def judge(select, swap, codes, pullup_code):
        if calls is not None:
            calls.append((select, swap, list(codes), pullup_code))
        flip = (pulldown if select else pullup)[swap]
        past = [code >= flip for code in codes]
        above = [not value for value in past] if select else past
        return [value != bool(swap) for value in above]

    return judge


def test_mean_of_direct_and_swapped(tmp_path):
    result = zq_logic.search(tmp_path, comparator())
    assert result["done"] == 1 and result["fail"] == 0
    assert (result["pu_direct"], result["pu_swapped"], result["pu"]) == (20, 24, 22)
    assert (result["pd_direct"], result["pd_swapped"], result["pd"]) == (40, 45, 42)


def test_mean_in_both_orders_and_rounded_down(tmp_path):
    swapped_first = zq_logic.search(tmp_path / "a", comparator(pullup=(24, 20), pulldown=(45, 40)))
    assert (swapped_first["pu"], swapped_first["pd"]) == (22, 42)
    odd = zq_logic.search(tmp_path / "b", comparator(pullup=(20, 25), pulldown=(41, 40)))
    assert (odd["pu"], odd["pd"]) == (22, 40)


def test_walks_both_ways_from_the_start_code(tmp_path):
    result = zq_logic.search(tmp_path, comparator(pullup=(40, 43), pulldown=(10, 13)))
    assert (result["pu_direct"], result["pu_swapped"], result["pu"]) == (40, 43, 41)
    assert (result["pd_direct"], result["pd_swapped"], result["pd"]) == (10, 13, 11)


@pytest.mark.parametrize("start, compare_words", [(10, 5), (50, 5), (32, 0), (32, 2), (32, 15)])
def test_other_start_codes_and_comparison_lengths(tmp_path, start, compare_words):
    result = zq_logic.search(tmp_path, comparator(), start=start, compare_words=compare_words)
    assert (result["pu_direct"], result["pu_swapped"], result["pd_direct"], result["pd_swapped"]) == (20, 24, 40, 45)


def test_flips_at_the_ends_of_the_range(tmp_path):
    result = zq_logic.search(tmp_path, comparator(pullup=(1, 1), pulldown=(63, 63)))
    assert result["done"] == 1 and (result["pu"], result["pd"]) == (1, 63)


def test_windows_follow_the_walk(tmp_path):
    calls = []
    result = zq_logic.search(tmp_path, comparator(pullup=(20, 21), pulldown=(14, 15), calls=calls))
    assert (result["pu"], result["pd"]) == (20, 14)

    # Direct walk: the start code alone, then the start leading in and 16 codes downward
    assert calls[0] == (0, 0, [32], 32)
    assert calls[1] == (0, 0, [32, *range(31, 15, -1)], 32)

    # Swapped walk: straight towards the direct result and four codes past it
    assert calls[2] == (0, 1, list(range(32, 15, -1)), 32)

    # The pull-down replica faces the pull-up at the found code
    assert all(call[3] == 20 for call in calls if call[0] == 1)
    assert calls[3] == (1, 0, [32], 20)
    assert calls[4][2][:2] == [32, 31]
    assert result["logic_runs"] == len(calls) + 1 <= 10


def test_open_resistor(tmp_path):
    result = zq_logic.search(tmp_path, comparator(pullup=(0, 0)))
    assert (result["done"], result["fail"], result["fail_open"], result["fail_short"]) == (0, 1, 1, 0)
    assert "pu" in result and "pu_direct" not in result


def test_shorted_resistor(tmp_path):
    result = zq_logic.search(tmp_path, comparator(pullup=(64, 64)))
    assert (result["done"], result["fail"], result["fail_open"], result["fail_short"]) == (0, 1, 0, 1)


@pytest.mark.parametrize("pulldown", [(0, 0), (64, 64), (40, 64)])
def test_pulldown_failure_sets_fail_only(tmp_path, pulldown):
    result = zq_logic.search(tmp_path, comparator(pulldown=pulldown))
    assert (result["done"], result["fail"], result["fail_open"], result["fail_short"]) == (0, 1, 0, 0)
    assert result["pu"] == 22


def test_missing_table_raises(tmp_path):
    binary = zq_logic.compile_logic(tmp_path)
    with pytest.raises(RuntimeError, match="no decision table"):
        zq_logic.run_logic(binary, tmp_path / "missing.txt")


def test_garbled_table_raises(tmp_path):
    binary = zq_logic.compile_logic(tmp_path)
    table = tmp_path / "table.txt"
    table.write_text("// select 0 swap 0\n" + " ".join(["1"] * 64) + "\n")
    with pytest.raises(RuntimeError, match="exit"):
        zq_logic.run_logic(binary, table)
    with pytest.raises(ValueError):
        zq_logic.write_table(table, {(select, swap): [None] * 63 for select in (0, 1) for swap in (0, 1)})


def test_icarus_crash_raises(tmp_path):
    broken = tmp_path / "koltap_zq_cal.sv"
    broken.write_text(zq_logic.LOGIC.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog"):
        zq_logic.search(tmp_path, comparator(), sources=(zq_logic.HARNESS, broken))


def test_short_comparator_run_raises(tmp_path):
    with pytest.raises(RuntimeError, match="judged"):
        zq_logic.search(tmp_path, lambda select, swap, codes, pullup: [True])


def test_comparator_clock_too_long_raises(tmp_path):
    wrong = tmp_path / "koltap_zq_cal.sv"
    wrong.write_text(zq_logic.LOGIC.read_text().replace("period - (period >> 1)", "4'd1"))
    with pytest.raises(RuntimeError, match="zq_clock high for 7 word clocks"):
        zq_logic.search(tmp_path, comparator(), sources=(zq_logic.HARNESS, wrong), compare_words=8)
