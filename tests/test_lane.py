import numpy
import pytest

from koltap import lane

VDD = 1.8


def word_columns(words):
    """Deserialiser outputs that change after each rising edge of a 250 MHz word clock at 1, 5, 9 ... ns."""
    time = numpy.arange(0, 4e-9 * (len(words) + 1), 10e-12)
    columns = {"time": time, "v(dck250)": numpy.where(((time - 1e-9) % 4e-9) < 2e-9, VDD, 0.0) * (time >= 1e-9)}
    index = numpy.clip(((time - 1.2e-9) // 4e-9).astype(int), 0, len(words) - 1)
    for stream in ("ev", "od"):
        for bit in range(4):
            levels = numpy.array([word[stream][bit] for word in words]) * VDD
            columns[f"v({stream}{bit})"] = levels[index]
    return columns


def test_read_words_interleaves_odd_then_even():
    words = [{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}, {"ev": [0, 0, 1, 1], "od": [1, 1, 0, 0]}]
    bits = lane.read_words(word_columns(words + [words[0]]), VDD, after=0.0)
    assert bits[:16] == [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1]


def test_read_words_refuses_a_missing_stream():
    columns = word_columns([{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}] * 3)
    del columns["v(od2)"]
    with pytest.raises(KeyError):
        lane.read_words(columns, VDD, after=0.0)


def test_read_words_needs_word_clocks():
    columns = word_columns([{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}] * 3)
    with pytest.raises(ValueError):
        lane.read_words(columns, VDD, after=1e-6)


def test_offset_code_is_twos_complement():
    assert lane.offset_code(-1) == 63 and lane.offset_code(5) == 5 and lane.offset_code(-32) == 32
    with pytest.raises(ValueError):
        lane.offset_code(32)
