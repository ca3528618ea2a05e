"""Pseudo-random bit sequences and the PWL sources that carry them."""


def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a non-zero 7-bit state")
    state, bits = seed, []
    for _ in range(count):
        # x^7 + x^6 + 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pwl(bits, ui, edge, low, high, delay=0.0):
    """An ngspice PWL list for NRZ bits, each edge a straight ramp of 'edge' seconds centred on the boundary."""
    if not bits or edge <= 0 or edge >= ui:
        raise ValueError("need bits and an edge shorter than a UI")
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(level)):
        if level[index] != level[index - 1]:
            boundary = delay + index * ui
            points += [(boundary - edge / 2, level[index - 1]), (boundary + edge / 2, level[index])]
    points.append((delay + len(level) * ui, level[-1]))
    return "PWL(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"
