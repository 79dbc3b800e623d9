# Fine code map of the DCO

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop  # noqa: E402
import spice  # noqa: E402


def value(levels):
    binary = sum(levels[f"fine{bit}"] << bit for bit in range(spice.FINE_BINARY))
    return binary + 64 * sum(levels[f"unit{unit}"] for unit in range(spice.FINE_UNITS))


def test_every_code_maps_back_to_itself():
    for code in range(spice.FINE_TOP + 1):
        levels = spice.fine_levels(code)
        assert set(levels) == set(spice.FINE_PORTS)
        assert value(levels) == code


def test_units_fill_from_the_bottom():
    for code in range(spice.FINE_TOP + 1):
        units = [spice.fine_levels(code)[f"unit{unit}"] for unit in range(spice.FINE_UNITS)]
        assert units == sorted(units, reverse=True)


def test_a_carry_moves_one_unit():
    for low in range(63, spice.FINE_TOP, 64):
        before, after = spice.fine_levels(low), spice.fine_levels(low + 1)
        moved = [port for port in spice.FINE_PORTS if before[port] != after[port]]
        assert sum(port.startswith("unit") for port in moved) == 1
        assert sorted(port for port in moved if port.startswith("fine")) == [f"fine{bit}" for bit in range(6)]


def test_codes_outside_the_range_fail():
    with pytest.raises(ValueError):
        spice.fine_levels(-1)
    with pytest.raises(ValueError):
        spice.fine_levels(1024)


def test_loop_reads_the_code_back_from_the_ports():
    codes = [0, 63, 64, 511, 512, 1023]
    table = {"time": np.arange(len(codes))}
    for port in spice.FINE_PORTS:
        table[f"v({port})"] = np.array([0.7 * spice.fine_levels(code)[port] for code in codes])
    assert list(loop.fine_code(table, 0.35)) == codes
