"""cocotb case comparing the generated SystemVerilog decoder with the Python table."""

import random

import cocotb
from cocotb.triggers import Timer

from model import afc_table
from model.afc_table import Spread


def bits(pattern, code):
    return sum(1 << tap for tap, value in enumerate(pattern) if value == code)


async def decode(dut, polarity, pattern):
    dut.polarity.value = polarity
    dut.high.value = bits(pattern, "H")
    dut.low.value = bits(pattern, "L")
    await Timer(1, unit="ns")
    harmonic = int(dut.harmonic.value)
    return (harmonic - 16 if harmonic & 8 else harmonic) if int(dut.valid.value) else None


@cocotb.test()
async def decoder_matches_the_python_table(dut):
    tables, messages = afc_table.build_tables(32, Spread(skew=26e-12))
    assert messages == []
    generator = random.Random(11)
    checked = {"inside": 0, "undecoded": 0}
    for polarity in (0, 1):
        for harmonic in range(-4, 5):
            for _ in range(100):
                pattern = afc_table.pattern_of(
                    32, harmonic, polarity,
                    amplitude=generator.uniform(0.255, 0.345),
                    skew=generator.uniform(-26e-12, 26e-12),
                    tap_errors=[generator.uniform(-12e-12, 12e-12) for _ in range(16)],
                    upper=generator.uniform(0.135, 0.165),
                    lower=-generator.uniform(0.135, 0.165))
                assert await decode(dut, polarity, pattern) == harmonic, (polarity, pattern)
                checked["inside"] += 1
        for _ in range(500):
            pattern = "".join(generator.choice("H0L") for _ in range(16))
            expected = afc_table.decode(pattern, tables[polarity])
            assert await decode(dut, polarity, pattern) == expected, (polarity, pattern)
            checked["undecoded"] += expected is None
    assert checked["inside"] == 1800
    assert checked["undecoded"] > 100

    dut.polarity.value = 0
    dut.high.value = 0b1
    dut.low.value = 0b1
    await Timer(1, unit="ns")
    assert int(dut.valid.value) == 0
