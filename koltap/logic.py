import argparse
import json
import os
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy

from koltap import prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOPLEVEL = "koltap_logic_tb"
TOP = "koltap_byte_lane"
BITS = 8
WORD_BITS = 16
CODE_MAX = 63
RESET_TRIM = 32
PERIOD_BITS = 127
BENCH_WORDS = 60000
CONFIG_VARIABLE = "KOLTAP_LOGIC_CONFIG"
# The model's small matrix products gain nothing from more threads, which only add CPU time
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

# OBSERVED VECTOR
# The wrapper's 'observe' concatenation, least significant field first
OBSERVED = (("pre", 6 * BITS), ("main", 6 * BITS), ("post", 6 * BITS), ("swing", 6 * BITS), ("offset", 6 * BITS),
            ("preamp_cal", BITS), ("trim", 6), ("pu", 6), ("pd", 6), ("zq_code", 6), ("zq_select", 1), ("zq_swap", 1),
            ("zq_clock", 1), ("vctrl_release", 1), ("train_done", 1), ("train_fail", 1), ("retrain_request", 1))
OBSERVED_WIDTH = sum(width for _, width in OBSERVED)
BIT_CODES = ("pre", "main", "post", "swing", "offset")
TRACE_COLUMNS = ("word", "trim") + tuple(f"{name}{bit}" for name in BIT_CODES for bit in range(BITS))


_FIELD_START = dict(zip([name for name, _ in OBSERVED],
                        numpy.cumsum([0] + [width for _, width in OBSERVED[:-1]]).tolist()))
_CODE_WEIGHTS = 1 << numpy.arange(6)


