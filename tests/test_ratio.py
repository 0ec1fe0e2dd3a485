# ============================================================================
# test_ratio.py   coarse count errors of the ratio bench from its records
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ratio  # noqa: E402

PLAN = "plan run 3 28 lone 33 fine 36 8"
FINE_UV = 480.0


# ---------------------------------------------------------------------------
# Synthetic deck log
# ---------------------------------------------------------------------------
def steps(fine_uv=FINE_UV, lone_error=-0.3, run_errors=None, coarse_pulse_uv=None):
    """Output steps into samples 1 to 45 of the deck's plan. A coarse count
    carries 32 fine pulses plus its error in LSB, split 7 to 1 across the
    sample of its own count, as slot 7 falls after that sample."""
    run_errors = run_errors if run_errors is not None else [-0.2] * 27
    pulse = fine_uv if coarse_pulse_uv is None else coarse_pulse_uv
    found = {sample: 0.0 for sample in range(1, 46)}

    def coarse(error):
        return 32 * pulse + error * fine_uv

    # run: counts 3 to 30, steps into samples 4 to 30 lie inside it
    found[3] = 7 / 8 * coarse(run_errors[0])
    for sample, error in zip(range(4, 31), run_errors):
        found[sample] = coarse(error)
    found[31] = 1 / 8 * coarse(run_errors[-1])
    found[33] = 7 / 8 * coarse(lone_error)
    found[34] = 1 / 8 * coarse(lone_error)
    for sample in range(36, 44):
        found[sample] = 4 * fine_uv
    return found


def log(found, plan=PLAN):
    lines = ["Circuit: ratio", plan] if plan else ["Circuit: ratio"]
    lines += [f"step {sample} {value:.6g}" for sample, value in sorted(found.items())]
    lines.append("vk                  =  7.812340e-01")
    return lines


def figures(found, plan=PLAN):
    return ratio.figures(*ratio.read_records(log(found, plan)))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_lone_and_run_errors_are_read_back():
    errors = [-0.1 - 0.03 * number for number in range(27)]
    found = figures(steps(lone_error=-0.3, run_errors=errors))
    assert found["lone"] == pytest.approx(-0.3, abs=1e-3)
    assert found["run"] == pytest.approx(errors, abs=1e-3)
    assert found["run_first"] == pytest.approx(-0.1, abs=1e-3)
    assert found["run_last"] == pytest.approx(-0.88, abs=1e-3)
    assert found["run_mean"] == pytest.approx(sum(errors) / 27, abs=1e-3)
    assert found["dv_fine32_mv"] == pytest.approx(32 * FINE_UV / 1e3, rel=1e-5)
    assert found["dv_coarse_mv"] == pytest.approx((32 * FINE_UV - 0.3 * FINE_UV) / 1e3, rel=1e-5)


def test_twice_the_charge_a_pulse_reads_32_lsb_high():
    found = figures(steps(lone_error=0.0, run_errors=[0.0] * 27, coarse_pulse_uv=2 * FINE_UV))
    assert found["lone"] == pytest.approx(32.0, abs=1e-3)
    assert found["run_last"] == pytest.approx(32.0, abs=1e-3)


def test_a_larger_coarse_count_reads_positive():
    found = figures(steps(lone_error=0.4, run_errors=[0.25] * 27))
    assert found["lone"] == pytest.approx(0.4, abs=1e-3)
    assert found["run_mean"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("errors", [[0.1] + [-0.7] * 26, [-0.7] * 26 + [0.1]])
def test_every_count_is_printed_in_order_whichever_end_is_worse(errors):
    found = figures(steps(lone_error=-0.2, run_errors=errors))
    printed = [float(line.split("=")[1]) for line in ratio.lines(found) if line.startswith("error_lsb =")]
    assert printed == pytest.approx([-0.2] + errors, abs=1e-3)
    assert found["run_first"] == pytest.approx(errors[0], abs=1e-3)
    assert found["run_last"] == pytest.approx(errors[-1], abs=1e-3)


# ---------------------------------------------------------------------------
# Missing or garbled records
# ---------------------------------------------------------------------------
def test_a_log_without_a_plan_fails():
    with pytest.raises(ratio.RecordError, match="no plan"):
        figures(steps(), plan=None)


@pytest.mark.parametrize("plan", ["plan run 3 28 lone 33 fine 36", "plan run 3 28 alone 33 fine 36 8",
                                  "plan run 3 28 lone 33 fine 36 16", "plan run 3 1 lone 33 fine 36 8",
                                  "plan run 3 x lone 33 fine 36 8"])
def test_a_garbled_plan_fails(plan):
    with pytest.raises(ratio.RecordError):
        figures(steps(), plan=plan)


def test_a_missing_sample_fails():
    found = steps()
    del found[20]
    with pytest.raises(ratio.RecordError, match="no step into samples \\[20\\]"):
        figures(found)


def test_a_short_log_fails():
    found = {sample: value for sample, value in steps().items() if sample < 45}
    with pytest.raises(ratio.RecordError, match="45"):
        figures(found)


@pytest.mark.parametrize("line", ["step 20 abc", "step 20", "step 20 nan", "step 1 5.0"])
def test_a_garbled_or_repeated_step_fails(line):
    lines = log(steps()) + [line]
    with pytest.raises(ratio.RecordError):
        ratio.figures(*ratio.read_records(lines))


def test_fine_pulses_that_move_nothing_fail():
    with pytest.raises(ratio.RecordError, match="fine pulses"):
        figures(steps(fine_uv=0.0))


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    assert ratio.main(["--log", str(tmp_path / "run.log")]) == 1
    assert "ratio.py" in capsys.readouterr().err


def test_main_needs_a_log(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ratio.main([]) == 2


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("\n".join(log(steps())) + "\n")
    assert ratio.main(["--log", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("error_lsb =") for line in printed) == 28
    assert "error_lone_lsb = -0.3" in printed
