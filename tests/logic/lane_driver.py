import json
import os

from cocotb.triggers import RisingEdge

from koltap import logic


def config():
    path = os.environ.get(logic.CONFIG_VARIABLE)
    if not path:
        raise RuntimeError(f"{logic.CONFIG_VARIABLE} is not set")
    with open(path) as handle:
        return json.load(handle)


def record_case(name, passed, **figures):
    """Append one case's outcome and figures to the run's case file."""
    with open(config()["case_file"], "a") as handle:
        handle.write(json.dumps({"name": name, "passed": bool(passed), **figures}, default=logic.plain) + "\n")


class DllLock:
    """dll_lock as the delay loop gives it: 'normal' rises 'delay' words after vctrl_release, 'never'
    stays low, 'drop' is high from release and falls 'drop_after' words later."""

    def __init__(self, mode="normal", delay=16, drop_after=8):
        if mode not in ("normal", "never", "drop"):
            raise ValueError(f"unknown dll_lock mode {mode}")
        self.mode, self.delay, self.drop_after = mode, delay, drop_after
        self.released = None

    def level(self, word, released):
        if released and self.released is None:
            self.released = word
        if self.released is None or self.mode == "never":
            return 0
        since = word - self.released
        if self.mode == "normal":
            return int(since >= self.delay)
        return int(since < self.drop_after)


class Lane:
    """The wrapper driven one word a call: reads the observed outputs at word_tick, hands the codes to
    the source and writes the source's next word as deserialiser beats."""

    def __init__(self, dut, source, dll=None, trace_every=64):
        if len(dut.observe) != logic.OBSERVED_WIDTH:
            raise RuntimeError(f"the wrapper observes {len(dut.observe)} bits where koltap.logic decodes "
                               f"{logic.OBSERVED_WIDTH}")
        self.dut = dut
        self.source = source
        self.dll = dll or DllLock()
        self.tick = RisingEdge(dut.word_tick)
        self.word = 0                     # word clocks since reset was released
        self.in_reset = True
        self.text = None
        self.fields = None
        self.row = None
        self.trace = logic.Trace(trace_every)
        self.flips = {}                   # word -> list of (bit, position) flipped in the data sent
        self.rx_words = None              # rx_data of every word while a list
        self.sent_words = None            # data and error decisions sent, while a list
        self.first_done = None
        self.first_fail = None
        self.control = dict.fromkeys(CONTROL_BITS, 0)

    # INPUTS
    def idle(self):
        dut = self.dut
        dut.rst.value = 1
        dut.word_next.value = 0
        dut.tx_data.value = 0
        dut.dll_lock.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.reg_address.value = 0
        dut.reg_wdata.value = 0
        dut.zq_resistor.value = 0
        dut.zq_flip_pu.value = 29
        dut.zq_flip_pd.value = 35

    async def reset(self, words=8):
        self.dut.rst.value = 1
        self.in_reset = True
        for _ in range(words):
            await self.step()
        self.dut.rst.value = 0
        self.in_reset = False
        self.word = 0
        self.dll.released = None
        self.first_done = self.first_fail = None
        self.control = dict.fromkeys(CONTROL_BITS, 0)

    # ONE WORD
    async def step(self):
        await self.tick
        if not self.in_reset:
            self.word += 1
        text = str(self.dut.observe.value)
        if text != self.text:
            self.text = text
            # Before reset takes hold the outputs are unknown and the last known fields stand
            if set(text) <= {"0", "1"}:
                self.fields = logic.decode_observed(int(text, 2))
                self.row = logic.code_row(self.fields)
            elif not self.in_reset:
                raise AssertionError(f"{logic.count_unknown(text)} observed output bits unknown at word {self.word}")
        fields = self.fields
        if fields is not None and not self.in_reset:
            self.trace.record(self.word, self.row)
            if fields["train_done"] and self.first_done is None:
                self.first_done = self.word
            if fields["train_fail"] and self.first_fail is None:
                self.first_fail = self.word
        released = bool(fields is not None and fields["vctrl_release"] and not self.in_reset)
        self.dut.dll_lock.value = self.dll.level(self.word, released)

        data, error = self.source.word(fields)
        for bit, position in self.flips.pop(self.word, ()):
            data[bit, position] ^= 1
        self.dut.word_next.value = logic.pack_word(data, error)
        if self.sent_words is not None:
            self.sent_words.append((data.copy(), error.copy()))
        if self.rx_words is not None:
            self.rx_words.append(int(str(self.dut.rx_data.value), 2))

    async def run(self, words, until=None):
        """Up to 'words' word clocks, ending early once until(fields) holds; the words run."""
        for count in range(words):
            await self.step()
            if until is not None and self.fields is not None and until(self.fields):
                return count + 1
        return words

    # REGISTERS
    async def write_register(self, address, data):
        dut = self.dut
        dut.reg_address.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await self.step()
        dut.reg_write.value = 0

    async def read_register(self, address, words=1):
        dut = self.dut
        dut.reg_address.value = address
        dut.reg_read.value = 1
        await self.step()
        dut.reg_read.value = 0
        for _ in range(words - 1):
            await self.step()
        return dut.reg_rdata.value.to_unsigned()


# REGISTER MAP
ADDRESS = {"control": 0x00, "status": 0x01, "state": 0x02, "trim": 0x04, "train_run": 0x05, "zq_codes": 0x06,
           "zq_setup": 0x07, "adapt": 0x08, "adapt_words": 0x09, "adapt_load": 0x0A, "adapt_load_swing": 0x0B,
           "timeout_zq": 0x0C, "timeout_lock": 0x0D, "timeout_offset": 0x0E, "timeout_adapt": 0x0F,
           "timeout_train": 0x10, "lock": 0x11, "vote_words": 0x12, "settle": 0x13, "check_words": 0x14,
           "margin": 0x15, "retrain_interval": 0x16, "retrains": 0x18, "offset_fail": 0x19}
CONTROL_BITS = {"hold": 0, "restart": 1, "grant": 2, "trim_override": 3, "zq_override": 4, "tx_prbs": 5,
                "prbs_check": 6, "prbs_clear": 7, "adapt_load": 8, "edge_track": 9}
PULSES = ("restart", "prbs_clear", "adapt_load")
STEPS = {"idle": 0, "release": 1, "zq": 2, "lock": 3, "offset_first": 4, "adapt_first": 5, "train_first": 6,
         "adapt_second": 7, "train_second": 8, "offset_second": 9, "done": 10, "retrain": 11, "fail": 15}


def errors_address(bit):
    return 0x38 + bit


def status_fields(value):
    names = ("done", "fail", None, None, None, None, "zq_open", "zq_short", "zq_fail", "lock_lost", "timeout",
             "offset_fail", "train_fail", "retrain_request")
    fields = {name: (value >> index) & 1 for index, name in enumerate(names) if name}
    fields["fail_step"] = (value >> 2) & 0xF
    return fields


def state_fields(value):
    names = ("lock_sync", "lock_accepted", "vctrl_release", "training", "zq_busy", "offset_busy", "train_busy",
             "adapt_enable")
    fields = {name: (value >> (7 + index)) & 1 for index, name in enumerate(names)}
    fields["sequence_state"] = value & 0xF
    fields["train_state"] = (value >> 4) & 0x7
    return fields


async def set_control(lane, **bits):
    """Write the control register from the lane's copy with 'bits' changed; pulses stay in the copy as 0."""
    lane.control.update(bits)
    value = sum(1 << CONTROL_BITS[name] for name, on in lane.control.items() if on)
    await lane.write_register(ADDRESS["control"], value)
    for name in PULSES:
        lane.control[name] = 0
