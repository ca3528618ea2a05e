import json

import cocotb

from koltap import logic
from lane_driver import Lane, config

SETTINGS = config()


@cocotb.test(timeout_time=16 * SETTINGS["words"] + 1000, timeout_unit="ns")
async def train(dut):
    """The logic from reset on the model for a count of words; its trace and final codes."""
    source = logic.ModelSource(SETTINGS["source"], raw=SETTINGS["raw"], seed=SETTINGS["seed"])
    lane = Lane(dut, source)
    lane.idle()
    await lane.reset()
    await lane.run(SETTINGS["words"])
    fields = lane.fields
    result = {"source": SETTINGS["source"], "raw": SETTINGS["raw"], "seed": SETTINGS["seed"], "words": lane.word,
              "adapt_word_clocks": lane.trace.settle(), "done_word": lane.first_done, "fail_word": lane.first_fail,
              "final": lane.trace.final() | {"pu": fields["pu"], "pd": fields["pd"],
                                             "train_done": fields["train_done"], "train_fail": fields["train_fail"]},
              "trace": lane.trace.to_json()}
    with open(SETTINGS["out"], "w") as handle:
        json.dump(result, handle, default=logic.plain)
