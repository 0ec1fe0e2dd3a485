# ============================================================================
# test_model_comparator.py   trip bisection records and noise arithmetic
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import comparator  # noqa: E402
from model import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Synthetic bisection
# ---------------------------------------------------------------------------
def bisection(trip_v, offset_v=-12.7e-3, fires=comparator.FIRES):
    """Fire records of a comparator that reads 1 above trip_v, with OUT held
    offset_v from V_TF when VSHIFT is 0, as the deck searches it."""
    low = comparator.CENTRE_V - comparator.SPAN_V
    high = comparator.CENTRE_V + comparator.SPAN_V
    lines = []
    for run in range(fires):
        shift = (low + high) / 2
        level = shift + offset_v
        decided = int(level > trip_v)
        lines.append(f"fire {run} {level * 1e6:.6g} {decided}")
        if decided:
            high = shift
        else:
            low = shift
    return "\n".join(lines)


def test_trip_from_deck_log():
    fires = comparator.parse_fires((CASES / "model_trip.log").read_text())
    assert len(fires) == 14
    assert fires[0] == (0, pytest.approx(411.747e-6), 0)
    # closest pair: 0 at 3302.22 uV, 1 at 3306.13 uV
    assert comparator.trip_point(fires) == pytest.approx(3304.175e-6, abs=1e-9)


@pytest.mark.parametrize("trip_v", [1.2345e-3, -2.5e-3, 0.0, 18e-3, -29e-3])
def test_trip_known_answer(trip_v):
    fires = comparator.parse_fires(bisection(trip_v))
    assert comparator.trip_point(fires) == pytest.approx(trip_v, abs=3e-6)


def test_trip_sign_follows_offset():
    above = comparator.trip_point(comparator.parse_fires(bisection(2e-3)))
    below = comparator.trip_point(comparator.parse_fires(bisection(-2e-3)))
    assert above == pytest.approx(2e-3, abs=3e-6)
    assert below == pytest.approx(-2e-3, abs=3e-6)


def test_closest_pair_whatever_the_order():
    levels = [-5e-6, 40e-6, -1e-6, 3e-6] + [20e-6 + run * 1e-6 for run in range(10)]
    fires = [(run, level, int(level > 1e-6)) for run, level in enumerate(levels)]
    assert comparator.trip_point(fires) == pytest.approx(-1e-6 + 2e-6, abs=1e-12)
    swapped = levels[:]
    swapped[0], swapped[2] = swapped[2], swapped[0]
    fires = [(run, level, int(level > 1e-6)) for run, level in enumerate(swapped)]
    assert comparator.trip_point(fires) == pytest.approx(1e-6, abs=1e-12)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_swapped_decisions_fail():
    text = bisection(1e-3).replace(" 1\n", " x\n").replace(" 0\n", " 1\n").replace(" x\n", " 0\n")
    fires = comparator.parse_fires(text)
    with pytest.raises(ValueError, match="monotonic|every fire"):
        comparator.trip_point(fires)


@pytest.mark.parametrize("trip_v, reading", [(40e-3, "0"), (-40e-3, "1")])
def test_trip_outside_search_fails(trip_v, reading):
    fires = comparator.parse_fires(bisection(trip_v))
    with pytest.raises(ValueError, match=f"every fire read {reading}"):
        comparator.trip_point(fires)


def test_missing_fire_fails():
    lines = bisection(1e-3).splitlines()
    fires = comparator.parse_fires("\n".join(lines[:-1]))
    with pytest.raises(ValueError, match="13 fire records"):
        comparator.trip_point(fires)


def test_no_fire_fails():
    with pytest.raises(ValueError, match="0 fire records"):
        comparator.trip_point(comparator.parse_fires("Note: nothing ran\n"))


def test_fires_out_of_order_fail():
    lines = bisection(1e-3).splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(ValueError, match="order"):
        comparator.trip_point(comparator.parse_fires("\n".join(lines)))


@pytest.mark.parametrize("line", ["fire 3 abc 1", "fire 3 12.5", "fire 3 12.5 0.5", "fire 3 nan 1"])
def test_garbled_record_fails(line):
    with pytest.raises(ValueError, match="unreadable"):
        comparator.parse_fires(line)


