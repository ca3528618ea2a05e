import re
import shutil
import subprocess
from pathlib import Path

CODES = 64
START = 32  # reset value of the start code register
WINDOW = 16  # codes judged a comparator run
MARGIN = 4  # codes past the other walk's result, about the comparator's raw offset
COMPARE_WORDS = 5  # 40 ns at 125 MHz, the comparator deck's own period
RUNS = 64  # logic runs a search may take
HARNESS = Path(__file__).with_name("zq_harness.sv")
LOGIC = Path(__file__).resolve().parents[1] / "rtl" / "koltap_zq_cal.sv"

WALK = re.compile(r"walk ([01]) ([01]) (\d+)")
NEED = re.compile(r"need ([01]) ([01]) (\d+) (-1|\d+) (\d+)")
END = re.compile(r"end ([01]) ([01]) ([01]) ([01]) (\d+) (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
SEARCH = {0: "pu", 1: "pd"}
SIDE = {0: "direct", 1: "swapped"}


def compile_logic(folder, start=START, sources=(HARNESS, LOGIC), compare_words=COMPARE_WORDS):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path; the ZQ logic cannot run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "zq_logic.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "koltap_zq_harness",
               "-P", f"koltap_zq_harness.START_CODE={start}", "-P", f"koltap_zq_harness.COMPARE_WORDS={compare_words}",
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or done.stdout.strip() or done.stderr.strip():
        raise RuntimeError(f"iverilog on the ZQ logic: exit {done.returncode}: {(done.stdout + done.stderr).strip()[:500]}")
    return binary


def write_table(path, table):
    """Comparator q for every select, swap and code: True, False, or None where it is not yet judged."""
    lines = []
    for select in (0, 1):
        for swap in (0, 1):
            row = table[select, swap]
            if len(row) != CODES or any(value not in (True, False, None) for value in row):
                raise ValueError(f"the table row of select {select} swap {swap} needs {CODES} entries of True, False or None")
            lines += [f"// select {select} swap {swap}", " ".join("x" if value is None else str(int(value)) for value in row)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_logic(binary, table_path):
    """One run of the logic from reset, answered from the table: the walks it ended and why it stopped."""
    if not Path(table_path).is_file():
        raise RuntimeError(f"no decision table {table_path}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+table={table_path}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode:
        raise RuntimeError(f"the ZQ logic run stopped with exit {done.returncode}: {text.strip()[:500]}")
    walks, need, end = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if match := WALK.fullmatch(line):
            select, swap, code = map(int, match.groups())
            walks[SEARCH[select], SIDE[swap]] = code
        elif match := NEED.fullmatch(line):
            select, swap, code, previous, pullup = map(int, match.groups())
            need = {"select": select, "swap": swap, "code": code, "previous": None if previous < 0 else previous,
                    "pu": pullup}
        elif match := END.fullmatch(line):
            done_flag, fail, fail_open, fail_short, pullup, pulldown = map(int, match.groups())
            end = {"done": done_flag, "fail": fail, "fail_open": fail_open, "fail_short": fail_short,
                   "pu": pullup, "pd": pulldown}
        else:
            raise RuntimeError(f"the ZQ logic printed an unexpected line: {line}")
    if (need is None) == (end is None):
        raise RuntimeError(f"the ZQ logic run ended with neither one request nor one result: {text.strip()[:500]}")
    return walks, need, end


def window(need, table, walks):
    """Codes for one comparator run, in the order the walk will visit them."""
    code, previous = need["code"], need["previous"]
    search = SEARCH[need["select"]]

    # First code of a walk: the other walk of the same search, when known, shows the way
    if previous is None:
        other = walks.get((search, SIDE[1 - need["swap"]]))
        if other is None:
            return [code]
        if other <= code:
            return list(range(code, max(0, other - MARGIN) - 1, -1))
        return list(range(code, min(CODES - 1, other + MARGIN) + 1))

    # The previous code leads in, so the sampler sees the walk's own sequence
    step = 1 if code > previous else -1
    ahead = [later for later in range(code, code + step * WINDOW, step) if 0 <= later < CODES]
    return [previous, *ahead]


def search(folder, judge, start=START, sources=(HARNESS, LOGIC), runs=RUNS, compare_words=COMPARE_WORDS):
    """The logic stepped against judge(select, swap, codes, pullup_code), which returns the comparator's q per code.

    Every run starts from reset on the table filled so far; a run that asks for an unjudged code
    gets a comparator run over a window of codes, and the logic runs again.
    """
    folder = Path(folder)
    binary = compile_logic(folder, start, sources, compare_words)
    table = {(select, swap): [None] * CODES for select in (0, 1) for swap in (0, 1)}
    path = folder / "zq_decisions.txt"
    judged = 0
    for run in range(1, runs + 1):
        write_table(path, table)
        walks, need, end = run_logic(binary, path)
        if end is not None:
            codes = {f"{search}_{side}": code for (search, side), code in sorted(walks.items())}
            return end | codes | {"logic_runs": run, "judged_codes": judged}

        codes = window(need, table, walks)
        decisions = judge(need["select"], need["swap"], codes, need["pu"])
        if len(decisions) != len(codes):
            raise RuntimeError(f"the comparator judged {len(decisions)} codes of {len(codes)}")
        row = table[need["select"], need["swap"]]
        for code, decision in zip(codes, decisions):
            if row[code] is None:
                row[code] = bool(decision)
        judged += len(codes)
        if row[need["code"]] is None:
            raise RuntimeError(f"the comparator run left code {need['code']} unjudged")
    raise RuntimeError(f"the ZQ logic did not end within {runs} runs")