def decode_observed(value):
    """Fields of the wrapper's observed vector: per-bit code arrays (offset signed), preamp_cal as an
    array of 0 and 1, the rest as ints."""
    value = int(value)
    if not 0 <= value < 1 << OBSERVED_WIDTH:
        raise ValueError(f"observed value {value:#x} is outside {OBSERVED_WIDTH} bits")
    bits = numpy.unpackbits(numpy.frombuffer(value.to_bytes((OBSERVED_WIDTH + 7) // 8, "little"), numpy.uint8),
                            bitorder="little").astype(numpy.int64)
    codes = bits[:6 * BITS * len(BIT_CODES)].reshape(len(BIT_CODES), BITS, 6) @ _CODE_WEIGHTS
    fields = dict(zip(BIT_CODES, codes))
    fields["offset"] = numpy.where(codes[-1] >= 32, codes[-1] - 64, codes[-1])
    start = _FIELD_START["preamp_cal"]
    fields["preamp_cal"] = bits[start:start + BITS]
    for name, width in OBSERVED[len(BIT_CODES) + 1:]:
        start = _FIELD_START[name]
        fields[name] = int(bits[start:start + width] @ _CODE_WEIGHTS[:width]) if width > 1 else int(bits[start])
    return fields


def encode_observed(fields):
    """Inverse of decode_observed, for tests."""
    value, shift = 0, 0
    for name, width in OBSERVED:
        if name in BIT_CODES:
            field = sum((int(code) & 0x3F) << (6 * bit) for bit, code in enumerate(fields[name]))
        elif name == "preamp_cal":
            field = sum((int(flag) & 1) << bit for bit, flag in enumerate(fields[name]))
        else:
            field = int(fields[name])
        if not 0 <= field < 1 << width:
            raise ValueError(f"{name} does not fit {width} bits")
        value |= field << shift
        shift += width
    return value


# DESERIALISER BEATS
# Per bit the wrapper takes 24 bits: even, odd and error words of the earlier beat, then of the later.
# A hand-off word is odd q0, even q0, odd q1, even q1 ... of the earlier beat, then of the later, and
# error j belongs to the even bit at position 2j + 1.
_BEAT_ORDER = numpy.concatenate([numpy.concatenate([8 * beat + 2 * numpy.arange(4) + 1,   # even q0..q3
                                                     8 * beat + 2 * numpy.arange(4)])      # odd q0..q3
                                 for beat in range(2)])
# columns of [data | error] in the wrapper's order
_LAYOUT = numpy.concatenate([_BEAT_ORDER[:8], WORD_BITS + numpy.arange(4),
                             _BEAT_ORDER[8:], WORD_BITS + 4 + numpy.arange(4)])
_WEIGHTS = 1 << numpy.arange(24, dtype=numpy.int64)


def pack_word(data, error):
    """The wrapper's word_next for one word of every bit: data (bits, 16) in hand-off order, error (bits, 8)."""
    data, error = numpy.asarray(data), numpy.asarray(error)
    if data.shape != (BITS, WORD_BITS) or error.shape != (BITS, WORD_BITS // 2):
        raise ValueError(f"a word needs data ({BITS}, 16) and error ({BITS}, 8), not {data.shape} and {error.shape}")
    combined = numpy.concatenate([data, error], axis=1).astype(numpy.int64)
    if numpy.any((combined != 0) & (combined != 1)):
        raise ValueError("a decision is neither 0 nor 1")
    lanes = (combined[:, _LAYOUT] @ _WEIGHTS).astype("<u4")
    return int.from_bytes(lanes.view(numpy.uint8).reshape(BITS, 4)[:, :3].tobytes(), "little")


def unpack_word(value):
    """Inverse of pack_word."""
    value = int(value)
    data = numpy.zeros((BITS, WORD_BITS), dtype=numpy.int8)
    error = numpy.zeros((BITS, WORD_BITS // 2), dtype=numpy.int8)
    for bit in range(BITS):
        lane = (value >> (24 * bit)) & 0xFFFFFF
        layout = numpy.array([(lane >> index) & 1 for index in range(24)])
        for beat in range(2):
            data[bit, _BEAT_ORDER[8 * beat:8 * beat + 8]] = layout[12 * beat:12 * beat + 8]
            error[bit, 4 * beat:4 * beat + 4] = layout[12 * beat + 8:12 * beat + 12]
    return data, error


def words_to_line(words, bit):
    """Line-order bits of one lane bit from a list of rx_data or tx words (bit 0 earliest in each)."""
    return numpy.array([(int(word) >> (WORD_BITS * bit + index)) & 1 for word in words
                        for index in range(WORD_BITS)], dtype=numpy.int8)


# MEASUREMENTS
def count_unknown(text):
    """Bits of a simulator value string that are not 0 or 1 (x, z and the other states of a 9-value logic)."""
    text = str(text).strip()
    if not text or set(text) - set("01xXzZuUwWlLhH-"):
        raise ValueError(f"not a logic value: {text!r}")
    return sum(character not in "01" for character in text)


def prbs7_errors(bits):
    """Mismatches of a self-synchronising PRBS7 checker (x^7 + x^6 + 1) over a line-order stream, each bit
    predicted from the seven before it; the first seven bits only fill its history. An isolated line
    error counts three: the bit and its two later uses."""
    bits = numpy.asarray(bits)
    if bits.ndim != 1 or bits.size < 8 or numpy.any((bits != 0) & (bits != 1)):
        raise ValueError("a PRBS7 check needs a stream of at least 8 bits of 0 and 1")
    bits = bits.astype(numpy.int8)
    return int(numpy.count_nonzero(bits[7:] ^ bits[1:-6] ^ bits[:-7]))


def vote_balance(data, error):
    """Share of up votes of each bit's pre, post and swing loops, as the adaptation counts them, over
    consecutive hand-off words: data (words, bits, 16), error (words, bits, 8). Each even bit that is a
    one votes: swing up on its error sample, post up where that equals the bit before, pre up where it
    equals the bit after. A settled sign-sign loop votes up about half the time."""
    data, error = numpy.asarray(data), numpy.asarray(error)
    if (data.ndim != 3 or data.shape[0] < 2 or data.shape[2] != WORD_BITS or error.shape != data.shape[:2] + (8,)
            or numpy.any((data != 0) & (data != 1)) or numpy.any((error != 0) & (error != 1))):
        raise ValueError("vote balance needs at least two words of 0 and 1, data (words, bits, 16) and error (.., 8)")
    line = data.transpose(1, 0, 2).reshape(data.shape[1], -1)
    samples = error.transpose(1, 0, 2).reshape(error.shape[1], -1)
    even = numpy.arange(1, line.shape[1] - 1, 2)
    samples = samples[:, :even.size]
    ones = line[:, even] == 1
    counts = ones.sum(axis=1)
    if numpy.any(counts == 0):
        raise ValueError("a bit holds no even one")
    ups = {"pre": samples == line[:, even + 1], "post": samples == line[:, even - 1], "swing": samples == 1}
    return {name: (up & ones).sum(axis=1) / counts for name, up in ups.items()}


def settle_word(words, rows, tolerance=1):
    """First word clock from which every column of 'rows' stays within 'tolerance' of its last value.

    words    word clock of each record, rising; every change of any column is a record
    rows     (records, columns) of codes, each record holding from its word to the next record's"""
    words, rows = numpy.asarray(words), numpy.asarray(rows)
    if rows.ndim != 2 or rows.shape[0] == 0 or words.shape != (rows.shape[0],):
        raise ValueError("settling needs one row of codes per record and at least one record")
    if numpy.any(numpy.diff(words) <= 0):
        raise ValueError("the records' word clocks do not rise")
    outside = numpy.flatnonzero(numpy.any(numpy.abs(rows - rows[-1]) > tolerance, axis=1))
    if outside.size == 0:
        return int(words[0])
    return int(words[outside[-1] + 1])


# PARSING
def parse_results(path):
    """Outcome of every test case in a cocotb results file, by name: 'pass', 'fail' or 'skip'."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {path} is garbled: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"results file {path} holds a test case without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "fail"
        elif case.find("skipped") is not None:
            outcomes[name] = "skip"
        else:
            outcomes[name] = "pass"
    if not outcomes:
        raise RuntimeError(f"results file {path} holds no test case")
    return outcomes


def _group(text, start):
    """End of the bracketed group opening at text[start]."""
    depth = 0
    for index in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[index], 0)
        if depth == 0:
            return index
    raise ValueError("unbalanced parentheses")


def output_ports(text, module=TOP):
    """Names of a module's outputs from its ANSI port list."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{module}\b\s*", text)
    if not found:
        raise ValueError(f"no module {module}")
    position = found.end()
    if text[position] == "#":
        position = _group(text, text.index("(", position)) + 1
    while text[position].isspace():
        position += 1
    if text[position] != "(":
        raise ValueError(f"module {module} has no port list")
    ports = text[position + 1:_group(text, position)]
    outputs, direction = [], None
    for entry in ports.split(","):
        entry = re.sub(r"\[[^\]]*\]", " ", entry).split()
        if not entry:
            raise ValueError(f"empty entry in the port list of {module}")
        if entry[0] in ("input", "output", "inout"):
            direction = entry[0]
        if (direction is None or not re.fullmatch(r"[A-Za-z_]\w*", entry[-1])
                or entry[-1] in ("input", "output", "inout", "logic", "wire", "reg", "signed")):
            raise ValueError(f"cannot read port entry {' '.join(entry)!r} of {module}")
        if direction == "output":
            outputs.append(entry[-1])
    if not outputs:
        raise ValueError(f"module {module} has no outputs")
    return outputs


def plain(value):
    """JSON form of numpy values and paths."""
    if isinstance(value, Path):
        return str(value)
    if isinstance(value, numpy.ndarray):
        return value.tolist()
    if isinstance(value, numpy.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON serialisable")


# TRACE
def code_row(fields):
    """Trim code, then every bit's pre, main, post, swing and offset codes, as in TRACE_COLUMNS."""
    return (int(fields["trim"]),) + tuple(numpy.concatenate([fields[name] for name in BIT_CODES]).tolist())


class Trace:
    """Codes of every bit and the trim code: a row every 'every' word clocks and at every change."""

    def __init__(self, every=64):
        self.every = every
        self.words, self.rows = [], []

    def record(self, word, row):
        if not self.rows or row != self.rows[-1] or word % self.every == 0:
            if self.words and word <= self.words[-1]:
                raise ValueError(f"trace word {word} after {self.words[-1]}")
            self.words.append(word)
            self.rows.append(row)

    def final(self):
        if not self.rows:
            raise ValueError("empty trace")
        return dict(zip(TRACE_COLUMNS[1:], self.rows[-1]))

    def settle(self, tolerance=1):
        return settle_word(self.words, self.rows, tolerance)

    def to_json(self):
        return {"columns": list(TRACE_COLUMNS), "rows": [[word, *row] for word, row in zip(self.words, self.rows)]}


def read_trace(path):
    """Word clocks and a column dict from a trace JSON; a missing or garbled trace raises."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no trace {path}")
    try:
        trace = json.loads(path.read_text())
        columns, rows = trace["trace"]["columns"], trace["trace"]["rows"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuntimeError(f"trace {path} is garbled: {error!r}") from None
    if (list(columns[:2]) != ["word", "trim"] or not rows
            or any(not isinstance(row, list) or len(row) != len(columns) for row in rows)):
        raise RuntimeError(f"trace {path} is garbled: columns or rows do not match")
    table = numpy.asarray(rows)
    if table.dtype.kind not in "iu" or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise RuntimeError(f"trace {path} is garbled: codes are not integers or the word clocks do not rise")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(columns) if index}


# STAND-IN DATA
class PrbsLine:
    """The DRAM's PRBS7 on every bit, continued from word to word. Word w of the hand-off holds line bits
    16 w - 1 to 16 w + 14, as the samplers pair even bit k with odd bit k - 1."""

    PATTERN = numpy.array(prbs.prbs7(PERIOD_BITS), dtype=numpy.int8)

    def __init__(self):
        self.position = 0

    def next_word(self):
        indices = (self.position - 1 + numpy.arange(WORD_BITS)) % PERIOD_BITS
        self.position = (self.position + WORD_BITS) % PERIOD_BITS
        return numpy.tile(self.PATTERN[indices], (BITS, 1))


class StandIn:
    """Samplers that read the DRAM's PRBS7 without an error at the passing trim codes and with errors
    elsewhere, in place of the model, for read-training cases whose window is set by hand.

    The error sampler answers at random on ones, so the adaptation wanders without aim. With a bit's
    preamp on VREF its even and odd samplers decide on the offset code less their raw offset (codes)
    with a little noise. Codes reach the decisions one word after they are read."""

    def __init__(self, passing, seed=1, raw=None, error_rate=0.125, noise=0.3):
        self.passing = set(passing)
        self.random = numpy.random.default_rng(seed)
        self.raw = (self.random.normal(0.0, 3.0, (BITS, 2)) if raw is None else numpy.asarray(raw, float))
        self.error_rate, self.noise = error_rate, noise
        self.line = PrbsLine()
        self.user_data = False
        self.pending = None

    def word(self, fields):
        fields, self.pending = self.pending, fields
        sent = (self.random.integers(0, 2, (BITS, WORD_BITS)).astype(numpy.int8) if self.user_data
                else self.line.next_word())
        data = sent.copy()
        error = numpy.zeros((BITS, WORD_BITS // 2), dtype=numpy.int8)
        if fields is None:
            return data, error
        if fields["trim"] not in self.passing:
            data ^= (self.random.random(data.shape) < self.error_rate).astype(numpy.int8)
        error[:] = data[:, 1::2] & self.random.integers(0, 2, error.shape)
        for bit in numpy.flatnonzero(fields["preamp_cal"]):
            level = fields["offset"][bit] - self.raw[bit] + self.random.normal(0.0, self.noise, (WORD_BITS // 2, 2))
            data[bit, 1::2] = level[:, 0] > 0
            data[bit, 0::2] = level[:, 1] > 0
            error[bit] = 0
        return data, error


# MODEL
RESET_FIELDS = {"pre": numpy.full(BITS, 8), "main": numpy.full(BITS, 63), "post": numpy.full(BITS, 32),
                "swing": numpy.full(BITS, 24), "offset": numpy.zeros(BITS, int), "trim": RESET_TRIM,
                "preamp_cal": numpy.zeros(BITS, int)}


def open_corner(source):
    """A model Corner from a block-results or compact-table JSON path, a dict or a Corner."""
    from koltap import model
    if isinstance(source, model.Corner):
        return source
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise RuntimeError(f"no model source {path}")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RuntimeError(f"model source {path} is garbled: {error}") from None
    return model.Corner(source)


class ModelSource:
    """The model's samplers for the logic: a LaneStream fed each word with the codes that the logic
    drives, the DRAM sending PRBS7 or, with 'pattern' set to 'random', user data."""

    def __init__(self, corner, raw="seeded", seed=0):
        from koltap import model
        self.stream = model.LaneStream(open_corner(corner), raw=raw, seed=seed)
        self.pattern = "prbs7"

    def word(self, fields):
        fields = RESET_FIELDS if fields is None else fields
        result = self.stream.word(fields["pre"], fields["main"], fields["post"], fields["swing"], fields["offset"],
                                  fields["trim"], fields["preamp_cal"], self.pattern)
        return result["data"].copy(), result["error"]


# SIMULATION
CASES = ("training_tt", "training_ss_cold", "window_near_low_end", "window_near_high_end", "window_two_runs_ff_cold",
         "window_two_runs_ss_hot", "window_touching_code_0", "window_touching_code_63", "retraining_granted_drift",
         "user_data_without_grant", "zq_resistor_open", "zq_resistor_shorted", "dll_lock_never",
         "dll_lock_drops_during_zq", "prbs_errors_counted", "gearbox_receive_order", "gearbox_send_order",
         "register_access")
TABLES = {"tt": ROOT / "tests" / "cases" / "model_tt.json", "ss_cold": ROOT / "tests" / "cases" / "model_ss_cold.json"}


def cpu_seconds():
    """CPU seconds of this process and of its children that have ended."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def build(run_folder):
    """Compile rtl/ and the wrapper with Icarus into run_folder/build; the runner."""
    from cocotb_tools.runner import get_runner
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise RuntimeError(f"no {TOP}.sv in {RTL}")
    folder = Path(run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner = get_runner("icarus")
        runner.build(sources=[*sources, BENCH / f"{TOPLEVEL}.sv"], hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                     always=True, timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise RuntimeError(f"Icarus could not build the bench, see {folder / 'build.log'}: {error}") from None
    return runner


def simulate(runner, run_folder, module, settings, tests=None):
    """One Icarus run of a cocotb test module; the outcome of each test by name and the records that the
    tests wrote, by name."""
    folder = Path(run_folder).resolve()
    case_file = folder / f"{module}.cases.jsonl"
    config_file = folder / f"{module}.config.json"
    results = folder / f"{module}.results.xml"
    for stale in (case_file, results):
        stale.unlink(missing_ok=True)
    config_file.write_text(json.dumps(dict(settings, case_file=str(case_file)), default=plain, indent=1))
    paths = [str(ROOT), str(BENCH)]
    sys.path[:0] = [path for path in paths if path not in sys.path]
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=tests, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), log_file=folder / f"{module}.log",
                    extra_env={CONFIG_VARIABLE: str(config_file), **SINGLE_THREAD})
    except (RuntimeError, SystemExit, OSError) as error:
        raise RuntimeError(f"the {module} simulation failed, see {folder / (module + '.log')}: {error}") from None
    outcomes = parse_results(results)
    return outcomes, read_cases(case_file)


def read_cases(path):
    """Records that the cocotb tests appended, by name; the last of a name wins."""
    records = {}
    if not Path(path).is_file():
        return records
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records[record["name"]] = record
        except (json.JSONDecodeError, KeyError, TypeError):
            raise RuntimeError(f"{path} line {number} is garbled") from None
    return records


def train_on_model(source, words=BENCH_WORDS, raw="seeded", seed=0, out_json=None, run_folder=None, after_done=None):
    """Run the logic from reset on a LaneStream for 'words' word clocks, the DRAM sending PRBS7, dll_lock
    rising 16 words after release and the ZQ comparator on a replica with fixed flip codes. With
    'after_done', the run ends that many words after the sequence first reports done or fail, within 'words'.

    source      block results or a compact model table: a JSON path or a dict
    raw         'seeded', 'zero' or (8, 3) raw sampler offsets in volts, as LaneStream takes them
    Returns the trace of every code, the final codes, adapt_word_clocks, the word of done or fail and the
    CPU seconds of the call, and writes them to 'out_json' when given."""
    started = cpu_seconds()
    if after_done is not None and not (isinstance(after_done, int) and after_done > 0):
        raise ValueError(f"after_done must be a whole number of words above 0, not {after_done!r}")
    if run_folder is None:
        run_folder = Path(out_json).parent if out_json is not None else ROOT / "build" / "logic"
    folder = Path(run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(source, dict):
        path = folder / "model_source.json"
        path.write_text(json.dumps(source, default=plain))
        source = path
    if not isinstance(source, (str, Path)) or not Path(source).is_file():
        raise RuntimeError(f"the model source must be a JSON file or a dict, not {source!r}")
    result_file = folder / "train_result.json"
    result_file.unlink(missing_ok=True)
    raw = raw.tolist() if isinstance(raw, numpy.ndarray) else raw
    runner = build(folder)
    outcomes, _ = simulate(runner, folder, "lane_train", {"source": str(Path(source).resolve()), "words": int(words),
                                                          "raw": raw, "seed": int(seed), "out": str(result_file),
                                                          "after_done": after_done})
    if outcomes.get("train") != "pass":
        raise RuntimeError(f"the training run failed, see {folder / 'lane_train.log'}")
    try:
        result = json.loads(result_file.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RuntimeError(f"training result {result_file} is missing or garbled: {error}") from None
    result["cpu_s"] = cpu_seconds() - started
    if out_json is not None:
        Path(out_json).write_text(json.dumps(result, default=plain))
        result_file.unlink()
    return result


def run_bench(run_folder, tables=None, seed=0):
    """The reset test and every case; the figures of bench logic and the notes."""
    started = cpu_seconds()
    folder = Path(run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables = {name: Path(path).resolve() for name, path in (tables or TABLES).items()}
    for name, path in tables.items():
        if not path.is_file():
            raise RuntimeError(f"no model table for {name}: {path}")
    runner = build(folder)

    # reset, in a run of its own so that every register starts unknown
    outcomes, records = simulate(runner, folder, "lane_reset", {})
    if "reset_outputs" not in outcomes or "reset_outputs" not in records:
        raise RuntimeError("the reset test left no result")
    reset = records["reset_outputs"]
    if not isinstance(reset.get("unknown_outputs"), int) or not isinstance(reset.get("unknown_before"), int):
        raise RuntimeError("the reset test's record is garbled")
    if reset["unknown_before"] == 0:
        raise RuntimeError("no output was unknown before reset, so the simulation did not start unknown")
    if (outcomes["reset_outputs"] == "pass") != (reset["unknown_outputs"] == 0):
        raise RuntimeError(f"the reset test's outcome {outcomes['reset_outputs']} disagrees with its record")

    outcomes, records = simulate(runner, folder, "lane_cases", {"tables": tables, "seed": seed})
    missing = [name for name in CASES if name not in outcomes]
    if missing:
        raise RuntimeError(f"cases without a result: {', '.join(missing)}")
    failed = [name for name in CASES if outcomes[name] != "pass"]
    notes = [f"failed case {name}: {case_message(records.get(name))}" for name in failed]
    for corner in ("tt", "ss_cold"):
        record = records.get(f"training_{corner}")
        if record:
            eye = record["noise_free_eye"]
            notes.append(f"training at {corner} on the model's table: done at word {record['done_word']}, "
                         f"reached {summary(record['reached'])}; model's own {summary_searched(record['searched'])}; "
                         f"noise-free eye {eye['reached_mv']:.1f} mV, margin {eye['reached_margin_ui']:.3f} UI "
                         f"(worst bit) against {eye['searched_mv']:.1f} mV, {eye['searched_margin_ui']:.3f} UI "
                         f"at the searched taps")
    figures = {"failures": len(failed), "unknown_outputs": reset["unknown_outputs"], "cases": len(CASES),
               "cpu_s": cpu_seconds() - started}
    return figures, notes


def case_message(record):
    if not record:
        return "no record, see the log"
    return ", ".join(f"{key} {value}" for key, value in record.items() if key not in ("name", "passed"))


def summary(codes):
    """Compact text of reached codes: the trim and each code name's values over the bits."""
    parts = [f"trim {codes['trim']}"]
    for name in BIT_CODES:
        values = codes[name]
        parts.append(f"{name} {values[0]}" if len(set(values)) == 1 else f"{name} {min(values)} to {max(values)}")
    return ", ".join(parts)


def summary_searched(codes):
    offsets = codes["offset"]
    return (f"trim {codes['trim']}, pre {codes['pre']}, main {codes['main']}, post {codes['post']}, "
            f"offset {min(offsets)} to {max(offsets)}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.logic")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR/logic or build/logic)")
    parser.add_argument("--table", action="append", default=[], metavar="CORNER=PATH",
                        help="model table of a corner in place of tests/cases/model_CORNER.json")
    options = parser.parse_args(arguments)
    tables = dict(TABLES)
    for entry in options.table:
        corner, _, path = entry.partition("=")
        if corner not in tables or not path:
            parser.error(f"--table takes tt=PATH or ss_cold=PATH, not {entry}")
        tables[corner] = Path(path)
    default = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    try:
        figures, notes = run_bench(Path(options.out) if options.out else default, tables)
    except RuntimeError as error:
        raise SystemExit(f"logic bench: {error}")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
