import numpy as np
import pytest

from simtrode import measure

CASES = "tests/cases"


def settling_record(tau_on, tau_off):

    time = np.arange(0, 18e-6, 1e-9)
    lines = []
    current = np.zeros_like(time)
    cathodic = np.where((time >= 2e-6) & (time < 7e-6), 1.2, 0.0)
    anodic = np.where((time >= 11e-6) & (time < 16e-6), 1.2, 0.0)
    for on, off, sign in ((2e-6, 7e-6, -1), (11e-6, 16e-6, 1)):
        level = sign * 310e-6
        rising = (time >= on) & (time < off)
        current[rising] = level * (1 - np.exp(-(time[rising] - on) / tau_on))
        at_off = level * (1 - np.exp(-(off - on) / tau_on))
        falling = time >= off
        current[falling] += at_off * np.exp(-(time[falling] - off) / tau_off) * (time[falling] < off + 3e-6)
    for row in zip(time, current, cathodic, anodic):
        t = row[0]
        lines.append(" ".join(f"{t:.9e} {value:.9e}" for value in row[1:]))
    return "\n".join(lines) + "\n"


def test_step_error_inl_dnl_exact():
    values = measure.read_figures(f"{CASES}/linearity_step_up.log")
    inl, dnl = measure.linearity(measure.series(values, "isnk", 32))
    assert measure.worst(dnl) == pytest.approx(90 / 313, abs=1e-9)
    assert inl[15] == pytest.approx(-45 / 313, abs=1e-9)
    assert inl[16] == pytest.approx(45 / 313, abs=1e-9)
    assert np.argmax(dnl) == 15


def test_step_error_sign():
    values = measure.read_figures(f"{CASES}/linearity_step_down.log")
    inl, dnl = measure.linearity(measure.series(values, "isrc", 32))
    assert measure.worst(dnl) == pytest.approx(-90 / 307, abs=1e-9)
    assert inl[15] == pytest.approx(45 / 307, abs=1e-9)
    assert inl[16] == pytest.approx(-45 / 307, abs=1e-9)


def test_report_names_and_values():
    text = measure.linearity_report(f"{CASES}/linearity_step_up.log")
    found = measure.figures(text)
    assert found["inl_lsb"] == pytest.approx(45 / 313, abs=1e-4)
    assert found["dnl_lsb"] == pytest.approx(90 / 313, abs=1e-4)


def test_mismatch_both_signs():
    assert measure.mismatch_pct(101e-6, 100e-6) == pytest.approx(1.0)
    assert measure.mismatch_pct(99e-6, 100e-6) == pytest.approx(-1.0)
    assert measure.mismatch_pct(101e-6, -100e-6) == pytest.approx(1.0)
    assert measure.mismatch_pct(-99e-6, 100e-6) == pytest.approx(-1.0)


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert measure.worst([0.2, -0.3, 0.1]) == pytest.approx(-0.3)
    assert measure.worst([-0.1, 0.3]) == pytest.approx(0.3)
    assert measure.worst([0.3, -0.1]) == pytest.approx(0.3)


def test_settling_of_exponential():
    tau, edge = 100e-9, 1e-6
    time = np.linspace(0, 3e-6, 300001)
    rising = np.where(time < edge, 0.0, 310e-6 * (1 - np.exp(-(time - edge) / tau)))
    falling = np.where(time < edge, 310e-6, 310e-6 * np.exp(-(time - edge) / tau))
    expected = tau * np.log(20)
    assert measure.settle_time(time, rising, edge, 310e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, falling, edge, 0.0, reference=310e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_edge_order_matters():
    tau = 100e-9
    time = np.linspace(0, 3e-6, 30001)
    rising = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / tau))
    assert measure.settle_time(time, rising, 0.5e-6, 1.0) == pytest.approx(0.5e-6 + tau * np.log(20), rel=1e-3)


@pytest.mark.parametrize("name", ["linearity_empty.log", "linearity_garbled.log", "no_such_file.log"])
def test_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.linearity_report(f"{CASES}/{name}")


def test_bad_input_exit_code(capsys):
    assert measure.main(["measure", "linearity", f"{CASES}/linearity_garbled.log"]) == 1
    assert "error" in capsys.readouterr().err


def test_flat_or_short_staircase_fails():
    with pytest.raises(measure.MeasureError):
        measure.linearity([1.0, 1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.linearity([1.0, float("nan"), 3.0])


def test_settling_never_settles_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.0, 1.0)


def test_settling_report_known_edges(tmp_path):
    record = tmp_path / "settling.txt"
    record.write_text(settling_record(50e-9, 20e-9))
    found = measure.figures(measure.settling_report(record))
    assert found["cath_rise_ns"] == pytest.approx(50 * np.log(20), abs=1.5)
    assert found["cath_fall_ns"] == pytest.approx(20 * np.log(20), abs=1.5)
    assert found["settle_ns"] == pytest.approx(50 * np.log(20), abs=1.5)
    assert found["cath_current_ua"] == pytest.approx(-310, rel=1e-6)
    assert found["anod_current_ua"] == pytest.approx(310, rel=1e-6)
    # a first-order edge loses final*tau at turn-on and returns final*tau at turn-off
    assert found["anod_edge_charge_pc"] == pytest.approx(310e-6 * (20e-9 - 50e-9) * 1e12, abs=0.05)
    assert found["cath_edge_charge_pc"] == pytest.approx(-310e-6 * (20e-9 - 50e-9) * 1e12, abs=0.05)
    assert found["cath_edge_charge_pct"] == pytest.approx(-0.03, abs=2e-4)
    assert found["anod_edge_charge_pct"] == pytest.approx(-0.03, abs=2e-4)


def test_settling_report_rejects_short_record():
    with pytest.raises(measure.MeasureError):
        measure.settling_report(f"{CASES}/settling_short.txt")
