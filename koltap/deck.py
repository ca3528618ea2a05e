"""Deck lines shared by the lane, the block runs and the model's benches."""

from pathlib import Path

from koltap import delay_loop, prbs

CHANNEL = Path(__file__).resolve().parents[1] / "build" / "channel" / "channel.sp"  # written by make channel

UI = 500e-12
EDGE = 80e-12  # DRAM bench driver
FLIGHT = 7.4e-9  # DRAM pad to DQ pad
AGGRESSOR_SHIFTS = (42, 85)  # the neighbours carry the same PRBS7 on other phases
BENCH_CLOCK_EDGE = 50e-12

# WORD CLOCK
# The bench's 250 MHz clock rises this long after a rising WCK crossing at the pad, modulo one WCK
# period, at every corner and trim code. The deserialisers' strobe samples it on CKB in the lower half
# of the trim codes and on CK in the upper half. With the 6-bit trim those sampling instants leave
# a gap of about 230 ps in the period over the four corners, and this phase sits in its middle. It is
# set again whenever the reach changes.
WORD_PHASE = 0.47e-9

# CODES
# Driver, termination, offset and swing codes preset from block runs at tt, for the benches that run at a
# fixed code without the logic (drift). The lane takes every code from the logic.
CODES = {"offset": 0, "swing": 24, "pd": 13, "pu": 19}


def code_lines(prefix, value, bits=6):
    if not 0 <= value < 2 ** bits:
        raise ValueError(f"code {prefix}={value} does not fit {bits} bits")
    return [f"v{prefix}{bit} {prefix}{bit} 0 " + ("{vdd}" if value >> bit & 1 else "0") for bit in range(bits)]


def offset_code(value):
    """Signed offset trim in the combiner's two's-complement port."""
    if not -32 <= value <= 31:
        raise ValueError(f"offset trim {value} is outside -32..31")
    return value & 63


def ports(prefix, count=6):
    return " ".join(f"{prefix}{bit}" for bit in range(count))


def pod_source(name, node, bits, delay, load="250f"):
    """A DRAM bench driver: 0 or VDDQ behind 40 ohm with 80 ps edges, so a zero reads 0.72 V at 60 ohm.

    The source sits at VDDQ/2 until its first edge at 'delay', which takes it to the first bit.
    """
    if delay < EDGE / 2:
        raise ValueError(f"the first edge of {name} at {delay:.3e} s starts before time zero")
    waveform = prbs.pwl(bits, UI, EDGE, 0.0, 1.0, delay)
    words = waveform[4:-1].split()

    # A start at the first bit holds the lossy, DC-coupled channel out of balance for tens of ns
    first = words[1]
    words = ["0", "0.5", f"{delay - EDGE / 2:.6e}", "0.5", f"{delay + EDGE / 2:.6e}", first, *words[2:]]
    points = " ".join(f"{words[i]} {{vdd*{words[i + 1]}}}" for i in range(0, len(words), 2))
    return [f"v{name} {name}_src 0 PWL({points})", f"r{name} {name}_src {node} 40", f"c{name} {node} 0 {load}"]


def bench_clock(name, period, delay, edge=BENCH_CLOCK_EDGE):
    """A bench clock with real edges, through a 100 ohm source."""
    return [f"v{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
            f"r{name} {name}_src {name} 100"]


def cml_nodeset(instance, level, vdd):
    nodes = sorted({word for words in delay_loop.cell_instances(level)
                    for word in words[1:5] if word not in ("inp", "inn", "outp", "outn")})
    return ".nodeset " + " ".join(f"v({instance}.{node})={vdd - 0.4:.3f}" for node in nodes)


def ckb_loads():
    """CKB's load by the three deserialisers and the load cell, each one input inverter driving the
    10 fF of flop clock gates behind it, in decks that leave out their registers."""
    lines = []
    for name in ("even", "odd", "error", "load"):
        lines += [f"xd{name}p d{name}_clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1",
                  f"xd{name}n d{name}_clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86",
                  f"cd{name} d{name}_clk 0 10f"]
    return lines


def clock_path(bits, bias="ibias_crx"):
    """The receive bit's clock path from the WCK pads and their 200 fF to CK and CKB and their wires."""
    return ["cwck_pad_p wckp 0 200f", "cwck_pad_n wckn 0 200f",
            f"xcrx wckp wckn crxp crxn {bias} vdd 0 clock_rx",
            "xcrxcapp crxp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
            "xcrxcapn crxn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
            f"xcsec crxp crxn csecp csecn {ports('ph', bits)} vctrl nbias vdd 0 clock_section",
            "xcbuf csecp csecn ck ckb nbias vdd 0 clock_buffer",
            "cw_ck ck 0 20f", "cw_ckb ckb 0 20f"]
