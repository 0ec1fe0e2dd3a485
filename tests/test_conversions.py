# ============================================================================
# test_conversions.py   decoding of whole-converter waveforms
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import conversions  # noqa: E402

VDD = 1.2
SLOT = 6.25e-9
COUNT = 8 * SLOT
STEP = 0.25e-9
EDGE = 0.1e-9
LSB = 0.5e-3


# ---------------------------------------------------------------------------
# Synthetic converter record
# ---------------------------------------------------------------------------
class Record:
    """Digital intervals and output steps of a made-up run, written as wrdata does."""

    def __init__(self, length):
        self.length = length
        self.high = {name: [] for name in conversions.DIGITAL + conversions.CODE_BITS}
        self.steps = []
        self.input_steps = []
        self.out_start = 0.7
        self.threshold = 0.711
        self.coarse_threshold = 0.711 - 46 * LSB
        self.seen_shift = []
        self.common_steps = []
        self.last_end = 0.0

    def pulse(self, name, start, stop):
        self.high[name].append((start, stop))

    def step(self, at, volts):
        self.steps.append((at, volts))

    def conversion(self, begin, zero, coarse, fine, code, start_high=True, drift_lsb=0.0):
        """One conversion from begin, in counts: RESET 3, ZERO, INTEGRATE 28, COARSE, GAP 2, FINE,
        DONE, then VALID for one count."""
        count = begin
        self.pulse("v(int_rst)", self.last_end, (count + 2) * COUNT)
        for index in range(3):
            self.decide(count + index)
        count += 3
        for index in range(zero):
            self.unit(index % 4, count)
            self.step((count + 0.05) * COUNT, LSB)
            self.decide(count)
            count += 1
        self.pulse("v(in_sel)", count * COUNT, (count + 28) * COUNT)
        self.step((count + 14) * COUNT, -(32 * coarse + fine) * LSB + drift_lsb * LSB)
        self.decide(count + 27)
        count += 28
        if coarse:
            for unit in range(4):
                self.pulse(f"v(en{unit})", (count - 0.5 / 8) * COUNT, (count + coarse - 0.5 / 8) * COUNT)
            for index in range(coarse):
                for slot in range(8):
                    self.step((count + (slot + 0.25) / 8) * COUNT, 4 * LSB)
                self.decide(count)
                count += 1
        self.decide(count + 1)
        count += 2
        for index in range(fine):
            self.unit(index % 4, count)
            self.step((count + 0.05) * COUNT, LSB)
            self.decide(count)
            count += 1
        count += 1
        self.pulse("v(valid)", count * COUNT, (count + 1) * COUNT)
        for bit in range(10):
            self.high[f"v(code{bit})"] = [span for span in self.high[f"v(code{bit})"] if span[0] < count * COUNT]
            self.high[f"v(code{bit})"] = [(start, min(stop, count * COUNT)) for start, stop in self.high[f"v(code{bit})"]]
            if code >> bit & 1:
                self.pulse(f"v(code{bit})", count * COUNT, self.length)
        self.last_end = (count + 1) * COUNT
        return count + 1

    def unit(self, unit, count):
        self.pulse(f"v(en{unit})", (count - 0.5 / 8) * COUNT, (count + 0.5 / 8) * COUNT)

    def decide(self, count):
        self.pulse("v(cmp_en)", (count + 4.5 / 8) * COUNT, (count + 5.5 / 8) * COUNT)

    def level(self, name, moment):
        for start, stop in self.high[name]:
            if start <= moment <= stop + EDGE:
                return VDD * min(1.0, (moment - start) / EDGE, (stop + EDGE - moment) / EDGE)
        return 0.0

    def write(self, path, drop=None, garble=False):
        names = (conversions.DIGITAL + conversions.CODE_BITS + conversions.ANALOG)
        names = [name for name in names if name != drop]
        rows = [" ".join(["time"] + names)]
        moment = 0.0
        while moment <= self.length:
            common = sum(volts for at, volts in self.common_steps if at <= moment)
            out = self.out_start + common + sum(volts for at, volts in self.steps if at <= moment)
            current = 0.0
            for at, amps in self.input_steps:
                if at <= moment:
                    current = amps
            values = []
            for name in names:
                if name == "v(vdd)":
                    values.append(VDD if moment < self.length - 4 * STEP or moment > self.length - STEP else 0.0)
                elif name == "v(xcore.out)":
                    values.append(out)
                elif name == "v(xcore.vtf)":
                    values.append(self.threshold + common)
                elif name == "v(xcore.vtc)":
                    values.append(self.coarse_threshold)
                elif name == "v(xcore.xcmp.seen)":
                    values.append(out + sum(volts for start, stop, volts in self.seen_shift if start <= moment < stop))
                elif name == "v(xcore.xcmp.seencoarse)":
                    values.append(self.coarse_threshold)
                elif name == "i(viins)":
                    values.append(-current)
                else:
                    values.append(self.level(name, moment))
            rows.append(" ".join([f"{moment:.6e}"] + [f"{value:.6e}" for value in values]))
            moment += STEP
        if garble:
            rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
        Path(path).write_text("\n".join(rows) + "\n")


