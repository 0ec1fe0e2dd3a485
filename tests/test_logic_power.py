# ============================================================================
# test_logic_power.py   routed-netlist renaming and SDF simulation checks
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402

NETLIST = """\
module cdsadc_seq (CLK, EN);
 input CLK;
 output [3:0] EN;
 wire \\channel.COUNT_CLK ;
 wire _012_;
 sg13g2_nor2b_1 _482_ (.A(CLK), .B_N(count_open), .Y(\\channel.COUNT_CLK ));
 sg13g2_dfrbpq_1 \\channel.EN[0]$_DFF_PN0_  (.CLK(\\channel.COUNT_CLK ), .D(_012_), .Q(EN[0]));
endmodule
"""

SPEF = """\
*NAME_MAP
*1 CLK
*307 channel\\.COUNT_CLK
*512 channel\\.EN\\[0\\]\\$_DFF_PN0_

*PORTS
*1 I

*D_NET *307 0.002
*CONN
*I *512:CLK I *D sg13g2_dfrbpq_1
*END
"""

SIM_LOG = """\
SDF WARNING: routed.sdf:1040: TIMINGCHECK not supported.
VCD info: dumpfile activity.vcd opened for output.
power_tb code=896 ovr=0 zerr=0 time_ns=7838.450
"""


# ----------------------------------------------------------------------------
# Plain names
# ----------------------------------------------------------------------------
def test_plain_name_codes_each_character():
    assert logic_power.plain_name("channel.SLOT[0]") == "channel_2e_SLOT_5b_0_5d_"
    assert logic_power.plain_name("count_open") == "count_open"
    assert logic_power.plain_name("a.b") != logic_power.plain_name("a$b")


def test_netlist_loses_every_escape():
    text = logic_power.plain_verilog(NETLIST)
    assert "\\" not in text
    assert "wire channel_2e_COUNT_CLK ;" in text
    assert "sg13g2_dfrbpq_1 channel_2e_EN_5b_0_5d__24__DFF_PN0_  (" in text
    assert ".Q(EN[0])" in text


def test_netlist_name_collision_fails():
    text = NETLIST.replace("wire _012_;", "wire channel_2e_COUNT_CLK_x, channel_2e_COUNT_CLK;")
    with pytest.raises(logic_power.PowerError):
        logic_power.plain_verilog(text)


def test_spef_names_match_the_netlist():
    spef = logic_power.plain_spef(SPEF)
    netlist = logic_power.plain_verilog(NETLIST)
    assert "*307 channel_2e_COUNT_CLK" in spef
    assert "*512 channel_2e_EN_5b_0_5d__24__DFF_PN0_" in spef
    assert "channel_2e_EN_5b_0_5d__24__DFF_PN0_" in netlist
    assert "*I *512:CLK I *D sg13g2_dfrbpq_1" in spef


def test_spef_escape_outside_the_map_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.plain_spef(SPEF.replace("*I *512:CLK", "*I channel\\.x:CLK"))


# ----------------------------------------------------------------------------
# SDF simulation
# ----------------------------------------------------------------------------
def test_timing_check_warnings_pass():
    logic_power.check_annotation(SIM_LOG)


@pytest.mark.parametrize("log", [
    SIM_LOG + "SDF ERROR: routed.sdf:12: Submodule channel in port path not found!\n",
    SIM_LOG.replace("VCD info: dumpfile activity.vcd opened for output.\n", ""),
    "",
])
def test_unapplied_sdf_or_missing_vcd_fails(log):
    with pytest.raises(logic_power.PowerError):
        logic_power.check_annotation(log)