def test_coarse_bracket_fails():
    fires = comparator.parse_fires(bisection(1e-3, fires=comparator.FIRES))
    with pytest.raises(ValueError, match="bracketed"):
        comparator.trip_point(fires[:8], expected=8)


# ---------------------------------------------------------------------------
# Deck text and seed
# ---------------------------------------------------------------------------
def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Corner("tt", 1.2, 27.0, header, netlist, tmp_path)


def test_trip_seed_follows_the_sample():
    assert comparator.trip_seed(".option seed=7 method=gear\n") == \
        f".option seed={7 + comparator.TRIP_SEED_OFFSET}\n"
    assert comparator.trip_seed(".option method=gear\n") == ""


def test_trip_deck_text(tmp_path):
    here = corner(tmp_path, "* tt sample 3\n.option seed=3 method=gear\n")
    deck = comparator.trip_deck(here, "reltol=1e-3", 1e-10)
    lines = deck.splitlines()
    assert lines[0].startswith("* trip")
    assert lines[1] == f".option seed={3 + comparator.TRIP_SEED_OFFSET}"
    assert lines[2].startswith(".include") and lines[2].endswith("header.spice")
    assert ".option reltol=1e-3" in lines
    assert f"tran 0.1n {comparator.STOP_S} 0 1e-10" in deck
    assert "{" not in deck and "}" not in deck
    loose = comparator.trip_deck(here, None, None)
    assert f"tran 0.1n {comparator.STOP_S}\n" in loose


def test_capture_follows_the_fire_edge():
    assert comparator.FALL_S - comparator.RISE_S == pytest.approx(3.125e-9)
    assert comparator.CAPTURE_S - comparator.FALL_S == pytest.approx(15.625e-9)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_input_noise_known_answer():
    assert comparator.input_noise(2.1682e-3, 17.685) == pytest.approx(122.6e-6, rel=1e-3)
    assert comparator.input_noise(1e-3, 4.0) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("output, gain", [(1e-3, 0.0), (1e-3, 1.0), (1e-3, float("nan")),
                                          (0.0, 4.0), (-1e-3, 4.0), (float("nan"), 4.0)])
def test_input_noise_refuses_bad_figures(output, gain):
    with pytest.raises(ValueError):
        comparator.input_noise(output, gain)


# ---------------------------------------------------------------------------
# Newton start at rest
# ---------------------------------------------------------------------------
def test_nodeset_card():
    assert comparator.nodeset({"a": 1.2, "b": 0.0}) == ".nodeset v(a)=1.2 v(b)=0\n"
    card = comparator.nodeset({f"n{index}": 0.5 for index in range(5)})
    assert card.splitlines() == [".nodeset v(n0)=0.5 v(n1)=0.5 v(n2)=0.5 v(n3)=0.5", "+ v(n4)=0.5"]


def test_resting_levels_follow_the_gates():
    levels = comparator.resting("xcmp", 1.08)
    # CLK low through two inverters, the chain held off, fire low under a slave at 1
    assert levels["xcmp.rclockb"] == 1.08 and levels["xcmp.rclock"] == 0
    assert levels["xcmp.chainoff"] == 1.08 and levels["xcmp.rpulseb"] == 0
    chain = ["rgate", "margin1", "margin2", "margin3", "margin4", "delay", "delayb"]
    assert [levels[f"xcmp.{node}"] for node in chain] == [1.08, 0, 1.08, 0, 1.08, 0, 1.08]
    assert levels["xcmp.fire"] == 0 and levels["xcmp.outp"] == levels["xcmp.outn"] == 1.08
    assert not set(comparator.RESTING_HIGH) & set(comparator.RESTING_LOW)


def test_trip_deck_starts_at_rest(tmp_path):
    deck = comparator.trip_deck(corner(tmp_path, "* tt\n"), None, 1e-10)
    assert ".nodeset v(xcmp.rclockb)=1.2" in deck
    assert "v(xcmp.fire)=0" in deck
    assert deck.index(".nodeset") < deck.index(".control")