def fullscale_record():
    record = Record(140 * COUNT)
    record.pulse("v(start)", 10 * COUNT, 140 * COUNT)
    record.conversion(11, zero=20, coarse=3, fine=10, code=106)
    return record


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_fullscale_known_conversion(tmp_path):
    path = tmp_path / "conversions.txt"
    fullscale_record().write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("fullscale", conversions.read_table(path), VDD))
    # VALID rises after 3 + 20 + 28 + 3 + 2 + 10 + 1 counts from count 11; START rose at count 10
    assert float(lines["conversion_us"]) == pytest.approx(68 * COUNT * 1e6, abs=0.002)
    assert int(lines["code"]) == 106
    assert int(lines["zero_counts"]) == 20
    assert int(lines["coarse_counts"]) == 3
    assert int(lines["fine_counts"]) == 10
    assert float(lines["lsb_mv"]) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("shift_lsb", [9.0, -21.0])
def test_coarse_overshoot_is_the_reading_error(tmp_path, shift_lsb):
    # the comparator's view reads shift_lsb above the output during COARSE,
    # which runs from count 62 to 65
    record = fullscale_record()
    record.seen_shift = [(62 * COUNT, 65 * COUNT, shift_lsb * LSB)]
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("fullscale", conversions.read_table(path), VDD))
    assert float(lines["overshoot_lsb"]) == pytest.approx(shift_lsb, abs=0.3)
    assert float(lines["overshoot_lsb_min"]) == pytest.approx(shift_lsb, abs=0.3)


def test_no_overshoot_without_a_coarse_count(tmp_path):
    record = Record(100 * COUNT)
    record.pulse("v(start)", 10 * COUNT, 100 * COUNT)
    record.conversion(11, zero=20, coarse=0, fine=30, code=30)
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("fullscale", conversions.read_table(path), VDD))
    assert "overshoot_lsb" not in lines and "coarse_landing_min" not in lines
    assert "fine_counts_max" not in lines
    assert int(lines["fine_alone_max"]) == 30


def test_lsb_ignores_drift_common_to_output_and_threshold(tmp_path):
    # V_CMR rises 4 mV in steps during ZERO (counts 14 to 34) and carries both
    record = fullscale_record()
    record.common_steps = [((16 + 2 * index) * COUNT, 0.4e-3) for index in range(10)]
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("fullscale", conversions.read_table(path), VDD))
    assert float(lines["lsb_mv"]) == pytest.approx(LSB * 1e3, rel=0.01)


