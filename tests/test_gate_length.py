# Gate length of every transistor in circuits/

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DRAWN = 20e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Files with long gates still in them, each listed in signoff/pending until its repair lands
KNOWN_MISSES = {}


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    text = text.lower()
    suffix = text[-1]
    if suffix in SCALE:
        return float(text[:-1]) * SCALE[suffix]
    return float(text)


def devices(path):
    """Each transistor line of a deck, continuation lines joined, as (name, line)."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip():
            lines.append(text.strip())
    return [(line.split()[0], line) for line in lines if line[0] in "NnMm" and not line.startswith(".")]


def undrawable(path):
    """Transistors whose gate length is not exactly 20 nm or is not given, as (name, reason)."""
    found = []
    for name, line in devices(path):
        lengths = [word.split("=", 1)[1] for word in line.split() if word.lower().startswith("l=")]
        if len(lengths) != 1:
            found.append((name, "no gate length" if not lengths else "two gate lengths"))
            continue
        try:
            length = value(lengths[0])
        except ValueError:
            found.append((name, f"unparsed gate length {lengths[0]}"))
            continue
        if abs(length - DRAWN) > 1e-12:
            found.append((name, f"l={lengths[0]}"))
    return found


def test_case_finds_the_long_and_the_bare_gate():
    found = dict(undrawable(CASES / "gate_length_long.sp"))
    assert found == {"Nmp_long": "l=40n", "Nmp_bare": "no gate length"}


def test_case_reads_a_continued_line():
    names = [name for name, _ in devices(CASES / "gate_length_long.sp")]
    assert names == ["Nmn_short", "Nmp_long", "Nmn_continued", "Nmp_bare"]


@pytest.mark.parametrize("name", ["bbpd.sp", "bias.sp", "cp.sp", "dco.sp", "outbuf.sp", "pfd.sp", "prescaler.sp", "swallow.sp"])
def test_every_leaf_holds_transistors(name):
    assert devices(ROOT / "circuits" / name)


@pytest.mark.parametrize("name", sorted(path.name for path in (ROOT / "circuits").glob("*.sp")))
def test_every_gate_is_20_nm(name):
    found = undrawable(ROOT / "circuits" / name)
    if name in KNOWN_MISSES:
        assert found, f"{name} is listed as a known miss but every gate is 20 nm: remove it from the list"
        pytest.xfail(f"known miss, {KNOWN_MISSES[name]}: {len(found)} devices")
    assert not found, f"{name}: {found}"
