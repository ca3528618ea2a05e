import json

import cocotb

from koltap import logic
from lane_driver import Lane, config

SETTINGS = config()


def ended(fields):
    return bool(fields["train_done"] or fields["train_fail"])


@cocotb.test(timeout_time=16 * SETTINGS["words"] + 1000, timeout_unit="ns")
async def train(dut):
    """The logic from reset on the model for a count of words, or until a set count after done or fail;
    its trace and final codes."""
    source = logic.ModelSource(SETTINGS["source"], raw=SETTINGS["raw"], seed=SETTINGS["seed"])
    lane = Lane(dut, source)
    lane.idle()
    await lane.reset()
    ran = await lane.run(SETTINGS["words"], until=ended if SETTINGS.get("after_done") else None)
    if ran < SETTINGS["words"]:
        await lane.run(min(SETTINGS["after_done"], SETTINGS["words"] - ran))
    fields = lane.fields
    result = {"source": SETTINGS["source"], "raw": SETTINGS["raw"], "seed": SETTINGS["seed"], "words": lane.word,
              "adapt_word_clocks": lane.trace.settle(), "done_word": lane.first_done, "fail_word": lane.first_fail,
              "final": lane.trace.final() | {"pu": fields["pu"], "pd": fields["pd"],
                                             "train_done": fields["train_done"], "train_fail": fields["train_fail"]},
              "trace": lane.trace.to_json()}
    with open(SETTINGS["out"], "w") as handle:
        json.dump(result, handle, default=logic.plain)