def test_flagged_conversion_gives_no_code(tmp_path):
    record = fullscale_record()
    record.pulse("v(ovr)", 0, record.length)
    path = tmp_path / "conversions.txt"
    record.write(path)
    with pytest.raises(conversions.FlaggedConversion) as caught:
        conversions.figures("fullscale", conversions.read_table(path), VDD)
    names = [line.split(" = ")[0] for line in caught.value.lines]
    assert "code" not in names and "conversion_us" not in names
    assert "flagged_code" in names
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "conversions.py"), "fullscale",
                             "--table", str(path), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "flagged_code = 106" in result.stdout


def test_start_falling_edge_is_not_the_start(tmp_path):
    record = fullscale_record()
    record.high["v(start)"] = [(0, 5 * COUNT), (10 * COUNT, 140 * COUNT)]
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("fullscale", conversions.read_table(path), VDD))
    assert float(lines["conversion_us"]) == pytest.approx(68 * COUNT * 1e6, abs=0.002)


@pytest.mark.parametrize("drift_lsb, expected", [(0.3, -0.3), (-0.3, 0.3)])
def test_charge_residue_sign(tmp_path, drift_lsb, expected):
    record = Record(140 * COUNT)
    record.pulse("v(start)", 10 * COUNT, 140 * COUNT)
    record.conversion(11, zero=20, coarse=3, fine=10, code=106, drift_lsb=drift_lsb)
    path = tmp_path / "conversions.txt"
    record.write(path)
    conversion = conversions.decode(conversions.read_table(path), VDD)[0]
    assert conversion.charge_lsb - 106 == pytest.approx(expected, abs=0.02)


def test_offset_is_the_charge_when_zero_lands_normally(tmp_path):
    # no input, 0.3 LSB of extra charge removed while integrating, one FINE pulse
    record = Record(80 * COUNT)
    record.out_start = 0.711 - 20 * LSB + 0.2 * LSB
    record.pulse("v(start)", 0, 80 * COUNT)
    record.conversion(1, zero=20, coarse=0, fine=1, code=1, drift_lsb=0.7)
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("offset", conversions.read_table(path), VDD))
    # charge 1 - 0.7 = 0.3 LSB, ZERO landed 0.2 LSB above: 0.3 + 0.5 - 0.2
    assert float(lines["offset_lsb"]) == pytest.approx(0.6, abs=0.2)


@pytest.mark.parametrize("fine, drift_lsb, expected", [(2, 0.2, 1.8), (0, 0.8, -0.8)])
def test_offset_sign_follows_the_charge(tmp_path, fine, drift_lsb, expected):
    # ZERO lands half an LSB above the threshold
    record = Record(80 * COUNT)
    record.out_start = 0.711 - 20 * LSB + 0.5 * LSB
    record.pulse("v(start)", 0, 80 * COUNT)
    record.conversion(1, zero=20, coarse=0, fine=fine, code=fine, drift_lsb=drift_lsb)
    path = tmp_path / "conversions.txt"
    record.write(path)
    offset = conversions.decode(conversions.read_table(path), VDD)[0].offset_lsb
    assert offset == pytest.approx(expected, abs=0.3)


def test_offset_shows_zero_starting_above(tmp_path):
    # the first decision already reads above V_TF: 30 LSB above, no ZERO pulse
    record = Record(80 * COUNT)
    record.out_start = 0.711 + 30 * LSB
    record.pulse("v(start)", 0, 80 * COUNT)
    record.conversion(1, zero=0, coarse=0, fine=0, code=0)
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("offset", conversions.read_table(path), VDD))
    assert float(lines["offset_lsb"]) < -25


def three_conversions(codes, zeros):
    record = Record(400 * COUNT)
    record.pulse("v(start)", 0, 400 * COUNT)
    count = 1
    for code, zero in zip(codes, zeros):
        coarse, fine = divmod(code, 32)
        count = record.conversion(count, zero=zero, coarse=coarse, fine=fine, code=code)
    return record


