# ============================================================================
# test_gm_id_tables.py   parsing and sanity of the sizing tables
# ============================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gm_id_tables as tables  # noqa: E402

TABLES = ROOT / "tables"
CORNERS = list(tables.CORNERS)


def rows_for(kind, corner, length):
    rows = tables.read_table(TABLES / f"gm_id_{kind}_{corner}.csv")
    selected = [row for row in rows if math.isclose(row["l_um"], length)]
    assert selected, f"no rows at L = {length} um"
    return selected


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep  a  b\n 0 1e-6 2\n 0.5 3e-6 4\n")
    columns = tables.read_wrdata(path)
    assert columns == {"v-sweep": [0.0, 0.5], "a": [1e-6, 3e-6], "b": [2.0, 4.0]}


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", " v-sweep a\n", " v-sweep a\n 0 1 2\n",
                                  " v-sweep a\n 0 nan\n", " v-sweep a\n 0 x\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path)


def test_missing_ngspice_output_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed")
    deck = "* writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(tables.TableError, match="missing"):
        tables.run_deck(deck, "gm_id.txt", tmp_path / "run")


def test_table_without_banner_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("l_um,vgs_v\n0.13,0.5\n")
    with pytest.raises(tables.TableError, match="banner"):
        tables.read_table(path)


# ----------------------------------------------------------------------------
# Row arithmetic with known values
# ----------------------------------------------------------------------------

def synthetic_columns(kind, vdd):
    sweep = [0.2, 0.4]
    columns = {"v-sweep": sweep}
    for index in range(len(tables.LENGTHS_UM)):
        device = f"@n.xm{index}.nsg13_lv_{kind}"
        sign = 1 if kind == "nmos" else -1
        columns[f"{device}[ids]"] = [sign * 2e-6, sign * 8e-6]
        columns[f"{device}[gm]"] = [40e-6, 80e-6]
        columns[f"{device}[gds]"] = [1e-6, 4e-6]
        columns[f"{device}[cgg]"] = [1e-15, 2e-15]
        columns[f"{device}[vdss]"] = [0.1, 0.15]
    return columns


def test_nmos_rows_known_answer():
    corner = tables.CORNERS["tt"]
    rows = tables.gm_id_rows("nmos", corner, synthetic_columns("nmos", corner["vdd"]))
    first = rows[0]
    assert first["l_um"] == 0.13 and first["vgs_v"] == 0.2
    assert first["gm_id_per_v"] == pytest.approx(20.0)
    assert first["id_per_w_a_per_um"] == pytest.approx(2e-6)
    assert first["gm_gds"] == pytest.approx(40.0)
    assert first["ft_hz"] == pytest.approx(40e-6 / (2 * math.pi * 1e-15))
    assert first["vdsat_v"] == pytest.approx(0.1)


def test_pmos_gate_is_measured_from_the_supply():
    corner = tables.CORNERS["tt"]
    rows = tables.gm_id_rows("pmos", corner, synthetic_columns("pmos", corner["vdd"]))
    short = [row for row in rows if row["l_um"] == 0.13]
    assert [row["vgs_v"] for row in short] == [pytest.approx(0.8), pytest.approx(1.0)]
    assert short[0]["id_per_w_a_per_um"] == pytest.approx(8e-6)


def test_missing_device_fails():
    corner = tables.CORNERS["tt"]
    columns = synthetic_columns("nmos", corner["vdd"])
    del columns["@n.xm3.nsg13_lv_nmos[gds]"]
    with pytest.raises(tables.TableError, match="lacks"):
        tables.gm_id_rows("nmos", corner, columns)


def test_missing_delay_fails():
    with pytest.raises(tables.TableError, match="no delay"):
        tables.delay_rows([0.0], {}, {"drop0": [1e-3], "drop1": [1e-3], "drop2": [1e-3]})


