import json

import matplotlib.image
import numpy
import pytest

from koltap import logic, prbs, training_plot

PATTERN = numpy.array(prbs.prbs7(4 * 127), dtype=numpy.int8)


# UNKNOWN BITS
def test_unknown_bits_are_counted():
    assert logic.count_unknown("0101") == 0
    assert logic.count_unknown("0x1z") == 2
    assert logic.count_unknown("XXZZ10") == 4
    assert logic.count_unknown("UW-1") == 3


@pytest.mark.parametrize("text", ["", "01a1", "0 1", "2"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        logic.count_unknown(text)


# PRBS7 CHECK
def test_clean_prbs7_has_no_error():
    assert logic.prbs7_errors(PATTERN) == 0


def test_isolated_errors_count_three_each():
    bits = PATTERN.copy()
    bits[40] ^= 1
    assert logic.prbs7_errors(bits) == 3
    bits[200] ^= 1
    assert logic.prbs7_errors(bits) == 6


def test_adjacent_errors_are_not_counted_twice():
    # Adjacent errors cancel in the one later use they share: two own bits and two uses
    bits = PATTERN.copy()
    bits[100:102] ^= 1
    assert logic.prbs7_errors(bits) == 4


@pytest.mark.parametrize("bits", [[0, 1, 0], [[0, 1] * 8], [0, 1, 2, 0, 1, 0, 1, 1, 0]])
def test_garbled_stream_fails(bits):
    with pytest.raises(ValueError):
        logic.prbs7_errors(bits)


# SETTLING
def test_settling_word_known():
    words = [1, 64, 100, 128, 300]
    rows = [[32, 8], [32, 12], [31, 15], [31, 16], [31, 17]]
    # 15 is two away from 17, 16 one away
    assert logic.settle_word(words, rows) == 128


def test_settling_catches_a_late_excursion():
    words = [1, 50, 90, 120]
    rows = [[10], [20], [25], [20]]
    assert logic.settle_word(words, rows) == 120
    assert logic.settle_word(words, [[20], [25], [20], [20]]) == 90


def test_settling_from_the_start():
    assert logic.settle_word([1, 10], [[5, 5], [6, 4]]) == 1


def test_settling_sign_of_offset_codes():
    # An offset code going from -3 to +2 is 5 codes away, not 1
    assert logic.settle_word([1, 10, 20], [[-3], [2], [2]]) == 10


@pytest.mark.parametrize("words, rows", [([], []), ([1, 1], [[1], [2]]), ([2, 1], [[1], [2]]), ([1], [[1], [2]])])
def test_garbled_settling_input_fails(words, rows):
    with pytest.raises(ValueError):
        logic.settle_word(words, rows)


# WORDS AND BEATS
def test_beat_layout_known():
    data = numpy.zeros((logic.BITS, 16), dtype=numpy.int8)
    error = numpy.zeros((logic.BITS, 8), dtype=numpy.int8)
    data[0, 1] = 1      # even q0 of the earlier beat
    assert logic.pack_word(data, error) == 1
    data[0, 1], data[0, 0] = 0, 1   # odd q0
    assert logic.pack_word(data, error) == 1 << 4
    data[0, 0], error[0, 0] = 0, 1  # error q0
    assert logic.pack_word(data, error) == 1 << 8
    error[0, 0], data[0, 15] = 0, 1  # even q3 of the later beat
    assert logic.pack_word(data, error) == 1 << 15
    data[0, 15], data[2, 8] = 0, 1  # bit 2, odd q0 of the later beat
    assert logic.pack_word(data, error) == 1 << (48 + 16)


def test_beats_round_trip():
    random = numpy.random.default_rng(5)
    data = random.integers(0, 2, (logic.BITS, 16)).astype(numpy.int8)
    error = random.integers(0, 2, (logic.BITS, 8)).astype(numpy.int8)
    back_data, back_error = logic.unpack_word(logic.pack_word(data, error))
    assert numpy.array_equal(back_data, data) and numpy.array_equal(back_error, error)


def test_wrong_word_shape_fails():
    with pytest.raises(ValueError):
        logic.pack_word(numpy.zeros((8, 15)), numpy.zeros((8, 8)))
    with pytest.raises(ValueError):
        logic.pack_word(numpy.full((8, 16), 2), numpy.zeros((8, 8)))


def test_words_to_line_order():
    words = [0b10 | (0b1 << 16), 1 << 15]
    assert logic.words_to_line(words, 0).tolist() == [0, 1] + [0] * 14 + [0] * 15 + [1]
    assert logic.words_to_line(words, 1).tolist() == [1] + [0] * 31


# OBSERVED OUTPUTS
def test_observed_round_trip_with_signed_offset():
    fields = {"pre": numpy.arange(8), "main": numpy.full(8, 63), "post": numpy.arange(8) + 40,
              "swing": numpy.full(8, 24), "offset": numpy.array([-32, -1, 0, 1, 31, -5, 5, 2]),
              "preamp_cal": numpy.array([1, 0, 0, 0, 0, 0, 0, 1]), "trim": 41, "pu": 30, "pd": 36, "zq_code": 7,
              "zq_select": 1, "zq_swap": 0, "zq_clock": 1, "vctrl_release": 1, "train_done": 0, "train_fail": 1,
              "retrain_request": 1}
    value = logic.encode_observed(fields)
    assert value < 1 << logic.OBSERVED_WIDTH
    decoded = logic.decode_observed(value)
    for name, expected in fields.items():
        assert numpy.array_equal(decoded[name], expected), name


def test_observed_field_positions():
    # code_pre of bit 0 is the least significant field, retrain_request the most significant bit
    assert logic.decode_observed(5)["pre"][0] == 5
    assert logic.decode_observed(1 << (logic.OBSERVED_WIDTH - 1))["retrain_request"] == 1
    assert logic.decode_observed(0x3F << (4 * 48))["offset"][0] == -1
    with pytest.raises(ValueError):
        logic.decode_observed(1 << logic.OBSERVED_WIDTH)


# PARSING
RESULTS = """<testsuites name="results"><testsuite name="all">
<testcase name="good" classname="lane_cases" />
<testcase name="bad" classname="lane_cases"><failure message="trim 40" /></testcase>
<testcase name="crashed" classname="lane_cases"><error message="boom" /></testcase>
<testcase name="left" classname="lane_cases"><skipped /></testcase>
</testsuite></testsuites>"""


def test_results_parsed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic.parse_results(path) == {"good": "pass", "bad": "fail", "crashed": "fail", "left": "skip"}


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite>", "<testsuites></testsuites>",
                                  "<testsuites><testcase /></testsuites>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        logic.parse_results(path)


PORTS = """// One sentence.
module koltap_byte_lane #(
  parameter BITS = 8  // (not a port)
) (
  input  logic               clk_word, clk_beat,
  input  logic [BITS*4-1:0]  rx_even,
  output logic [BITS*8-1:0]  tx_beat,      // bit b at [8b+7:8b]
  output logic [5:0]         code_trim, code_pu,
  /* user data */
  input  logic [15:0]        reg_wdata,
  output logic               train_done
);
endmodule
"""


def test_output_ports_parsed():
    assert logic.output_ports(PORTS) == ["tx_beat", "code_trim", "code_pu", "train_done"]


def test_output_ports_of_the_top():
    outputs = logic.output_ports((logic.RTL / f"{logic.TOP}.sv").read_text())
    assert {"tx_beat", "rx_data", "code_trim", "reg_rdata", "retrain_request"} <= set(outputs)
    assert "clk_word" not in outputs and "dll_lock" not in outputs


@pytest.mark.parametrize("text", ["module other (output a);", "module koltap_byte_lane;",
                                  "module koltap_byte_lane (input a, b);", "module koltap_byte_lane (output [3:0]);"])
def test_garbled_port_list_fails(text):
    with pytest.raises(ValueError):
        logic.output_ports(text)


def test_case_records_read(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"name": "a", "passed": true}\n{"name": "a", "passed": false, "trim": 3}\n')
    assert logic.read_cases(path) == {"a": {"name": "a", "passed": False, "trim": 3}}
    path.write_text('{"name": "a"}\n{"name": \n')
    with pytest.raises(RuntimeError):
        logic.read_cases(path)


# STAND-IN DATA
def fields_at(trim, calibration=0, offset=0):
    fields = dict(logic.RESET_FIELDS, trim=trim)
    fields["preamp_cal"] = numpy.full(logic.BITS, calibration)
    fields["offset"] = numpy.full(logic.BITS, offset)
    return fields


def stream(source, fields, words):
    """Line bits of bit 0 from the source's hand-off words, each word's codes applied one word later."""
    return numpy.concatenate([source.word(fields)[0][0] for _ in range(words)])


def test_stand_in_passes_only_inside_its_window():
    source = logic.StandIn(range(20, 30), seed=2)
    passing = stream(source, fields_at(25), 40)
    assert logic.prbs7_errors(passing[16:]) == 0
    failing = stream(source, fields_at(31), 40)
    assert logic.prbs7_errors(failing[16:]) > 40


def test_stand_in_hand_off_continues_the_line():
    source = logic.StandIn(range(64), seed=2)
    bits = stream(source, fields_at(32), 20)
    # word 0 begins with line bit -1
    assert numpy.array_equal(bits[1:], PATTERN[:bits.size - 1])


def test_stand_in_offset_calibration_sense():
    raw = numpy.array([[4.0, -6.0]] * logic.BITS)
    source = logic.StandIn(range(64), seed=2, raw=raw, noise=0.0)
    source.word(fields_at(32, calibration=1, offset=0))
    data, error = source.word(fields_at(32, calibration=1, offset=0))
    # code 0: the even sampler (raw +4) reads 0, the odd one (raw -6) reads 1
    assert data[0, 1::2].tolist() == [0] * 8 and data[0, 0::2].tolist() == [1] * 8
    assert not error.any()
    source.word(fields_at(32, calibration=1, offset=5))
    data, _ = source.word(fields_at(32, calibration=1, offset=5))
    assert data[0, 1::2].tolist() == [1] * 8


# TRACE
def trace_file(path, rows=None):
    rows = rows or [[1, 32] + [8] * 40, [64, 32] + [9] * 40, [128, 40] + [10] * 40]
    path.write_text(json.dumps({"trace": {"columns": list(logic.TRACE_COLUMNS), "rows": rows}}))
    return path


def test_trace_records_changes_and_every_period():
    trace = logic.Trace(every=4)
    for word, row in ((1, (1,)), (2, (1,)), (3, (2,)), (4, (2,)), (5, (2,)), (8, (2,))):
        trace.record(word, row)
    assert trace.words == [1, 3, 4, 8]
    assert trace.settle() == 1
    with pytest.raises(ValueError):
        trace.record(8, (3,))


def test_trace_read_back(tmp_path):
    words, columns = logic.read_trace(trace_file(tmp_path / "trace.json"))
    assert words.tolist() == [1, 64, 128]
    assert columns["trim"].tolist() == [32, 32, 40] and columns["offset7"].tolist() == [8, 9, 10]


@pytest.mark.parametrize("text", [None, "", "{}", '{"trace": {"columns": ["word", "trim"], "rows": []}}',
                                  '{"trace": {"columns": ["word", "trim"], "rows": [[1, 2, 3]]}}',
                                  '{"trace": {"columns": ["word", "trim"], "rows": [[2, 1], [1, 1]]}}',
                                  '{"trace": {"columns": ["word", "trim"], "rows": [[1, 1.5]]}}'])
def test_missing_or_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        logic.read_trace(path)


# PLOT
def test_plot_written_at_its_size(tmp_path):
    out = tmp_path / "codes.png"
    training_plot.plot(trace_file(tmp_path / "trace.json"), out)
    assert matplotlib.image.imread(out).shape[:2] == (400, 640)
    training_plot.plot(trace_file(tmp_path / "trace.json"), out, bits=[3])
    assert out.stat().st_size > 0


def test_plot_of_a_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text('{"trace": {"columns": ["word"], "rows": [[1]]}}')
    with pytest.raises(RuntimeError):
        training_plot.plot(path, tmp_path / "codes.png")
    with pytest.raises(RuntimeError):
        training_plot.plot(tmp_path / "missing.json", tmp_path / "codes.png")
    assert not (tmp_path / "codes.png").exists()


def test_plot_of_a_bit_outside_the_lane_fails(tmp_path):
    with pytest.raises(ValueError):
        training_plot.plot(trace_file(tmp_path / "trace.json"), tmp_path / "codes.png", bits=[8])


# BENCH
def test_bench_without_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        logic.main(["--out", str(tmp_path / "run")])
    assert raised.value.code not in (0, None)
    assert "failures" not in capsys.readouterr().out


def test_bench_without_a_model_table_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        logic.main(["--out", str(tmp_path / "run"), "--table", f"tt={tmp_path / 'missing.json'}"])
    assert raised.value.code not in (0, None)
    assert "failures" not in capsys.readouterr().out


# VOTES
def test_votes_tell_pre_from_post():
    # Even ones only at positions 1 mod 4: the bit before (0 mod 4) is 1, the bit after (2 mod 4) is 0
    data = numpy.zeros((4, logic.BITS, 16), dtype=numpy.int8)
    data[:, :, 1::4] = 1
    data[:, :, 0::4] = 1
    error = numpy.ones((4, logic.BITS, 8), dtype=numpy.int8)
    balance = logic.vote_balance(data, error)
    assert balance["swing"].tolist() == [1.0] * logic.BITS
    assert balance["post"].tolist() == [1.0] * logic.BITS
    assert balance["pre"].tolist() == [0.0] * logic.BITS
    balance = logic.vote_balance(data, 1 - error)
    assert balance["swing"].tolist() == [0.0] * logic.BITS and balance["pre"].tolist() == [1.0] * logic.BITS


def test_pre_vote_of_the_last_even_bit_takes_the_next_word():
    # Only position 15 is an even one; the next word's bit 0 is 1 in word 0 and 0 in word 1
    data = numpy.zeros((3, logic.BITS, 16), dtype=numpy.int8)
    data[:2, :, 15] = 1
    data[1, :, 0] = 1
    error = numpy.ones((3, logic.BITS, 8), dtype=numpy.int8)
    assert logic.vote_balance(data, error)["pre"].tolist() == [0.5] * logic.BITS


@pytest.mark.parametrize("words", [1, 3])
def test_garbled_votes_fail(words):
    data = numpy.zeros((words, logic.BITS, 16), dtype=numpy.int8)
    with pytest.raises(ValueError):
        logic.vote_balance(data, numpy.zeros((words, logic.BITS, 8), dtype=numpy.int8))


@pytest.mark.parametrize("after_done", [0, -8, 2.5, "8192"])
def test_training_refuses_a_bad_count_after_done(tmp_path, after_done):
    with pytest.raises(ValueError, match="after_done"):
        logic.train_on_model(tmp_path / "none.json", after_done=after_done, run_folder=tmp_path)