@pytest.mark.parametrize("zeros", [(12, 20, 25), (25, 20, 12)])
def test_linearity_error_and_zero_margins(tmp_path, zeros):
    record = three_conversions((54, 450, 842), zeros)
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("linearity", conversions.read_table(path), VDD))
    assert float(lines["midscale_error_lsb"]) == pytest.approx(2.0)
    assert int(lines["zero_counts_min"]) == 12
    assert int(lines["zero_counts_max"]) == 25
    assert int(lines["i2p5_code"]) == 450


@pytest.mark.parametrize("codes", [(54, 450, 842), (42, 450, 852)])
def test_fine_margins_pick_the_extremes(tmp_path, codes):
    # FINE runs 22, 2 and 10 or 10, 2 and 20 counts; every conversion has a coarse count
    record = three_conversions(codes, (20, 20, 20))
    path = tmp_path / "conversions.txt"
    record.write(path)
    lines = dict(line.split(" = ") for line in conversions.figures("linearity", conversions.read_table(path), VDD))
    fines = [code % 32 for code in codes]
    assert int(lines["fine_counts_max"]) == max(fines)
    assert int(lines["coarse_landing_min"]) == min(fines)


def test_linearity_refuses_input_moving_while_integrating(tmp_path):
    record = three_conversions((54, 448, 842), (20, 20, 20))
    record.input_steps = [(0, 0.3e-6), (40 * COUNT, 2.5e-6)]
    path = tmp_path / "conversions.txt"
    record.write(path)
    with pytest.raises(conversions.DecodeError, match="while integrating"):
        conversions.figures("linearity", conversions.read_table(path), VDD)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(conversions.DecodeError, match="no such file"):
        conversions.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    fullscale_record().write(path, garble=True)
    with pytest.raises(conversions.DecodeError):
        conversions.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    fullscale_record().write(path, drop="v(en2)")
    with pytest.raises(conversions.DecodeError, match="missing"):
        conversions.read_table(path)


def test_no_conversion_fails(tmp_path):
    record = Record(40 * COUNT)
    path = tmp_path / "conversions.txt"
    record.write(path)
    with pytest.raises(conversions.DecodeError, match="no conversion"):
        conversions.figures("fullscale", conversions.read_table(path), VDD)


def test_command_line_exit_status(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "conversions.py"), "fullscale",
               "--table", str(tmp_path / "absent.txt"), "--vdd", "1.2"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_gap_sample_follows_the_sequencer(tmp_path):
    assert conversions.sequencer_count("GAP_LEN") == 2
    assert conversions.gap_sample_delay_s() == pytest.approx(90e-9)
    rtl = tmp_path / "seq.sv"
    rtl.write_text("  localparam int GAP_LEN        = 3;\n  localparam int FINE_LIMIT = 96;\n")
    assert conversions.sequencer_count("GAP_LEN", rtl) == 3
    assert conversions.sequencer_count("FINE_LIMIT", rtl) == 96
    assert conversions.gap_sample_delay_s(rtl) == pytest.approx(140e-9)


def test_pulses_after_decision_follow_the_fire_slot(tmp_path):
    assert conversions.pulses_after_decision() == 12
    rtl = tmp_path / "seq.sv"
    rtl.write_text("  localparam int FIRE_SLOT = 6;\n")
    assert conversions.pulses_after_decision(rtl) == 4
    rtl.write_text("  localparam int GAP_LEN = 2;\n")
    with pytest.raises(conversions.DecodeError):
        conversions.pulses_after_decision(rtl)


def test_sequencer_count_missing_or_garbled_fails(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("  localparam int GAP_LEN = two;\n")
    with pytest.raises(conversions.DecodeError):
        conversions.sequencer_count("GAP_LEN", rtl)
    with pytest.raises(conversions.DecodeError):
        conversions.sequencer_count("GAP_LEN", tmp_path / "absent.sv")