# ----------------------------------------------------------------------------
# Physical sanity of the generated tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", tables.LENGTHS_UM)
def test_gm_id_falls_with_gate_voltage(kind, corner, length):
    rows = rows_for(kind, corner, length)
    strong = [row for row in rows if row["gm_id_per_v"] < 15]
    assert len(strong) > 10
    values = [row["gm_id_per_v"] for row in strong]
    assert all(later < earlier + 0.05 for earlier, later in zip(values, values[1:]))
    assert values[-1] < 0.5 * values[0]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gm_id_matches_slope_of_current(kind, corner):
    # gm/ID is the slope of ln(ID) against VGS, so a swapped or scaled gm column shows
    rows = rows_for(kind, corner, 1.0)
    for below, above in zip(rows, rows[1:]):
        step = above["vgs_v"] - below["vgs_v"]
        slope = math.log(above["id_per_w_a_per_um"] / below["id_per_w_a_per_um"]) / step
        middle = 0.5 * (above["gm_id_per_v"] + below["gm_id_per_v"])
        assert slope == pytest.approx(middle, rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_current_density_against_square_law(corner):
    # At equal gm/ID a long device carries ID/W in proportion to 1/L, so 2 um must
    # carry about twice what 4 um does; a swapped length or a doubled column fails.
    for kind in ("nmos", "pmos"):
        short = rows_for(kind, corner, 2.0)
        long = rows_for(kind, corner, 4.0)
        at_short = min(short, key=lambda row: abs(row["gm_id_per_v"] - 5))
        at_long = min(long, key=lambda row: abs(row["gm_id_per_v"] - at_short["gm_id_per_v"]))
        ratio = at_short["id_per_w_a_per_um"] / at_long["id_per_w_a_per_um"]
        assert 1.5 < ratio < 2.7


@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_carries_more_than_pmos(corner):
    nmos = {row["vgs_v"]: row for row in rows_for("nmos", corner, 0.5)}
    pmos = {row["vgs_v"]: row for row in rows_for("pmos", corner, 0.5)}
    vdd = tables.CORNERS[corner]["vdd"]
    vgs = round(vdd, 2)
    ratio = nmos[vgs]["id_per_w_a_per_um"] / pmos[vgs]["id_per_w_a_per_um"]
    assert 1.5 < ratio < 6


def test_current_density_at_typical():
    # strong-inversion ID/W of a 0.13 um NMOS at 1.2 V from the kit model lies in the
    # few hundred uA/um, so a unit or factor-of-2 slip falls outside this window
    rows = rows_for("nmos", "tt", 0.13)
    full = min(rows, key=lambda row: abs(row["vgs_v"] - 1.2))
    assert 250e-6 < full["id_per_w_a_per_um"] < 500e-6


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_grows_with_load_and_size_helps(corner):
    rows = tables.read_table(TABLES / f"delay_{corner}.csv")
    inverters = [row for row in rows if row["kind"] == "inverter"]
    for size in tables.INVERTER_X:
        delays = [row["tphl_ps"] for row in inverters if row["size_x"] == size]
        assert delays == sorted(delays) and delays[-1] > 3 * delays[0]
    one = {row["load_ff"]: row["tphl_ps"] for row in inverters if row["size_x"] == 1}
    four = {row["load_ff"]: row["tphl_ps"] for row in inverters if row["size_x"] == 4}
    assert four[100] < 0.5 * one[100]


@pytest.mark.parametrize("corner", CORNERS)
def test_switches_conduct_on_their_own_side(corner):
    rows = tables.read_table(TABLES / f"delay_{corner}.csv")
    switch = {(row["kind"], row["source_v"]): row["ron_ohm_um"]
              for row in rows if row["kind"].endswith("switch")}
    assert switch[("nmos_switch", 0.0)] < 2000
    assert math.isinf(switch[("pmos_switch", 0.0)])
    assert switch[("pmos_switch", 1.0)] < 5000
    assert math.isinf(switch[("nmos_switch", 1.0)])
    for (kind, level), value in switch.items():
        if kind == "tgate_switch":
            assert value <= min(switch[("nmos_switch", level)],
                                switch[("pmos_switch", level)]) * 1.01
