import cocotb

from koltap import logic
from lane_driver import Lane, record_case


@cocotb.test(timeout_time=10, timeout_unit="us")
async def reset_outputs(dut):
    """Every register starts unknown; after reset and a few word clocks no output bit may be X or Z."""
    names = logic.output_ports((logic.RTL / f"{logic.TOP}.sv").read_text())
    lane = Lane(dut, logic.StandIn(range(22, 43), seed=3))
    lane.idle()
    dut.rst.value = 0
    for _ in range(2):
        await lane.step()
    before = {name: logic.count_unknown(str(getattr(dut.lane, name).value)) for name in names}
    await lane.reset(words=6)
    for _ in range(4):
        await lane.step()
    after = {name: logic.count_unknown(str(getattr(dut.lane, name).value)) for name in names}
    unknown = sum(after.values())
    record_case("reset_outputs", unknown == 0, unknown_outputs=unknown, unknown_before=sum(before.values()),
                outputs=len(names), unknown_by_output={name: count for name, count in after.items() if count})
    assert unknown == 0, f"{unknown} output bits unknown after reset: {after}"
