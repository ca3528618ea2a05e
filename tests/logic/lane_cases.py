import cocotb
import numpy

from koltap import logic, model
from lane_driver import (ADDRESS, STEPS, DllLock, Lane, config, errors_address, record_case, set_control,
                         state_fields, status_fields)

LONG = {"timeout_time": 5, "timeout_unit": "ms"}
SHORT = {"timeout_time": 1, "timeout_unit": "ms"}
SETTLED_LIMIT = 80000  # word clocks allowed from reset to done or fail
TRAINED_WINDOW = range(22, 43)  # 21 codes, centre 32
# Adapted codes must open at least this share of the noise-free eye of the model's searched taps. At the
# codes reached no loop may send nine votes in ten one way; a code held a step from its balance already
# moves a loop's share to 0.3 or 0.7, as the input noise is small.
EYE_RATIO = 0.8
VOTE_SPREAD = 0.4


class RandomWords:
    """Random data and error decisions, the words kept for comparison."""

    def __init__(self, seed):
        self.random = numpy.random.default_rng(seed)
        self.sent = []

    def word(self, fields):
        data = self.random.integers(0, 2, (logic.BITS, logic.WORD_BITS)).astype(numpy.int8)
        error = self.random.integers(0, 2, (logic.BITS, logic.WORD_BITS // 2)).astype(numpy.int8)
        self.sent.append((data.copy(), error.copy()))
        return data, error


def finished(fields):
    return bool(fields["train_done"] or fields["train_fail"])


async def start(dut, source, dll=None, resistor=0):
    lane = Lane(dut, source, dll)
    lane.idle()
    dut.zq_resistor.value = resistor
    await lane.reset()
    return lane


async def shorten(lane):
    """Shorter adaptation and checks for cases whose data come from a stand-in. The writes land during
    ZQ, long before the steps that read them."""
    await lane.write_register(ADDRESS["adapt_words"], 1024)
    await lane.write_register(ADDRESS["check_words"], 16)


async def status(lane):
    return status_fields(await lane.read_register(ADDRESS["status"]))


async def state(lane):
    return state_fields(await lane.read_register(ADDRESS["state"]))


async def stop_sequencer(lane):
    """Hold the sequencer in IDLE, so the lane sends tx_data and its checkers follow prbs_check."""
    await set_control(lane, hold=1, restart=1)
    await lane.run(4)


def codes_text(fields):
    return {name: [int(code) for code in fields[name]] for name in logic.BIT_CODES} | {"trim": int(fields["trim"])}


# TRAINING ON THE MODEL
async def model_training(dut, corner_name):
    """Training from reset to done on the model's compact tables, then 2,000 words of PRBS7 checked, the
    eye at the codes reached against the searched taps' and each loop's balance of votes."""
    settings = config()
    corner = logic.open_corner(settings["tables"][corner_name])
    evaluated = corner.evaluate()
    searched = dict(evaluated["codes"], trim=evaluated["trained_code"])
    source = logic.ModelSource(corner, raw="seeded", seed=settings.get("seed", 0))
    lane = await start(dut, source)
    await lane.run(SETTLED_LIMIT, until=finished)
    fields = lane.fields
    reached = codes_text(fields)
    flags = await status(lane)

    # The offset codes that cancel the model's raw offsets at the taps reached
    raw = model.stream_raw("seeded")
    searched["offset"] = [int(model.calibrated_codes(raw[bit:bit + 1, :2], corner.chain_offset(
        {tap: int(fields[tap][bit]) for tap in ("pre", "main", "post")}), corner.blocks["offset_lsb"])[0])
        for bit in range(logic.BITS)]

    # Noise-free eye of the worst bit at the codes reached, against the searched taps at the trim reached
    eyes = [corner.noise_free({tap: int(fields[tap][bit]) for tap in ("pre", "main", "post")}, reached["trim"])
            for bit in range(logic.BITS)]
    worst = min(eyes, key=lambda eye: eye["eye_v"])
    best = corner.noise_free({tap: searched[tap] for tap in ("pre", "main", "post")}, reached["trim"])
    eye = {"reached_mv": 1e3 * worst["eye_v"], "reached_margin_ui": worst["margin_ui"],
           "searched_mv": 1e3 * best["eye_v"], "searched_margin_ui": best["margin_ui"]}

    # PRBS7 after done
    prbs_words = settings.get("prbs_words", 2000)
    await set_control(lane, prbs_check=1, prbs_clear=1)
    lane.rx_words, lane.sent_words = [], []
    await lane.run(prbs_words)
    await set_control(lane, prbs_check=0)
    counted = [await lane.read_register(errors_address(bit)) for bit in range(logic.BITS)]
    seen = [logic.prbs7_errors(logic.words_to_line(lane.rx_words[2:], bit)) for bit in range(logic.BITS)]

    # Each loop's votes at the codes reached, from the model's decisions after done
    balance = logic.vote_balance(*map(numpy.array, zip(*lane.sent_words)))
    unsettled = {name: [round(float(share), 3) for share in shares] for name, shares in balance.items()
                 if numpy.any(numpy.abs(shares - 0.5) > VOTE_SPREAD)}
    eye_ratio = eye["reached_mv"] / eye["searched_mv"]
    passed = bool(fields["train_done"] and not fields["train_fail"] and not any(counted) and not any(seen)
                  and eye_ratio >= EYE_RATIO and not unsettled)
    record_case(f"training_{corner_name}", passed, done_word=lane.first_done, fail_word=lane.first_fail,
                status=flags, reached=reached, searched=searched, noise_free_eye=eye, checker_errors=counted,
                stream_errors=seen, prbs_words=prbs_words,
                up_votes={name: [round(float(share), 3) for share in shares] for name, shares in balance.items()})
    dut._log.info("codes reached %s against searched %s", reached, searched)
    assert fields["train_done"] and not fields["train_fail"], f"training ended without done: {flags}"
    assert eye_ratio >= EYE_RATIO, f"the codes reached open {eye_ratio:.0%} of the searched taps' eye"
    assert not unsettled, f"loops far from their balance of votes at the codes reached: {unsettled}"
    assert not any(counted), f"the lane's checkers counted {counted} over {prbs_words} words after done"
    assert not any(seen), f"the read data held {seen} PRBS7 mismatches over {prbs_words} words after done"


@cocotb.test(**LONG)
async def training_tt(dut):
    await model_training(dut, "tt")


@cocotb.test(**LONG)
async def training_ss_cold(dut):
    await model_training(dut, "ss_cold")


# READ TRAINING WINDOWS
async def window_case(dut, name, passing, expected):
    """Read training on a stand-in data stream: PRBS7 without an error at the passing trim codes and with
    errors at every other code. 'expected' is the trained code, or None where training must fail."""
    lane = await start(dut, logic.StandIn(passing, seed=11))
    await shorten(lane)
    await lane.run(SETTLED_LIMIT, until=finished)
    fields = lane.fields
    flags = await status(lane)
    run = await lane.read_register(ADDRESS["train_run"])
    if expected is None:
        passed = (fields["train_fail"] and not fields["train_done"] and flags["train_fail"]
                  and flags["fail_step"] == STEPS["train_first"])
    else:
        passed = fields["train_done"] and not fields["train_fail"] and fields["trim"] == expected
    record_case(name, passed, trim=int(fields["trim"]), done=int(fields["train_done"]), status=flags,
                run_first=run & 0x3F, run_last=(run >> 8) & 0x3F, expected=expected)
    if expected is None:
        assert fields["train_fail"] and not fields["train_done"], f"training did not fail: {flags}"
        assert flags["train_fail"] and flags["fail_step"] == STEPS["train_first"], f"wrong failure: {flags}"
    else:
        assert fields["train_done"] and not fields["train_fail"], f"training did not end done: {flags}"
        assert fields["trim"] == expected, f"trim code {fields['trim']}, expected {expected}"


@cocotb.test(**LONG)
async def window_near_low_end(dut):
    """Stand-in data: passing codes 1 to 11, trained code 6."""
    await window_case(dut, "window_near_low_end", range(1, 12), 6)


@cocotb.test(**LONG)
async def window_near_high_end(dut):
    """Stand-in data: passing codes 52 to 62, trained code 57."""
    await window_case(dut, "window_near_high_end", range(52, 63), 57)


@cocotb.test(**LONG)
async def window_two_runs_ff_cold(dut):
    """Stand-in data: passing codes 0 to 6 and 31 to 51, trained code 41 at the centre of the longer run."""
    await window_case(dut, "window_two_runs_ff_cold", list(range(0, 7)) + list(range(31, 52)), 41)


@cocotb.test(**LONG)
async def window_two_runs_ss_hot(dut):
    """Stand-in data: passing codes 15 to 34 and 58 to 63, trained code 24 at the centre of the longer run."""
    await window_case(dut, "window_two_runs_ss_hot", list(range(15, 35)) + list(range(58, 64)), 24)


@cocotb.test(**LONG)
async def window_touching_code_0(dut):
    """Stand-in data: passing codes 0 to 12, which touch code 0, so training fails."""
    await window_case(dut, "window_touching_code_0", range(0, 13), None)


@cocotb.test(**LONG)
async def window_touching_code_63(dut):
    """Stand-in data: passing codes 50 to 63, which touch code 63, so training fails."""
    await window_case(dut, "window_touching_code_63", range(50, 64), None)


# RETRAINING
@cocotb.test(**LONG)
async def retraining_granted_drift(dut):
    """Stand-in data: training on passing codes 22 to 42 (code 32), then the window drifts 5 codes up and a
    granted retraining with edge tracking must move the code by 5 to 37."""
    source = logic.StandIn(TRAINED_WINDOW, seed=12)
    lane = await start(dut, source)
    await shorten(lane)
    await lane.run(SETTLED_LIMIT, until=finished)
    trained = int(lane.fields["trim"])
    await set_control(lane, edge_track=1)
    await lane.write_register(ADDRESS["retrain_interval"], 1)
    source.passing = {code + 5 for code in TRAINED_WINDOW}
    await lane.run(1100, until=lambda fields: fields["retrain_request"])
    requested = int(lane.fields["retrain_request"])

    # No code moves before the grant
    before = lane.row
    await lane.run(256)
    held = lane.row == before
    await set_control(lane, grant=1)
    await lane.run(8000, until=lambda fields: not fields["retrain_request"])
    await set_control(lane, grant=0)
    await lane.run(16)
    moved = int(lane.fields["trim"]) - trained
    retrains = await lane.read_register(ADDRESS["retrains"])
    flags = await status(lane)
    passed = (trained == 32 and requested and held and moved == 5 and not lane.fields["retrain_request"]
              and lane.fields["train_done"] and (retrains & 0xFF) == 1)
    record_case("retraining_granted_drift", passed, trained=trained, moved=moved, requested=requested,
                held_without_grant=held, retrains_done=retrains & 0xFF, retrains_aborted=retrains >> 8,
                status=flags)
    assert trained == 32, f"first training set {trained}, expected 32"
    assert requested, "no retraining request within 1,100 words of an interval of 1,024"
    assert held, "a code moved before the grant"
    assert moved == 5, f"retraining moved the trim code by {moved}, expected 5"
    assert lane.fields["train_done"] and (retrains & 0xFF) == 1, f"retraining did not end done once: {flags}"


@cocotb.test(**LONG)
async def user_data_without_grant(dut):
    """Stand-in data: after training the DRAM sends random user data, retraining is requested and never
    granted, and no code may move."""
    source = logic.StandIn(TRAINED_WINDOW, seed=13)
    lane = await start(dut, source)
    await shorten(lane)
    await lane.run(SETTLED_LIMIT, until=finished)
    done = bool(lane.fields["train_done"])
    source.user_data = True
    await lane.write_register(ADDRESS["retrain_interval"], 1)
    held = (lane.row, lane.fields["pu"], lane.fields["pd"])
    moved = 0
    for _ in range(4096):
        await lane.step()
        moved += (lane.row, lane.fields["pu"], lane.fields["pd"]) != held
    requested = int(lane.fields["retrain_request"])
    record_case("user_data_without_grant", done and requested and not moved, done=done, requested=requested,
                words_moved=moved)
    assert done, "training did not end done"
    assert requested, "no retraining request"
    assert not moved, f"codes differed from those at done in {moved} of 4,096 words without a grant"


# ZQ
async def zq_case(dut, name, resistor, bit):
    lane = await start(dut, logic.StandIn(TRAINED_WINDOW, seed=14), resistor=resistor)
    await lane.run(20000, until=finished)
    fields = lane.fields
    flags = await status(lane)
    other = "zq_short" if bit == "zq_open" else "zq_open"
    passed = (fields["train_fail"] and not fields["train_done"] and flags["fail"] and flags["zq_fail"]
              and flags[bit] and not flags[other] and flags["fail_step"] == STEPS["zq"])
    record_case(name, passed, status=flags, fail_word=lane.first_fail)
    assert fields["train_fail"] and not fields["train_done"], f"no fail state: {flags}"
    assert flags["fail_step"] == STEPS["zq"] and flags["zq_fail"], f"not failed at ZQ: {flags}"
    assert flags[bit] and not flags[other], f"status bits wrong: {flags}"


@cocotb.test(**SHORT)
async def zq_resistor_open(dut):
    await zq_case(dut, "zq_resistor_open", 1, "zq_open")


@cocotb.test(**SHORT)
async def zq_resistor_shorted(dut):
    await zq_case(dut, "zq_resistor_shorted", 2, "zq_short")


# DLL LOCK
@cocotb.test(**SHORT)
async def dll_lock_never(dut):
    lane = await start(dut, logic.StandIn(TRAINED_WINDOW, seed=15), DllLock("never"))
    await lane.run(20000, until=finished)
    flags, states = await status(lane), await state(lane)
    passed = (lane.fields["train_fail"] and flags["fail_step"] == STEPS["lock"] and flags["timeout"]
              and not states["lock_accepted"])
    record_case("dll_lock_never", passed, status=flags, state=states, fail_word=lane.first_fail)
    assert lane.fields["train_fail"], f"no fail state: {flags}"
    assert flags["fail_step"] == STEPS["lock"] and flags["timeout"], f"not timed out at the lock step: {flags}"
    assert not states["lock_accepted"], "lock accepted"


@cocotb.test(**SHORT)
async def dll_lock_drops_during_zq(dut):
    """dll_lock is high at release and falls 40 words later while ZQ runs; the ZQ replica flips next to
    the start code, so ZQ is short. Lock must never be accepted."""
    dll = DllLock("drop", drop_after=40)
    lane = Lane(dut, logic.StandIn(TRAINED_WINDOW, seed=16), dll)
    lane.idle()
    dut.zq_flip_pu.value = 31
    dut.zq_flip_pd.value = 33
    await lane.reset()
    last_clock = 0
    for _ in range(20000):
        await lane.step()
        if lane.fields["zq_clock"]:
            last_clock = lane.word
        if finished(lane.fields):
            break
    flags, states = await status(lane), await state(lane)
    dropped = dll.released + dll.drop_after if dll.released is not None else None
    during_zq = dropped is not None and dropped < last_clock
    passed = (lane.fields["train_fail"] and flags["fail_step"] == STEPS["lock"] and not states["lock_accepted"]
              and not flags["lock_lost"] and during_zq)
    record_case("dll_lock_drops_during_zq", passed, status=flags, state=states, dropped_word=dropped,
                last_zq_clock_word=last_clock, fail_word=lane.first_fail)
    assert during_zq, f"dll_lock fell at word {dropped}, not during ZQ (last comparator clock {last_clock})"
    assert lane.fields["train_fail"] and flags["fail_step"] == STEPS["lock"], f"not failed at lock: {flags}"
    assert not states["lock_accepted"], "lock accepted"


# PRBS CHECKER
@cocotb.test(**SHORT)
async def prbs_errors_counted(dut):
    """Isolated single-bit line errors injected into the stand-in's PRBS7 count 3 each."""
    lane = await start(dut, logic.StandIn(TRAINED_WINDOW, seed=17))
    await stop_sequencer(lane)
    await lane.run(16)
    await set_control(lane, prbs_check=1, prbs_clear=1)
    await lane.run(8)
    injected = {0: 1, 2: 2, 5: 5, 6: 3}
    first = lane.word + 8
    for bit, count in injected.items():
        for index in range(count):
            word = first + 4 * index + bit
            lane.flips.setdefault(word, []).append((bit, (3 * bit + 5 * index) % logic.WORD_BITS))
    await lane.run(64)
    await set_control(lane, prbs_check=0)
    counted = [await lane.read_register(errors_address(bit)) for bit in range(logic.BITS)]
    expected = [3 * injected.get(bit, 0) for bit in range(logic.BITS)]
    record_case("prbs_errors_counted", counted == expected, counted=counted, expected=expected)
    assert counted == expected, f"counted {counted}, expected {expected}"


# GEARBOX
def aligned(received, sent):
    """Word delay at which every received word equals a sent one, or None."""
    for delay in range(8):
        pairs = list(zip(received[delay:], sent[:len(received) - delay]))
        if len(pairs) >= 32 and all(numpy.array_equal(a, b) for a, b in pairs):
            return delay
    return None


@cocotb.test(**SHORT)
async def gearbox_receive_order(dut):
    """Random sampler words in hand-off order come out of rx_data in line order, the earlier beat as bits
    0 to 7, and the error samples as rx_error of the even bits."""
    source = RandomWords(seed=18)
    lane = await start(dut, source)
    source.sent.clear()
    received, errors = [], []
    for _ in range(64):
        await lane.step()
        value = dut.rx_data.value.to_unsigned()
        received.append(numpy.array([[(value >> (16 * bit + index)) & 1 for index in range(logic.WORD_BITS)]
                                     for bit in range(logic.BITS)]))
        errors.append(numpy.array([[(dut.lane.data_bit[bit].errors.value.to_unsigned() >> index) & 1
                                    for index in range(8)] for bit in range(logic.BITS)]))
    data_delay = aligned(received, [data for data, _ in source.sent])
    error_delay = aligned(errors, [error for _, error in source.sent])
    record_case("gearbox_receive_order", data_delay is not None and data_delay == error_delay,
                data_delay=data_delay, error_delay=error_delay)
    assert data_delay is not None, "rx_data never equals the sent words in line order"
    assert error_delay == data_delay, f"rx_error delay {error_delay} against rx_data {data_delay}"


@cocotb.test(**SHORT)
async def gearbox_send_order(dut):
    """tx_data words go out as two beats, bits 0 to 7 first, each beat's bit 0 first."""
    lane = await start(dut, logic.StandIn(TRAINED_WINDOW, seed=19))
    await stop_sequencer(lane)
    random = numpy.random.default_rng(20)
    sent, seen = [], []
    for _ in range(64):
        word = int.from_bytes(random.bytes(2 * logic.BITS), "little")
        dut.tx_data.value = word
        sent.append(word)
        await lane.step()
        seen.append(dut.tx_seen.value.to_unsigned())
    delay = aligned([numpy.array([value]) for value in seen], [numpy.array([value]) for value in sent])
    record_case("gearbox_send_order", delay is not None, delay=delay)
    assert delay is not None, "the beats sent never equal tx_data in line order"


# REGISTERS
# Reset values that the plan fixes: no hold, grant or override, the ZQ search and trim from code 32, the
# adaptation's load codes equal to its counters' reset codes, main code 63, retraining off, a clear status
RESET_VALUES = {"status": 0x0000, "trim": 32, "zq_codes": 0x2020, "adapt_load": 0x2008,
                "adapt_load_swing": 24, "retrain_interval": 0}
RESET_FIELDS = {"control": (0x001D, 0), "zq_setup": (0x3F, 32), "adapt": (0x3F00, 63 << 8)}  # hold, grant, overrides
WRITTEN = {"timeout_train": 0xA5C3, "vote_words": 0x5A, "retrain_interval": 0x1234, "adapt_load": 0x2A15,
           "adapt_load_swing": 0x11, "trim": 0x2D, "zq_codes": 0x1B26}


@cocotb.test(**SHORT)
async def register_access(dut):
    """Reset values of a few registers, writes read back, and the code outputs that writes override."""
    lane = await start(dut, logic.StandIn(TRAINED_WINDOW, seed=21))
    problems = []
    for name, value in RESET_VALUES.items():
        read = await lane.read_register(ADDRESS[name])
        if read != value:
            problems.append(f"{name} reset {read:#06x}, expected {value:#06x}")
    for name, (mask, value) in RESET_FIELDS.items():
        read = await lane.read_register(ADDRESS[name])
        if read & mask != value:
            problems.append(f"{name} reset {read:#06x}, expected {value:#06x} under mask {mask:#06x}")
    await stop_sequencer(lane)
    for name, value in WRITTEN.items():
        await lane.write_register(ADDRESS[name], value)
    readable = {name: value for name, value in WRITTEN.items() if name not in ("trim", "zq_codes")}
    for name, value in readable.items():
        read = await lane.read_register(ADDRESS[name])
        if read != value:
            problems.append(f"{name} read {read:#06x} after writing {value:#06x}")

    # overrides and the adaptation's load
    await set_control(lane, hold=1, trim_override=1, zq_override=1, adapt_load=1, edge_track=1)
    await lane.run(2)
    fields = lane.fields
    if fields["trim"] != 0x2D:
        problems.append(f"code_trim {fields['trim']} with the override at 45")
    if (fields["pu"], fields["pd"]) != (0x26, 0x1B):
        problems.append(f"code_pu, code_pd {fields['pu']}, {fields['pd']} with the override at 38, 27")
    if list(fields["pre"]) != [0x15] * logic.BITS or list(fields["post"]) != [0x2A] * logic.BITS:
        problems.append(f"pre {list(fields['pre'])}, post {list(fields['post'])} after loading 21 and 42")
    if list(fields["swing"]) != [0x11] * logic.BITS:
        problems.append(f"swing {list(fields['swing'])} after loading 17")
    control = await lane.read_register(ADDRESS["control"])
    if control != 0x0219:
        problems.append(f"control read {control:#06x}, expected 0x0219 with the pulses reading 0")
    read = await lane.read_register(ADDRESS["trim"])
    if read != 0x2D:
        problems.append(f"trim read {read:#06x}, expected the overridden code 0x002d")
    record_case("register_access", not problems, problems=problems)
    assert not problems, "; ".join(problems)
